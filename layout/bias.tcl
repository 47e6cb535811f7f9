# Bias cell: beta multiplier with cascoded mirrors, start-up and three 10 uA outputs
source [file join [file dirname [info script]] draw.tcl]

begin bias

# Metal 3 verticals, checked as they are drawn so that two nets never meet
set verticals {}
proc vertical {net x y0 y1} {
    set lo [expr {min($y0, $y1)}]
    set hi [expr {max($y0, $y1)}]
    foreach item $::verticals {
        lassign $item other ox olo ohi
        if {$other ne $net && abs($ox - $x) < 0.75 && $lo < $ohi + 0.6 && $hi > $olo - 0.6} {
            error "metal 3 of $net at $x meets $other at $ox"
        }
    }
    lappend ::verticals [list $net $x $lo $hi]
    vwire m3 $x $y0 $y1
}

# Nfet row: the M2 bank in two halves about M1, dummies at the ends, then the cascodes
# MC2 and MC1 in ABBA order and the start-up pull-down and kick devices.
# name model w l nf, source gate drain, drop stripes, gate side
set nrow {
    {XDN1 nfet_01v8 20 4 1 vss vss vss 0 1 left}
    {XM2L nfet_01v8 20 4 4 sr ng d2 0 1 left}
    {XM1 nfet_01v8 20 4 1 vss ng d1 0 1 right}
    {XM2R nfet_01v8 20 4 4 sr ng d2 4 3 right}
    {XDN2 nfet_01v8 20 4 1 vss vss vss 0 1 right}
    {XMC2A nfet_01v8_lvt 10 2 1 d2 nc pc 0 1 left}
    {XMC1A nfet_01v8_lvt 10 2 1 d1 nc ng 0 1 left}
    {XMC1B nfet_01v8_lvt 10 2 1 d1 nc ng 0 1 right}
    {XMC2B nfet_01v8_lvt 10 2 1 d2 nc pc 0 1 right}
    {XMS2 nfet_01v8 5 4 1 vss ng st 0 1 left}
    {XMS1 nfet_01v8 0.42 1 1 nc st pg 0 1 left}
}
# Gate and diffusion drops sit at the rings' edges, so neighbours are kept apart.
set gap 1.0
set x 0.0
foreach item $nrow {
    lassign $item name model w l nf source gate drain sx dx gside
    mos $name $model $w $l $nf viagb 100
    place $name $x 0.0
    wire_mos $name n $source $gate $drain $sx $dx $gside
    set x [expr {[lindex [bounds $name] 2] + $gap}]
}
set nrow_end $x

# Resistors on their sides beside the nfet row: R2 and R1 on the rail, R3 over them.
# Each ring is tied to vss through its long sides.
proc resistor {name length x y} {
    device $name sky130_fd_pr__res_high_po_1p41 l $length viagl 100 viagr 100
    select cell $name
    clockwise 90
    select clear
    place $name $x $y
    lassign [bounds $name] x0 y0 x1 y1
    set reach [expr {($length - 0.16) / 2.0 + 1.1}]
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 cy $cy left [expr {$cx - $reach}] right [expr {$cx + $reach}]
}
set resistor_x0 [expr {$nrow_end + 3.0}]
set r2 [resistor XR2 60 $resistor_x0 0.0]
set r1 [resistor XR1 37.85 [expr {[dict get $r2 x1] + 3.0}] 0.0]
set r3 [resistor XR3 108 [expr {$resistor_x0 + 1.5}] [expr {[dict get $r2 y1] + 0.5}]]
rect m1 [expr {[dict get $r3 x0] + 5.0}] [expr {[dict get $r2 y1] - 0.4}] \
    [expr {[dict get $r3 x1] - 5.0}] [expr {[dict get $r3 y0] + 0.4}]
foreach {r net_left net_right} [list $r2 nc ng $r1 sr vss $r3 pc pg] {
    foreach side {left right} net [list $net_left $net_right] {
        set px [dict get $r $side]
        set py [dict get $r cy]
        if {$net eq "vss"} {
            rect m1 [expr {$px - 0.5}] [dict get $r y0] [expr {$px + 0.5}] $py
        } else {
            stack $px $py 1 3
            lappend drops [list $net n $px $py]
        }
    }
}
set nrow_end [expr {max([dict get $r1 x1], [dict get $r3 x1])}]

# Pfet row, top-aligned: the M3..M7 block with a dummy at each end, then the cascodes
# MC3..MC7 in one mirrored row of single fingers with a dummy at each end, then MS3
set mirror_order {d3 d4 d5 d6 d7 d7 d6 d5 d4 d3}
set cascode_order {3 4 5 6 7 7 6 5 4 3}
set cascode_drain {3 pg 4 nc 5 ib_tia 6 ib_ph 7 ib_drv}
set prow {}
lappend prow {XDP1 pfet_01v8_lvt 8 8 1 vdd vdd vdd 0 1 left}
lappend prow {XMIRROR pfet_01v8_lvt 8 8 20 - pg - 0 1 right}
lappend prow {XDP2 pfet_01v8_lvt 8 8 1 vdd vdd vdd 0 1 right}
lappend prow {XDP3 pfet_01v8_lvt 16 2 1 vdd vdd vdd 0 1 left}
set k 0
foreach m $cascode_order {
    lappend prow [list XMC${m}_$k pfet_01v8_lvt 16 2 1 d$m pc [dict get $cascode_drain $m] 0 1 \
        [expr {$k < 5 ? "left" : "right"}]]
    incr k
}
lappend prow {XDP4 pfet_01v8_lvt 16 2 1 vdd vdd vdd 0 1 right}
lappend prow {XMS3 pfet_01v8 0.42 20 1 vdd vss st 0 1 right}

set prow_height 0
foreach item $prow {
    lassign $item name model w l nf
    mos $name $model $w $l $nf viagt 100
    set prow_height [expr {max($prow_height, [lindex [size $name] 1])}]
}

# Channel tracks, the nfet side's below the pfet side's, with the pad tracks four apart.
# pc gets one track, along the pfet row with a spare one below it, and the nfet side
# drops straight to it, because its coupling to the other bias lines costs rejection.
set ntracks {sr d1 d2 ng st nc pg}
set ptracks {ib_tia pg nc st ib_ph d3 d4 d5 ib_drv d6 d7 - pc}
set links {pg nc st}
set nrow_top 0.0
foreach item $nrow {set nrow_top [expr {max($nrow_top, [lindex [bounds [lindex $item 0]] 3])}]}
set y [expr {$nrow_top + 1.2}]
foreach net $ntracks {
    set track(n,$net) $y
    set y [expr {$y + 0.8}]
}
set y [expr {$y + 0.4}]
foreach net $ptracks {
    set track(p,$net) $y
    set y [expr {$y + 0.8}]
}
set prow_top [expr {$y + 0.8 + $prow_height}]

set x 0.0
foreach item $prow {
    lassign $item name model w l nf source gate drain sx dx gside
    set height [lindex [size $name] 1]
    place $name $x [expr {$prow_top - $height}]
    if {$name eq "XMIRROR"} {
        set g [geometry $name]
        set gx [expr {[stripe $g $nf] + 0.8}]
        set gy [gate_bar $g bottom $gx]
        stack $gx $gy 1 2
        drop pg p $gx $gy
        set cy [dict get $g cy]
        set ys [expr {$cy + $w / 4.0}]
        set yd [expr {$cy - $w / 4.0}]
        strap $g [every 0 $nf] $ys
        foreach j {0 10 20} {drop vdd p [stripe $g $j] $ys}
        foreach j [every 1 $nf] net $mirror_order {
            strap $g $j $yd
            drop $net p [stripe $g $j] $yd
        }
    } else {
        wire_mos $name p $source $gate $drain $sx $dx $gside
    }
    set x [lindex [bounds $name] 2]
}
set prow_end $x

# Supply rails
set right [expr {max($nrow_end, $prow_end)}]
set link_x0 [expr {$right + 1.5}]
foreach net $links {set link_x($net) [expr {$link_x0 + 0.9 * [lsearch $links $net]}]}
set width [expr {$link_x0 + 0.9 * [llength $links] + 3.0}]
set vss_y -1.6
set vdd_y [expr {$prow_top + 1.6}]
rail -0.5 [expr {$nrow_end + 0.5}] -1.0 0.38 -3.2 0.0 -0.6
rect m3 0.0 -3.2 $width 0.0
rail -0.5 [expr {$prow_end + 0.5}] [expr {$prow_top - 0.38}] [expr {$prow_top + 1.0}] \
    $prow_top [expr {$prow_top + 3.2}] [expr {$prow_top + 0.6}]
rect m3 0.0 $prow_top $width [expr {$prow_top + 3.2}]

# Drops to tracks and rails
foreach item $drops {
    lassign $item net row x y
    if {$net eq "vss"} {
        vertical vss $x $y $vss_y
    } elseif {$net eq "vdd"} {
        vertical vdd $x $y $vdd_y
    } else {
        if {$net eq "pc"} {set row p}
        set ty $track($row,$net)
        vertical $net $x $y $ty
        stack $x $ty 2 3
        lappend reach($row,$net) $x
    }
}

# Links between a net's two tracks
foreach net $links {
    set x $link_x($net)
    vertical $net $x $track(n,$net) $track(p,$net)
    stack $x $track(n,$net) 2 3
    stack $x $track(p,$net) 2 3
    lappend reach(n,$net) $x
    lappend reach(p,$net) $x
}

# Output pads on the right edge
set pad_x [expr {$width - 1.2}]
foreach net {ib_tia ib_ph ib_drv} {
    lappend reach(p,$net) $pad_x
    square m3 $pad_x $track(p,$net) 2.4
    square via2 $pad_x $track(p,$net) 0.28
}

foreach key [lsort [array names reach]] {
    lassign [split $key ,] row net
    set xs [lsort -real $reach($key)]
    hwire m2 $track($row,$net) [expr {[lindex $xs 0] - 0.5}] [lindex $xs end]
    set start($key) [expr {[lindex $xs 0] - 0.3}]
    if {$net ni {ib_tia ib_ph ib_drv}} {tag $net m2 $start($key) $track($row,$net)}
}

# Ports, in the schematic's order
port_tag vdd m3 [expr {$width / 2.0}] [expr {$prow_top + 1.6}] 1
port_tag vss m3 [expr {$width / 2.0}] -1.6 2
set index 3
foreach net {ib_tia ib_ph ib_drv} {
    port_tag $net m3 $pad_x $track(p,$net) $index
    incr index
}

finish bias
quit -noprompt
