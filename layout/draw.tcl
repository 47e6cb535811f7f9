# Drawing procedures shared by the block scripts: geometry in um on the 5 nm grid,
# the kit's PCells placed by name, MOSFET wiring by rows and channel tracks

# Each block is drawn in build/layout/CELL, its own folder, from the project's root.
proc begin {cell} {
    set ::devices 0
    set ::drops {}
    file delete -force build/layout/$cell
    file mkdir build/layout/$cell
    cd build/layout/$cell
    load $cell
    catch {cellname delete (UNNAMED)}
    snap internal
}

# The ports' places go to pins.tcl, which the core's script reads.
proc finish {cell} {
    load $cell
    select top cell
    writeall force
    gds write $cell.gds
    set handle [open pins.tcl w]
    foreach key [lsort [array names ::pins $cell,*]] {puts $handle [list set pin($key) $::pins($key)]}
    close $handle
}

# Geometry in um, on the 5 nm grid

proc r {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box values [r [expr {min($x0, $x1)}]]um [r [expr {min($y0, $y1)}]]um \
        [r [expr {max($x0, $x1)}]]um [r [expr {max($y0, $y1)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x0 x1 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# Via stack, metal lo to metal hi
proc stack {x y lo hi} {
    set pads {1 0.32 2 0.5 3 0.5 4 0.5}
    set cuts {1 0.26 2 0.28 3 0.32}
    for {set k $lo} {$k <= $hi} {incr k} {square m$k $x $y [dict get $pads $k]}
    for {set k $lo} {$k < $hi} {incr k} {square via$k $x $y [dict get $cuts $k]}
}

proc tag {net layer x y} {
    box values [r $x]um [r $y]um [r $x]um [r $y]um
    label $net c $layer
}

proc port_tag {net layer x y index} {
    tag $net $layer $x $y
    port make $index
    set ::pins([cellname list self],$net) [list $x $y $layer]
}

# Device placement

# Generate each PCell away from the others: Magic refuses to place a copy on an identical one.
proc device {name cell args} {
    incr ::devices
    box values 0 [expr {-4000 * $::devices}]um 0 [expr {-4000 * $::devices}]um
    magic::gencell sky130::$cell $name {*}$args
}

proc bounds {name} {
    select cell $name
    set b [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    return $b
}

proc place {name x y} {
    lassign [bounds $name] x0 y0
    select cell $name
    set dx [expr {$x - $x0}]
    set dy [expr {$y - $y0}]
    if {abs($dx) > 0.001} {move [expr {$dx > 0 ? "e" : "w"}] [r [expr {abs($dx)}]]um}
    if {abs($dy) > 0.001} {move [expr {$dy > 0 ? "n" : "s"}] [r [expr {abs($dy)}]]um}
    select clear
}

proc size {name} {
    lassign [bounds $name] x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}]
}

# MOSFET geometry

# Contact stripes repeat every l + 0.29 um, as the PCell draws them, and every 0.48 um
# below its 0.185 um least effective length.

proc mos {name model w l nf args} {
    device $name sky130_fd_pr__$model w $w l $l nf $nf {*}$args
    set ::mos($name) [dict create w $w l $l nf $nf gate [expr {[string match p* $model] ? 0.32 : 0.275}]]
}

proc geometry {name} {
    set g $::mos($name)
    lassign [bounds $name] x0 y0 x1 y1
    dict set g x0 $x0
    dict set g x1 $x1
    dict set g cx [expr {($x0 + $x1) / 2.0}]
    dict set g cy [expr {($y0 + $y1) / 2.0}]
    set l [dict get $g l]
    set nf [dict get $g nf]
    dict set g pitch [expr {$nf > 1 && $l < 0.185 ? 0.48 : $l + 0.29}]
    dict set g pad [expr {max($l - 0.16, 0.17) + 0.12}]
    dict set g split [expr {$nf > 1 && $l < 0.26}]
    return $g
}

proc stripe {g j} {
    dict with g {expr {$cx + ($j - $nf / 2.0) * $pitch}}
}

proc finger {g i} {
    dict with g {expr {$cx + ($i - ($nf - 1) / 2.0) * $pitch}}
}

proc pad_y {g side} {
    dict with g {expr {$side eq "top" ? $cy + $w / 2.0 + $gate : $cy - $w / 2.0 - $gate}}
}

# Below l = 0.26 um the PCell contacts alternate fingers at the top and the bottom.
proc contacted {g side} {
    set found {}
    for {set i 0} {$i < [dict get $g nf]} {incr i} {
        if {![dict get $g split] || ($i % 2 == 1) == ($side eq "top")} {lappend found $i}
    }
    return $found
}

# Gate bar
proc gate_bar {g side x} {
    set fingers [contacted $g $side]
    set h [expr {[dict get $g pad] / 2.0}]
    set left [expr {min([finger $g [lindex $fingers 0]] - $h, $x)}]
    set right [expr {max([finger $g [lindex $fingers end]] + $h, $x)}]
    set y [pad_y $g $side]
    rect m1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
    return $y
}

proc every {first last {step 2}} {
    set found {}
    for {set j $first} {$j <= $last} {incr j $step} {lappend found $j}
    return $found
}

# Source or drain strap
proc strap {g stripes y {width 0.4}} {
    set xs [lmap j $stripes {stripe $g $j}]
    foreach x $xs {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        square via1 $x $y 0.26
    }
    rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - $width / 2.0}] [expr {[lindex $xs end] + 0.25}] [expr {$y + $width / 2.0}]
}

# Drop to a channel track or a rail
proc drop {net row x y} {
    stack $x $y 2 3
    lappend ::drops [list $net $row $x $y]
}

# OTA transistor wiring
proc wire_mos {name row source gate drain {sx 0} {dx 1} {gside left} {jog 0}} {
    set g [geometry $name]
    set w [dict get $g w]
    set nf [dict get $g nf]
    set side [expr {$row eq "n" ? "top" : "bottom"}]
    set gx [expr {$gside eq "left" ? [stripe $g 0] - 0.8 : [stripe $g $nf] + 0.8}]
    set gy [gate_bar $g $side $gx]
    stack $gx $gy 1 2
    drop $gate $row $gx $gy

    # Below L = 0.5 um a lone gate contact's metal 1 is under the least area (met1.6),
    # so the fingers' far ends are joined too.
    if {[dict get $g l] < 0.5} {
        gate_bar $g [expr {$side eq "top" ? "bottom" : "top"}] [stripe $g 0]
    }
    set cy [dict get $g cy]
    set offset [expr {$w < 1.2 ? 0.0 : $w / 4.0}]
    set ys [expr {$row eq "n" ? $cy - $offset : $cy + $offset}]
    set yd [expr {$row eq "n" ? $cy + $offset : $cy - $offset}]
    strap $g [every 0 $nf] $ys
    strap $g [every 1 $nf] $yd
    set xs [stripe $g $sx]
    set xd [stripe $g $dx]

    # At L = 0.35 neighbouring stripes are 0.64 um apart, too close for two m3 drops,
    # so a jog moves the terminal away from the gate out along its strap.
    if {$jog} {
        if {$gside eq "left"} {
            set x [expr {[stripe $g [lindex [every 1 $nf] end]] + $jog}]
            hwire m2 $yd $xd $x
            set xd $x
        } else {
            set x [expr {[stripe $g 0] - $jog}]
            hwire m2 $ys $x $xs
            set xs $x
        }
    }
    drop $source $row $xs $ys
    drop $drain $row $xd $yd
    return $g
}

# Rows of an OTA

# A row item: name model, finger w, l, nf, source gate drain, drop stripes, gate side,
# then for a pfet its own well (bulk on source), and optionally a jog (see wire_mos).
# A jogged device keeps 1 um clear on the jog's side.

proc nfet_row {items x y} {
    foreach item $items {
        lassign $item name model w l nf source gate drain sx dx gside jog
        if {$jog eq ""} {set jog 0}
        mos $name $model $w $l $nf viagb 100
        place $name $x $y
        wire_mos $name n $source $gate $drain $sx $dx $gside $jog
        set x [expr {[lindex [bounds $name] 2] + ($jog ? 1.0 : 0.0)}]
    }
    return $x
}

# The pfet row's devices come first, so that the channel below them can be sized
proc pfet_devices {items} {
    set height 0
    foreach item $items {
        lassign $item name model w l nf source gate drain sx dx gside own_well
        mos $name $model $w $l $nf [expr {$own_well ? "viagl" : "viagt"}] 100
        set height [expr {max($height, [lindex [size $name] 1])}]
    }
    return $height
}

# The row hangs from top. Returns its end and the gaps that the vdd rail's metal 1 must
# leave around the own wells, whose rings are on other nets.
proc pfet_row {items x top} {
    set gaps {}
    foreach item $items {
        lassign $item name model w l nf source gate drain sx dx gside own_well jog
        if {$jog eq ""} {set jog 0}
        if {$own_well} {set x [expr {$x + 1.5}]}
        set height [lindex [size $name] 1]
        place $name $x [expr {$top - $height}]
        set g [wire_mos $name p $source $gate $drain $sx $dx $gside $jog]
        lassign [bounds $name] x0 y0 x1 y1
        if {$own_well} {
            hwire m1 [dict get $g cy] [expr {$x0 + 0.265}] [stripe $g 0] 0.3
            lappend gaps [list [expr {$x0 - 0.3}] [expr {$x1 + 0.3}]]
            set x [expr {$x1 + 1.5}]
        } else {
            set x $x1
        }
    }
    return [list $x $gaps]
}

# Channel between the rows

# Tracks 0.8 um apart from y up, the nfet row's below the pfet row's; a "-" leaves one
# free. Sets the caller's track(n,NET) and track(p,NET) and returns the channel's top.
proc channel_tracks {ntracks ptracks y} {
    upvar track track
    foreach net $ntracks {
        if {$net ne "-"} {set track(n,$net) $y}
        set y [expr {$y + 0.8}]
    }
    set y [expr {$y + 0.4}]
    foreach net $ptracks {
        set track(p,$net) $y
        set y [expr {$y + 0.8}]
    }
    return $y
}

# Each drop on metal 3 to its row's track or to a rail, noted in the caller's reach
proc route_drops {vss_y vdd_y} {
    upvar track track reach reach
    foreach item $::drops {
        lassign $item net row x y
        if {$net eq "vss"} {
            vwire m3 $x $y $vss_y
        } elseif {$net eq "vdd"} {
            vwire m3 $x $y $vdd_y
        } else {
            set ty $track($row,$net)
            vwire m3 $x $y $ty
            stack $x $ty 2 3
            lappend reach($row,$net) $x
        }
    }
}

# Links between a net's two tracks, at the caller's link_x(NET)
proc link_tracks {nets} {
    upvar track track reach reach link_x link_x
    foreach net $nets {
        set x $link_x($net)
        vwire m3 $x $track(n,$net) $track(p,$net)
        stack $x $track(n,$net) 2 3
        stack $x $track(p,$net) 2 3
        lappend reach(n,$net) $x
        lappend reach(p,$net) $x
    }
}

# Each track on metal 2 across all that reaches it, named at its start unless untagged
proc lay_tracks {untagged} {
    upvar track track reach reach start start
    foreach key [lsort [array names reach]] {
        lassign [split $key ,] row net
        set xs [lsort -real $reach($key)]
        hwire m2 $track($row,$net) [expr {[lindex $xs 0] - 1.0}] [lindex $xs end]
        set start($key) [expr {[lindex $xs 0] - 0.7}]
        if {$net ni $untagged} {tag $net m2 $start($key) $track($row,$net)}
    }
}

# Stacked MIM arrays

# A columns x rows array of cap_mim_m3_2 units (plates joined) over one cap_mim_m3_1
# unit each, so the shared metal 4 is one net, placed with its lower left (or, with
# from top, its upper left) at x y; returns the upper array's box. Each m3_1 unit is
# turned about, so that its bottom-plate strip is on its left, clear of the via strip
# of the m3_2 unit above. The m3_2 plate starts 1.45 um right of the m3_1 unit's edge:
# any less brings the strip within 1.34 um of the MiM2 cap (cap2m.11), any more leaves
# the lower contact outside the upper cap (cap2m.8).
proc mim_stack {name unit columns rows x y {from bottom}} {
    device ${name}_upper sky130_fd_pr__cap_mim_m3_2 w $unit l $unit nx $columns ny $rows tconnect 1 bconnect 1
    if {$from eq "top"} {set y [expr {$y - [lindex [size ${name}_upper] 1]}]}
    place ${name}_upper $x $y
    lassign [bounds ${name}_upper] ax0 ay0 ax1 ay1
    lassign [mim_pitch $unit] pitch_x pitch_y
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            device ${name}_lower_${i}_$j sky130_fd_pr__cap_mim_m3_1 w $unit l $unit
            select cell ${name}_lower_${i}_$j
            upsidedown
            sideways
            select clear
            place ${name}_lower_${i}_$j [expr {$ax0 + $i * $pitch_x - 1.45}] [expr {$ay0 + 0.8 + $j * $pitch_y}]
        }
    }
    list $ax0 $ay0 $ax1 $ay1
}

# Metal 5 from each column's top plates down to a bus under a stack's box, joined
# there to a metal 3 plane under the bottom plates (the two outer plates on one net);
# returns the bus's y
proc mim_top_bus {box columns unit} {
    lassign $box x0 y0
    set pitch [lindex [mim_pitch $unit] 0]
    set offset [expr {$unit / 2.0 + 0.4}]
    set bus_y [expr {$y0 - 3.5}]
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {$x0 + $i * $pitch + $offset}]
        vwire m5 $x [expr {$y0 + 0.1}] $bus_y 1.6
        square m4 $x $bus_y 1.6
        square via4 $x $bus_y 1.18
        square via3 $x $bus_y 0.32
    }
    hwire m5 $bus_y [expr {$x0 + $offset}] [expr {$x0 + ($columns - 1) * $pitch + $offset}] 1.6
    return $bus_y
}

# Column and row pitch of a joined cap_mim_m3_2 array, as the PCell draws it
proc mim_pitch {unit} {list [expr {$unit + 5.49}] [expr {$unit + 2.0}]}

# Resistor arrays

# A placed res_high_po PCell row of count units of the given width and length: its
# units' columns, the outer edge of their contact pads, and metal 1 across the pads.
# The pitch and the bridge's reach beside a column follow the unit width, as the PCell
# draws them.
proc res_row {name width length count} {
    lassign [bounds $name] x0 y0 x1 y1
    dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 count $count \
        cx [expr {($x0 + $x1) / 2.0}] cy [expr {($y0 + $y1) / 2.0}] \
        body [expr {($length - 0.16) / 2.0}] \
        pitch [dict get {0.35 0.83 1.41 1.89 5.73 6.21} $width] \
        reach [dict get {0.35 0.125 1.41 0.655 5.73 2.8} $width]
}

proc res_column {g i} {
    dict with g {expr {$cx + ($i - ($count - 1) / 2.0) * $pitch}}
}

proc res_pad_edge {g side} {
    dict with g {expr {$side eq "top" ? $cy + $body + 2.13 : $cy - $body - 2.13}}
}

# Metal 1 over the contact pads of units i to j
proc res_bridge {g i j side} {
    set inner [dict with g {expr {$side eq "top" ? $cy + $body + 0.03 : $cy - $body - 0.03}}]
    set reach [dict get $g reach]
    rect m1 [expr {[res_column $g $i] - $reach}] $inner [expr {[res_column $g $j] + $reach}] \
        [res_pad_edge $g $side]
}

# Metal 1 from unit i's contact out to y
proc res_stub {g i side y {width 0.6}} {
    set x [res_column $g $i]
    vwire m1 $x [expr {[res_pad_edge $g $side] + ($side eq "top" ? -0.3 : 0.3)}] $y $width
    return $x
}

# The same, then up to a metal track
proc res_to_track {g i side y {top 2} {width 0.6}} {
    set x [res_stub $g $i $side $y $width]
    stack $x $y 1 $top
    return $x
}

# Dummy units below first and from last on: both contacts bridged to their neighbours
# and, at the row's ends, to the guard ring inset from the array's edge
proc res_tie_dummies {g first last {inset 0.15}} {
    set count [dict get $g count]
    foreach side {top bottom} {
        set inward [expr {$side eq "top" ? -1.0 : 1.0}]
        set ya [expr {[res_pad_edge $g $side] + 0.5 * $inward}]
        set yb [expr {[res_pad_edge $g $side] + 1.0 * $inward}]
        for {set i 0} {$i < $first - 1} {incr i} {res_bridge $g $i [expr {$i + 1}] $side}
        for {set i $last} {$i < $count - 1} {incr i} {res_bridge $g $i [expr {$i + 1}] $side}
        if {$first > 0} {
            rect m1 [expr {[dict get $g x0] + $inset}] $ya [res_column $g 0] $yb
        }
        if {$last < $count} {
            rect m1 [res_column $g [expr {$count - 1}]] $ya [expr {[dict get $g x1] - $inset}] $yb
        }
    }
}

# Input pair: each finger's gate contact to the bar of its device, top for units
# marked a and bottom for b, two fingers a unit
proc pair_gates {g units top bottom} {
    for {set f 0} {$f < [dict get $g nf]} {incr f} {
        set y [expr {[lindex $units [expr {$f / 2}]] eq "a" ? $top : $bottom}]
        set x [finger $g $f]
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        square via1 $x $y 0.26
    }
}

# MOSFET dummies: gates, sources and drains on vss
proc tie_dummies {names} {
    foreach dummy $names {
        set d [geometry $dummy]
        set y [gate_bar $d top [finger $d 0]]
        set x [finger $d 0]
        stack $x $y 1 2
        vwire m2 $x $y [dict get $d cy]
        strap $d {0 1 2} [dict get $d cy]
        drop vss n [stripe $d 0] [dict get $d cy]
    }
}

# Supply rail on metal 1 and metal 3, stitched every 8 um
# Keep the metal1 out of the gaps: the rings there belong to wells on other nets.
proc rail {x0 x1 m1_y0 m1_y1 m3_y0 m3_y1 via_y {gaps {}}} {
    rect m3 $x0 $m3_y0 $x1 $m3_y1
    set pieces [list $x0]
    foreach gap $gaps {lappend pieces {*}$gap}
    lappend pieces $x1
    foreach {a b} $pieces {
        rect m1 $a $m1_y0 $b $m1_y1
        for {set x [expr {$a + 1.0}]} {$x < $b - 0.5} {set x [expr {$x + 8.0}]} {stack $x $via_y 1 3}
    }
}
