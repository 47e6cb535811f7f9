# Mid-rail reference: divider, its two MIM filter stacks and the 30 Mohm section to vmid_tia
source [file join [file dirname [info script]] draw.tcl]

begin vmid

# The vmid_tia and vmid lines run along the foot of the cell, above the vss rail.
set rail_width 4.0
set tia_y 6.5
set vmid_y 10.5
set pad_size 2.4
set mim_unit 30.0
lassign [mim_pitch $mim_unit] mim_pitch_x mim_pitch_y

# 30 Mohm section: 50 units of 612 um in one ring, RF1 in the right-hand column and
# RF50 in the left-hand one, so both ends of the string come out at the bottom
set string_x0 [expr {$pad_size + 1.0}]
set string_y0 [expr {$vmid_y + 2.0}]
device string sky130_fd_pr__res_high_po_0p35 l 612 nx 50 viagl 100 viagr 100
place string $string_x0 $string_y0
set string [res_row string 0.35 612 50]
for {set i 0} {$i < 49} {incr i} {
    res_bridge $string $i [expr {$i + 1}] [expr {$i % 2 == 0 ? "top" : "bottom"}]
}
for {set i 1} {$i < 50} {incr i} {
    tag tia$i m1 [expr {([res_column $string [expr {50 - $i}]] + [res_column $string [expr {49 - $i}]]) / 2.0}] \
        [expr {[res_pad_edge $string [expr {(49 - $i) % 2 == 0 ? "top" : "bottom"}]] + ((49 - $i) % 2 == 0 ? -1.0 : 1.0)}]
}
set string_tia_x [res_to_track $string 0 bottom $tia_y 4 0.26]
res_to_track $string 49 bottom $vmid_y 2 0.26

# Divider: RT1..RT4 (T) and RB1..RB4 (B) as T B T B B T B T about the centre, two
# dummies at each end. The supply, tap and vmid contacts face up, the series links down.
device divider sky130_fd_pr__res_high_po_0p35 l 150 nx 12 viagl 100 viagr 100
set divider_height [lindex [size divider] 1]
set divider_x0 [expr {[dict get $string x1] + 1.0}]
place divider $divider_x0 [expr {[dict get $string y1] - $divider_height}]
set divider [res_row divider 0.35 150 12]
res_tie_dummies $divider 2 10

# Series links underneath: top1 (RT1-RT2), bot1 (RB1-RB2), bot3 (RB3-RB4), top3 (RT3-RT4)
set low [expr {[dict get $divider y0] - 1.0}]
foreach {net a b y} [list top1 2 4 $low bot1 3 5 [expr {$low - 0.8}] \
        bot3 6 8 [expr {$low - 0.8}] top3 7 9 $low] {
    hwire m2 $y [res_to_track $divider $a bottom $y 2 0.26] [res_to_track $divider $b bottom $y 2 0.26]
    tag $net m2 [res_column $divider $a] $y
}

# Contacts on top: bot2 (RB2-RB3) bridged, RB4 to the ring through the right dummies,
# then the tap and vmid tracks out to the right
res_bridge $divider 5 6 top
tag bot2 m1 [expr {([res_column $divider 5] + [res_column $divider 6]) / 2.0}] [expr {[res_pad_edge $divider top] - 1.0}]
set high [expr {[dict get $divider y1] + 1.2}]
set tap_y [expr {$high + 0.8}]
set divider_vmid_y [expr {$high + 1.6}]
hwire m2 $high [res_to_track $divider 8 top $high 2 0.26] [res_to_track $divider 10 top $high 2 0.26]

# Ring ties: the divider's ring to the string's, and the string's down to the vss rail
rect m1 [expr {[dict get $string x1] - 0.4}] [expr {[dict get $divider y0] + 1.0}] \
    [expr {$divider_x0 + 0.4}] [expr {[dict get $divider y1] - 1.0}]
set ring_x [expr {$string_x0 + 0.265}]
vwire m1 $ring_x [expr {$string_y0 + 1.0}] [expr {$rail_width / 2.0}] 0.3
stack $ring_x [expr {$rail_width / 2.0}] 1 3

# Columns of the vmid and tap lines, then the MIM stacks
set vmid_x [expr {[dict get $divider x1] + 2.0}]
set tap_x [expr {$vmid_x + 2.5}]
set mim_x0 [expr {$tap_x + 3.5}]

# MIM stacks: an m3_2 array over single m3_1 units, as in the TIA's C_in. Metal 4 is
# the shared plate, metal 3 an unbroken plane under the array, metal 5 the m3_2 tops.

# Metal 4 tab of each column's shared plate, and metal 5 tail of each column's top plates
proc plate_x {x0 i} {expr {$x0 + $i * $::mim_pitch_x + 16.745}}
proc top_x {x0 i} {expr {$x0 + $i * $::mim_pitch_x + 15.4}}

# C3 under C4, 7 x 8: vmid_tia on metal 4, vss on metal 3 and 5
set filter_columns 7
set filter_rows 8
lassign [mim_stack filter $mim_unit $filter_columns $filter_rows $mim_x0 [expr {$tia_y + 1.8}]] fx0 fy0 fx1 fy1
set shared_y [expr {$fy1 + 3.5}]
for {set i 0} {$i < $filter_columns} {incr i} {
    vwire m4 [plate_x $fx0 $i] [expr {$fy0 + 1.5}] $tia_y 2.0
    set x [top_x $fx0 $i]
    vwire m5 $x [expr {$fy1 - 0.1}] $shared_y 1.6
    square m4 $x $shared_y 1.6
    square via4 $x $shared_y 1.18
    square via3 $x $shared_y 0.32
}
hwire m5 $shared_y [top_x $fx0 0] [top_x $fx0 [expr {$filter_columns - 1}]] 1.6
rect m3 [expr {$fx0 - 2.5}] 0.0 [expr {$fx1 + 1.5}] [expr {$shared_y + 1.0}]

# vmid_tia: the port, the string's end and the filter's plates
set width [expr {$fx1 + 3.5}]
hwire m4 $tia_y [expr {$pad_size / 2.0}] $string_tia_x 0.6
hwire m4 $tia_y $string_tia_x [plate_x $fx0 [expr {$filter_columns - 1}]] 0.6

# C1 under C2, 6 x 11: vss on metal 4, the tap on metal 3, vmid on metal 5
set tap_columns 6
set tap_rows 11
lassign [mim_stack tapcap $mim_unit $tap_columns $tap_rows $mim_x0 [expr {$shared_y + 3.0}]] cx0 cy0 cx1 cy1
for {set i 0} {$i < $tap_columns} {incr i} {
    vwire m4 [plate_x $cx0 $i] [expr {$cy0 + 1.5}] $shared_y 2.0
    vwire m5 [top_x $cx0 $i] [expr {$cy1 - 0.1}] [expr {$cy1 + 3.5}] 1.6
}
hwire m4 $shared_y [plate_x $fx0 0] [plate_x $fx0 [expr {$filter_columns - 1}]] 0.6
rect m3 [expr {$cx0 - 2.5}] [expr {$cy0 + 0.5}] [expr {$cx1 + 1.5}] [expr {$cy1 + 1.5}]
tag tap m3 [expr {$cx0 - 1.5}] [expr {$cy0 + 2.0}]

# vmid: the string's foot, the divider and C2's top plates
set vmid_top [expr {$cy1 + 3.5}]
hwire m5 $vmid_top $vmid_x [top_x $cx0 [expr {$tap_columns - 1}]] 1.6
square m3 $vmid_x $vmid_top 0.8
square via3 $vmid_x $vmid_top 0.32
square m4 $vmid_x $vmid_top 1.6
square via4 $vmid_x $vmid_top 1.18
hwire m2 $vmid_y [expr {$pad_size / 2.0}] $vmid_x
stack $vmid_x $vmid_y 2 3
vwire m3 $vmid_x $vmid_y $divider_vmid_y 1.0
stack $vmid_x $divider_vmid_y 2 3
hwire m2 $divider_vmid_y [res_to_track $divider 3 top $divider_vmid_y 2 0.26] $vmid_x
res_to_track $divider 9 top $divider_vmid_y 2 0.26

# Tap, from the divider down into C1's plane
hwire m2 $tap_y [res_to_track $divider 4 top $tap_y 2 0.26] $tap_x
res_to_track $divider 7 top $tap_y 2 0.26
stack $tap_x $tap_y 2 3
vwire m3 $tap_x $tap_y [expr {$cy1 - 4.0}] 1.0
rect m3 $tap_x [expr {$cy1 - 4.5}] [expr {$cx0 - 2.0}] [expr {$cy1 - 1.5}]

# Rails, the vdd rail over the divider's supply contact
set vdd_y0 [expr {$divider_vmid_y + 1.5}]
set height [expr {$vdd_y0 + $rail_width}]
rect m3 0.0 0.0 $width $rail_width
rect m3 0.0 $vdd_y0 $width $height
set supply_x [res_column $divider 2]
vwire m1 $supply_x [expr {[res_pad_edge $divider top] - 0.3}] [expr {$vdd_y0 + 1.0}] 0.26
stack $supply_x [expr {$vdd_y0 + 1.0}] 1 3

# Port pads on the left edge
set half [expr {$pad_size / 2.0}]
square m3 $half $tia_y $pad_size
square via3 $half $tia_y 0.32
square m4 $half $tia_y 0.6
square m3 $half $vmid_y $pad_size
square via2 $half $vmid_y 0.28
square m2 $half $vmid_y 0.6

# Ports, in the schematic's order
port_tag vdd m3 [expr {$width / 2.0}] [expr {$vdd_y0 + $rail_width / 2.0}] 1
port_tag vss m3 [expr {$width / 2.0}] [expr {$rail_width / 2.0}] 2
port_tag vmid m3 0.5 $vmid_y 3
port_tag vmid_tia m3 0.5 $tia_y 4

finish vmid
quit -noprompt
