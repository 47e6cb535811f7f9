# Driver cell: amplifier, Rin and Rf interdigitated in one array, R_aa and C_aa
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] amp.tcl]
set unit_length 42.85
set edge 4.0

begin driver
draw_amp
load driver
box values 0 0 0 0
getcell amp
identify xamp
select clear

# Rin and Rf

# Sixteen units in one row between two dummies at each end, ABBAABBA twice (A: Rin,
# B: Rf), so both centroids sit at the middle. Each chain runs in series from one
# unit to the next of its own letter, bridged at a shared end where they are
# neighbours and linked over a channel where they are not.
device rarray sky130_fd_pr__res_high_po_5p73 l $unit_length nx 20 guard 1 viagl 100 viagr 100
lassign [size rarray] array_width array_height
set rail_top [expr {$edge - 1.0}]
place rarray $edge [expr {$rail_top + 2.0}]
lassign [bounds rarray] ax0 ay0 ax1 ay1
set resistor_row [res_row rarray 5.73 $unit_length 20]
set track(bottom) [expr {$ay0 - 1.0}]
set y [expr {$ay1 + 0.6}]
foreach name {links vg in_fb} {
    set track($name) $y
    set y [expr {$y + 0.8}]
}
set amp_x $edge
set amp_y [expr {$y + 0.6}]
place xamp $amp_x $amp_y
foreach port [array names amp_pin] {
    lassign $amp_pin($port) x y layer
    set pin($port) [list [expr {$amp_x + $x}] [expr {$amp_y + $y}] $layer]
}
lassign $amp_size amp_width amp_height

proc unit_x {p} {res_column $::resistor_row [expr {$p + 2}]}
proc bridge {p q side net} {
    res_bridge $::resistor_row $p $q $side
    set edge [res_pad_edge $::resistor_row $side]
    set y [expr {$edge + ($side eq "top" ? -1.05 : 1.05)}]
    tag $net m1 [expr {([res_column $::resistor_row $p] + [res_column $::resistor_row $q]) / 2.0}] $y
}
proc to_track {p side y} {res_to_track $::resistor_row [expr {$p + 2}] $side $y}
proc jumper {p q side y net} {
    hwire m2 $y [to_track $p $side $y] [to_track $q $side $y]
    tag $net m2 [expr {([unit_x $p] + [unit_x $q]) / 2.0}] $y
}

# Dummies to the ring, which is vss
res_tie_dummies $resistor_row 2 18

# Rin: in, units 0 3 4 7 8 11 12 15, vg
jumper 0 3 bottom $track(bottom) ri1
bridge 5 6 top ri2
jumper 4 7 bottom $track(bottom) ri3
bridge 9 10 top ri4
jumper 8 11 bottom $track(bottom) ri5
bridge 13 14 top ri6
jumper 12 15 bottom $track(bottom) ri7

# Rf: vg, units 1 2 5 6 9 10 13 14, fb
bridge 3 4 bottom rf1
jumper 2 5 top $track(links) rf2
bridge 7 8 bottom rf3
jumper 6 9 top $track(links) rf4
bridge 11 12 bottom rf5
jumper 10 13 top $track(links) rf6
bridge 15 16 bottom rf7

# vg: both chains' ends, and up the left edge to the amplifier's inn
lassign $pin(inn) inn_x inn_y
set vg_x [expr {$edge - 1.5}]
to_track 1 top $track(vg)
hwire m2 $track(vg) $vg_x [to_track 15 top $track(vg)]
hwire m2 $inn_y $vg_x $inn_x
stack $vg_x $inn_y 2 3
vwire m3 $vg_x $inn_y $track(vg)
stack $vg_x $track(vg) 2 3
tag vg m2 [unit_x 8] $track(vg)

# R_aa and C_aa right of the array

# R_aa's top end is drv and its bottom end out, which C_aa's top plate takes.
device raa sky130_fd_pr__res_high_po_1p41 l 35.21 guard 1 viagl 100 viagr 100
place raa [expr {$ax1 + 3.0}] $ay0
lassign [bounds raa] rx0 ry0 rx1 ry1
set raa_x [expr {($rx0 + $rx1) / 2.0}]
set raa_cy [expr {($ry0 + $ry1) / 2.0}]
set raa_body [expr {(35.21 - 0.16) / 2.0}]
set raa_top [expr {$raa_cy + $raa_body + 1.05}]
set raa_bottom [expr {$raa_cy - $raa_body - 1.05}]
device caa sky130_fd_pr__cap_mim_m3_1 w 10 l 10
place caa [expr {$rx1 + 3.0}] $ry0
lassign [bounds caa] cx0 cy0 cx1 cy1

set right [expr {max($amp_x + $amp_width, $cx1) + 3.0}]
set pad_x [expr {$right - 1.0}]

# drv: the amplifier's out down to R_aa, and on to its pad
lassign $pin(out) out_x out_y
set drv_y [expr {$ry1 + 1.5}]
vwire m3 $out_x $out_y $drv_y
hwire m3 $drv_y $raa_x $pad_x
vwire m3 $raa_x $drv_y $raa_top
stack $raa_x $raa_top 1 3

# out: R_aa's bottom end onto C_aa's top plate, then over C_aa, clear of its bottom
# plate's contact strip, to its pad
set plate_x [expr {$cx0 + 5.0}]
set out_y [expr {$cy1 + 1.0}]
stack $raa_x $raa_bottom 1 4
hwire m4 $raa_bottom $raa_x $plate_x 0.6
vwire m4 $plate_x $raa_bottom $out_y 0.6
hwire m4 $out_y $plate_x $pad_x 0.6
stack $pad_x $out_y 3 4

# in and fb on the outer track
hwire m2 $track(in_fb) 1.0 [to_track 0 top $track(in_fb)]
hwire m2 $track(in_fb) [to_track 14 top $track(in_fb)] $pad_x

# ib and vmid straight out to the left edge
lassign $pin(ib) ib_x ib_y
hwire m2 $ib_y 1.0 $ib_x
lassign $pin(inp) vmid_x vmid_y
hwire m2 $vmid_y 1.0 $vmid_x

# vss along the bottom edge, vdd along the top

# The array's and R_aa's rings drop to the rail at their sides, and C_aa's bottom plate
# straight down. The amplifier's rail joins from its vss pad over the array, which has
# no metal 3.
set rail_bottom [expr {$rail_top - 3.0}]
rect m3 0.0 $rail_bottom $right $rail_top
rect m1 0.0 $rail_bottom $right [expr {$rail_bottom + 1.4}]
for {set x 1.0} {$x < $right - 0.5} {set x [expr {$x + 8.0}]} {stack $x [expr {$rail_bottom + 0.7}] 1 3}
foreach x [list [expr {$ax0 + 0.265}] [expr {$ax1 - 0.265}] [expr {$rx0 + 0.265}] [expr {$rx1 - 0.265}]] {
    vwire m1 $x [expr {$rail_bottom + 1.0}] [expr {$ay0 + 2.0}] 0.23
}
rect m3 [expr {$cx0 + 1.0}] [expr {$rail_top - 0.5}] [expr {$cx1 - 1.0}] [expr {$cy0 + 0.5}]
lassign $pin(vss) vss_x vss_y
vwire m3 $vss_x $vss_y $rail_top 1.6

set top [expr {$amp_y + $amp_height}]
lassign $pin(vdd) vdd_x vdd_y
rect m3 0.0 [expr {$top + 1.0}] $right [expr {$top + 4.0}]
vwire m3 $vdd_x $vdd_y [expr {$top + 1.0}] 1.6

# Ports, in the schematic's order, on pads at the edges
set pads [list vdd m3 1.0 [expr {$top + 2.5}] vss m3 1.0 [expr {$rail_bottom + 1.5}] \
    ib m2 1.0 $ib_y vmid m2 1.0 $vmid_y in m2 1.0 $track(in_fb) \
    drv m3 $pad_x $drv_y fb m2 $pad_x $track(in_fb) out m3 $pad_x $out_y]
set index 0
foreach {port layer x y} $pads {
    square $layer $x $y 2.0
    port_tag $port $layer $x $y [incr index]
}

finish driver
quit -noprompt
