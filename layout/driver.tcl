# Driver cell: amplifier, Rin and Rf interdigitated in one array, R_aa and C_aa
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] amp.tcl]
set unit_length 42.85

begin driver

amp 0.0 0.0 {ib ib inp vmid inn vg out drv}

# Rin and Rf

# Sixteen units in one row between two dummies at each end, ABBAABBA twice (A: Rin,
# B: Rf), so both centroids sit at the middle. Each chain runs in series from one
# unit to the next of its own letter, bridged at a shared end where they are
# neighbours and linked over a channel where they are not.
set order {a b b a a b b a a b b a a b b a}
set pitch 6.21
device rarray sky130_fd_pr__res_high_po_5p73 l $unit_length nx 20 guard 1 viagl 100 viagr 100
lassign [size rarray] array_width array_height
set tracks_top [expr {$amp(bottom) - 1.0}]
foreach name {in_fb vg links} {
    set track($name) $tracks_top
    set tracks_top [expr {$tracks_top - 0.8}]
}
set array_top [expr {$tracks_top - 0.6}]
place rarray 0.0 [expr {$array_top - $array_height}]
lassign [bounds rarray] ax0 ay0 ax1 ay1
set acx [expr {($ax0 + $ax1) / 2.0}]
set acy [expr {($ay0 + $ay1) / 2.0}]
set body [expr {($unit_length - 0.16) / 2.0}]
set track(bottom) [expr {$ay0 - 1.0}]

proc column {i} {expr {$::acx + ($i - 9.5) * $::pitch}}
proc unit_x {p} {column [expr {$p + 2}]}
proc pad_edge {side} {expr {$side eq "top" ? $::acy + $::body + 2.13 : $::acy - $::body - 2.13}}
proc bridge {p q side net} {
    set inner [expr {$side eq "top" ? $::acy + $::body + 0.03 : $::acy - $::body - 0.03}]
    rect m1 [expr {[column $p] - 2.8}] $inner [expr {[column $q] + 2.8}] [pad_edge $side]
    tag $net m1 [expr {([column $p] + [column $q]) / 2.0}] [expr {($inner + [pad_edge $side]) / 2.0}]
}
proc to_track {p side y} {
    set x [unit_x $p]
    vwire m1 $x [expr {[pad_edge $side] + ($side eq "top" ? -0.3 : 0.3)}] $y 0.6
    stack $x $y 1 2
    return $x
}
proc jumper {p q side y net} {
    hwire m2 $y [to_track $p $side $y] [to_track $q $side $y]
    tag $net m2 [expr {([unit_x $p] + [unit_x $q]) / 2.0}] $y
}

# Dummies to the ring, which is vss
foreach side {top bottom} {
    bridge 0 1 $side vss
    bridge 18 19 $side vss
    set inward [expr {$side eq "top" ? -1.0 : 1.0}]
    set ya [expr {[pad_edge $side] + 0.5 * $inward}]
    set yb [expr {[pad_edge $side] + 1.0 * $inward}]
    rect m1 [expr {$ax0 + 0.15}] $ya [column 0] $yb
    rect m1 [column 19] $ya [expr {$ax1 - 0.15}] $yb
}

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
lassign $amp(port,inn) vg_x vg_y
to_track 1 top $track(vg)
hwire m2 $track(vg) $vg_x [to_track 15 top $track(vg)]
stack $vg_x $vg_y 2 3
vwire m3 $vg_x $vg_y $track(vg)
stack $vg_x $track(vg) 2 3
tag vg m2 [unit_x 8] $track(vg)

# in and fb on the outer track
set in_x [expr {$ax0 - 2.0}]
hwire m2 $track(in_fb) $in_x [to_track 0 top $track(in_fb)]
set fb_x [expr {$ax1 + 1.0}]
hwire m2 $track(in_fb) [to_track 14 top $track(in_fb)] $fb_x

# Array ring up to the amplifier's vss rail
vwire m1 [expr {$ax0 + 0.265}] [expr {$ay1 - 1.0}] [expr {$amp(vss_y) + 0.5}] 0.23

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

# drv: the amplifier's out column down and across to R_aa
set jog_y [expr {$ry1 + 1.5}]
vwire m3 $amp(out_x) $amp(out_y) $jog_y
hwire m3 $jog_y $raa_x $amp(out_x)
vwire m3 $raa_x $jog_y $raa_top
stack $raa_x $raa_top 1 3

# vss: R_aa's ring to the array's along the bottom
hwire m1 [expr {$ay0 + 0.6}] [expr {$ax1 - 0.265}] [expr {$rx0 + 0.265}] 0.23

device caa sky130_fd_pr__cap_mim_m3_1 w 10 l 10
place caa [expr {$rx1 + 3.0}] $ry0
lassign [bounds caa] cx0 cy0 cx1 cy1
stack $raa_x $raa_bottom 1 4
hwire m4 $raa_bottom $raa_x [expr {$cx0 + 5.0}] 0.6
set ring_x [expr {$rx1 - 0.265}]
stack $ring_x [expr {$cy0 + 7.0}] 1 3
hwire m3 [expr {$cy0 + 7.0}] $ring_x [expr {$cx0 + 0.3}] 0.6

# Ports, in the schematic's order
port_tag vdd m3 [expr {$amp(vdd_x0) + 0.2}] $amp(vdd_y) 1
port_tag vss m3 [expr {$amp(rail_x0) + 0.2}] $amp(vss_y) 2
port_tag ib m2 {*}$amp(port,ib) 3
port_tag vmid m2 {*}$amp(port,inp) 4
port_tag in m2 $in_x $track(in_fb) 5
port_tag drv m3 $amp(out_x) [expr {$amp(out_y) + 0.2}] 6
port_tag fb m2 $fb_x $track(in_fb) 7
port_tag out m4 [expr {$cx0 + 5.0}] $raa_bottom 8

finish driver
quit -noprompt
