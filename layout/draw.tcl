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

proc finish {cell} {
    load $cell
    select top cell
    writeall force
    gds write $cell.gds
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
proc wire_mos {name row source gate drain {sx 0} {dx 1} {gside left}} {
    set g [geometry $name]
    set w [dict get $g w]
    set nf [dict get $g nf]
    set side [expr {$row eq "n" ? "top" : "bottom"}]
    set gx [expr {$gside eq "left" ? [stripe $g 0] - 0.8 : [stripe $g $nf] + 0.8}]
    set gy [gate_bar $g $side $gx]
    stack $gx $gy 1 2
    drop $gate $row $gx $gy
    set cy [dict get $g cy]
    set offset [expr {$w < 1.2 ? 0.0 : $w / 4.0}]
    set ys [expr {$row eq "n" ? $cy - $offset : $cy + $offset}]
    set yd [expr {$row eq "n" ? $cy + $offset : $cy - $offset}]
    strap $g [every 0 $nf] $ys
    strap $g [every 1 $nf] $yd
    drop $source $row [stripe $g $sx] $ys
    drop $drain $row [stripe $g $dx] $yd
    return $g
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
