# Resmira core: the five drawn blocks joined by straight wires on a supply grid
source [file join [file dirname [info script]] draw.tcl]

begin resmira_core
set blocks {tia phase vmid driver bias}
foreach block $blocks {
    addpath ../$block
    source ../$block/pins.tcl
}

# Channels: left (C0), between the columns (C2), bottom and top
set left_width 30.0
set middle_width 60.0
set bottom_height 22.0
set top_height 14.0
set column_gap 25.0
set stack_gap 10.0

# Blocks

# Each block goes in by its bounding box; offset(BLOCK) turns its own coordinates into
# the core's.
proc block_box {block} {
    load $block
    select top cell
    set box [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    return $box
}
foreach block $blocks {set local($block) [block_box $block]}
load resmira_core

proc put {block x y} {
    box values [r $x]um [r $y]um [r $x]um [r $y]um
    getcell $block
    identify x$block
    lassign $::local($block) x0 y0 x1 y1
    set ::offset($block) [list [expr {$x - $x0}] [expr {$y - $y0}]]
    set ::edge($block) [list $x $y [expr {$x + $x1 - $x0}] [expr {$y + $y1 - $y0}]]
}

proc pin {block net} {
    lassign $::pin($block,$net) x y layer
    lassign $::offset($block) dx dy
    list [expr {$x + $dx}] [expr {$y + $dy}] $layer
}

# left column: TIA, then the phase stage; right column: vmid, driver, bias
put tia $left_width $bottom_height
put phase $left_width [expr {[lindex $edge(tia) 3] + $column_gap}]
set middle_x0 [expr {max([lindex $edge(tia) 2], [lindex $edge(phase) 2])}]
set right_x0 [expr {$middle_x0 + $middle_width}]
put vmid $right_x0 $bottom_height
put driver $right_x0 [expr {[lindex $edge(vmid) 3] + $stack_gap}]
put bias $right_x0 [expr {[lindex $edge(driver) 3] + $stack_gap}]

set core_x1 3.0
foreach block {vmid driver bias} {set core_x1 [expr {max($core_x1, [lindex $edge($block) 2] + 3.0)}]}
set core_y1 [expr {max([lindex $edge(phase) 3], [lindex $edge(bias) 3]) + $top_height}]

# Supply grid

# Metal 5 rails along the bottom and the top, metal 4 trunks down the channels; each
# block's metal 3 rails meet the trunks beside it. vss lies on the core's bottom edge
# and vdd on its top edge.
set rail(vss,bottom) 1.5
set rail(vdd,bottom) 6.5
set rail(vss,top) [expr {$core_y1 - 6.5}]
set rail(vdd,top) [expr {$core_y1 - 1.5}]
foreach key [array names rail] {rect m5 0.0 [expr {$rail($key) - 1.5}] $core_x1 [expr {$rail($key) + 1.5}]}

proc via45 {x y} {
    square m4 $x $y 1.6
    square via4 $x $y 1.18
    square m5 $x $y 1.8
}

# trunk centres: left channel, then each side of the middle channel
set trunk(left,vdd) 21.5
set trunk(left,vss) 26.5
set trunk(middle,vss) [expr {$middle_x0 + 4.0}]
set trunk(middle,vdd) [expr {$middle_x0 + 8.5}]
set trunk(right,vdd) [expr {$right_x0 - 9.0}]
set trunk(right,vss) [expr {$right_x0 - 4.5}]
foreach key [array names trunk] {
    set net [lindex [split $key ,] 1]
    rect m4 [expr {$trunk($key) - 1.5}] 0.0 [expr {$trunk($key) + 1.5}] $core_y1
    via45 $trunk($key) $rail($net,bottom)
    via45 $trunk($key) $rail($net,top)
}

# A block's rail to a trunk: metal 3 from the block's edge, then up to metal 4
proc supply {block net side channel} {
    lassign [pin $block $net] x y
    lassign $::edge($block) x0 y0 x1 y1
    set edge [expr {$side eq "left" ? $x0 + 1.0 : $x1 - 1.0}]
    set x $::trunk($channel,$net)
    rect m3 $edge [expr {$y - 1.0}] [expr {$x + ($x < $edge ? -1.5 : 1.5)}] [expr {$y + 1.0}]
    stack $x $y 3 4
}
foreach net {vdd vss} {
    supply tia $net left left
    supply phase $net left left
    supply phase $net right middle
    foreach block {vmid driver bias} {supply $block $net left right}
}

# Signal wiring: metal 2 across, metal 3 along the channels

# A metal 3 pad carried out of its block to a metal 2 wire
proc pad_out {block net side} {
    lassign [pin $block $net] x y layer
    if {$layer eq "m2"} {return [list $x $y]}
    set out [expr {$side eq "left" ? [lindex $::edge($block) 0] - 1.2 : [lindex $::edge($block) 2] + 1.2}]
    hwire m3 $y $x $out 0.5
    stack $out $y 2 3
    return [list $out $y]
}

# Left channel: the TIA's pins straight out to the core's left edge
foreach {net port} {inn iin ib ib_tia fb tia_fb out tia_out} {
    lassign [pin tia $net] x y
    hwire m2 $y 0.2 $x
    set side_pin($port) $y
}

# tia_out up the left channel into the phase stage's input plate, and vmid_tia from the
# vmid cell under the TIA and up to its pin. vmid_tia and inn stay 10 um or more from
# tia_out's column, with ib's static line between the TIA's pins for them; drv is at
# the far side of the core.
set out_column 6.0
set reference_column 16.0
set reference_track 14.0
lassign [pin phase in] in_x in_y
vwire m3 $out_column $side_pin(tia_out) $in_y
stack $out_column $side_pin(tia_out) 2 3
hwire m3 $in_y $out_column [expr {$in_x + 1.0}] 0.5

# Middle channel columns, from the phase stage outward
set names {vmid_tia vmid p0 p1 p2 p3 ph_fb ph_out ib_ph ib_drv}
foreach net $names {set column($net) [expr {$middle_x0 + 14.4 + 2.0 * [lsearch $names $net]}]}

proc to_column {from net y} {
    hwire m2 $y $from $::column($net)
    stack $::column($net) $y 2 3
}

lassign [pin tia vmid_tia] x y
hwire m2 $y $reference_column $x
stack $reference_column $y 2 3
vwire m3 $reference_column $y $reference_track
stack $reference_column $reference_track 2 3
hwire m2 $reference_track $reference_column $column(vmid_tia)
stack $column(vmid_tia) $reference_track 2 3
lassign [pad_out vmid vmid_tia left] x y
to_column $x vmid_tia $y
vwire m3 $column(vmid_tia) $reference_track $y
tag vmid_tia m2 [expr {$reference_column + 2.0}] $reference_track

# vmid from the vmid cell up to the phase stage and the driver
lassign [pad_out vmid vmid left] x y
to_column $x vmid $y
set vmid_bottom $y
lassign [pad_out phase vmid right] x y
to_column $x vmid $y
lassign [pin driver vmid] x y
to_column $x vmid $y
vwire m3 $column(vmid) $vmid_bottom $y
tag vmid m3 $column(vmid) [expr {$vmid_bottom + 2.0}]

# the phase stage's pins up to the core's top edge
foreach {net port} {p0 p0 p1 p1 p2 p2 p3 p3 fb ph_fb out ph_out ib ib_ph} {
    lassign [pad_out phase $net right] x y
    to_column $x $port $y
    vwire m3 $column($port) $y [expr {$core_y1 - 0.25}]
}
lassign [pin driver in] x y
to_column $x ph_out $y
lassign [pin driver ib] x y
to_column $x ib_drv $y
vwire m3 $column(ib_drv) $y [expr {$core_y1 - 0.25}]

# Right edge: the driver's outputs and the bias lines
foreach {block net port} {driver drv drv driver fb drv_fb driver out out \
        bias ib_tia bias_tia bias ib_ph bias_ph bias ib_drv bias_drv} {
    lassign [pin $block $net] x y layer
    set width [expr {$layer eq "m2" ? 0.4 : 0.5}]
    hwire $layer $y $x [expr {$core_x1 - $width / 2.0}] $width
    set side_pin($port) [list $y $layer]
}

# Bottom edge: the gain pins
foreach k {5 4 3 2 1 0} {
    lassign [pin tia g$k] x y
    vwire m4 $x $y 0.25 0.5
}

# Ports, in resmira_core's order
port_tag vdd m5 [expr {$core_x1 / 2.0}] $rail(vdd,top) 1
port_tag vss m5 [expr {$core_x1 / 2.0}] $rail(vss,bottom) 2
set index 3
foreach port {iin tia_out tia_fb} {
    port_tag $port m2 0.5 $side_pin($port) $index
    incr index
}
foreach port {ph_out ph_fb} {
    port_tag $port m3 $column($port) [expr {$core_y1 - 0.5}] $index
    incr index
}
foreach port {drv drv_fb out} {
    lassign $side_pin($port) y layer
    port_tag $port $layer [expr {$core_x1 - 0.5}] $y $index
    incr index
}
foreach k {5 4 3 2 1 0} {
    port_tag g$k m4 [lindex [pin tia g$k] 0] 0.5 $index
    incr index
}
foreach port {p3 p2 p1 p0} {
    port_tag $port m3 $column($port) [expr {$core_y1 - 0.5}] $index
    incr index
}
foreach {port side} {bias_tia right ib_tia left bias_ph right ib_ph top bias_drv right ib_drv top} {
    switch $side {
        left {port_tag $port m2 0.5 $side_pin($port) $index}
        right {port_tag $port m3 [expr {$core_x1 - 0.5}] [lindex $side_pin($port) 0] $index}
        top {port_tag $port m3 $column($port) [expr {$core_y1 - 0.5}] $index}
    }
    incr index
}

# The blocks' own files stay as their scripts wrote them, so only the core is saved.
save resmira_core
gds write resmira_core.gds
lef write resmira_core.lef -hide
set handle [open pins.tcl w]
foreach key [lsort [array names pins resmira_core,*]] {puts $handle [list set pin($key) $pins($key)]}
close $handle
quit -noprompt
