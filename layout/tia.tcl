# TIA cell: OTA, gain ladder with its switches, Cf and C_in, from the kit's PCells
source [file join [file dirname [info script]] draw.tcl]
set unit_length 32.0

begin tia

# Input pair

# Fingers 2u and 2u+1 form unit u, and each 16-finger block runs ABBABAAB by units
# (A: XM1 on inn and pd1, B: XM2 on vmid_tia and pd2), so both centroids meet in every
# block and each block ends on one finger of each. Four blocks, each in its own tap
# ring, keep every diffusion within the 15 um latch-up reach of a tap.
set units {a b b a b a a b}
mos pair_dummy_left nfet_01v8_lvt 50 1 2 viagb 100
place pair_dummy_left 0.0 0.0
set x [lindex [bounds pair_dummy_left] 2]
for {set b 0} {$b < 4} {incr b} {
    mos pair$b nfet_01v8_lvt 50 1 16 viagb 100
    place pair$b $x 0.0
    set x [lindex [bounds pair$b] 2]
}
mos pair_dummy_right nfet_01v8_lvt 50 1 2 viagb 100
place pair_dummy_right $x 0.0
set pair_end [lindex [bounds pair_dummy_right] 2]

# Gate bars: inn at the top, vmid_tia at the bottom
set first [geometry pair0]
set last [geometry pair3]
set cy [dict get $first cy]
set top [pad_y $first top]
set bottom [pad_y $first bottom]
for {set b 0} {$b < 4} {incr b} {pair_gates [geometry pair$b] $units $top $bottom}
hwire m2 $top [finger $first 0] [finger $last 15]
hwire m2 $bottom [finger $first 0] [finger $last 15]

# Tail, pd1 and pd2 straps
foreach {net offset stripes} [list \
        tail 16 [every 0 16] tail -16 [every 0 16] pd1 6 {1 7 11 13} pd2 -6 {3 5 9 15}] {
    for {set b 0} {$b < 4} {incr b} {strap [geometry pair$b] $stripes [expr {$cy + $offset}] 1.0}
    hwire m2 [expr {$cy + $offset}] [stripe $first 0] [stripe $last 16] 1.0
}
foreach b {1 2} {
    set g [geometry pair$b]
    stack [stripe $g 8] [expr {$cy + 16}] 2 3
    drop tail n [stripe $g 8] [expr {$cy - 16}]
    drop pd1 n [stripe $g 11] [expr {$cy + 6}]
    drop pd2 n [stripe $g 5] [expr {$cy - 6}]
    drop inn n [stripe $g 2] $top
    drop vmid_tia n [stripe $g 14] $bottom
}

# Dummies on vss
tie_dummies {pair_dummy_left pair_dummy_right}

# Nfet row: name model w l nf, source gate drain, drop stripes, gate side
set nrow {
    {XM0_1 nfet_01v8 50 2 8 vss ib tail 0 1 left}
    {XM0_2 nfet_01v8 50 2 8 vss ib tail 0 1 left}
    {XM0_3 nfet_01v8 50 2 8 vss ib tail 0 1 left}
    {XM1C nfet_01v8_lvt 25 1 8 pd1 vcas d1 0 1 left}
    {XM2C nfet_01v8_lvt 25 1 8 pd2 vcas d2 0 1 left}
    {XMCD nfet_01v8_lvt 0.42 2 1 tail vcas vcas 0 1 left}
    {XMB0 nfet_01v8 20 2 1 vss ib ib 0 1 left}
    {XMB1 nfet_01v8 20 2 1 vss ib nb1 0 1 left}
    {XMB1C nfet_01v8_lvt 20 0.5 1 nb1 vcn vbp 0 1 left}
    {XMSC nfet_01v8 20 2 1 vss ib vcp 0 1 left}
    {XMSA nfet_01v8 20 2 1 vss ib vga 0 1 left}
    {XMCN nfet_01v8_lvt 0.5 0.7 1 vss vcn vcn 0 1 left}
    {XM9 nfet_01v8_lvt 25 0.5 1 y1 vcn x 0 1 left}
    {XM7 nfet_01v8_lvt 25 1 2 vss x y1 0 1 left}
    {XM10 nfet_01v8_lvt 25 0.5 1 y2 vcn b 0 1 left}
    {XM8 nfet_01v8_lvt 25 1 2 vss x y2 0 1 left}
    {XMND1 nfet_01v8_lvt 10 0.5 1 vss na1 na1 0 1 left}
    {XMND2 nfet_01v8_lvt 1.6 0.5 2 na1 vgb vgb 2 1 left}
    {XMB nfet_01v8_lvt 1.6 0.5 5 b vgb a 0 3 left}
    {XMN nfet_01v8_lvt 10 0.5 44 vss b out 0 1 left}
}
set nrow_end [nfet_row $nrow $pair_end 0.0]

# Pfet row, as the nfet row; the last field gives a well of its own (bulk on source)
set prow {
    {XM3_1 pfet_01v8 50 2 7 vdd vbp d1 0 1 left 0}
    {XM3_2 pfet_01v8 50 2 7 vdd vbp d1 0 1 left 0}
    {XM5 pfet_01v8_lvt 25 1 8 d1 vcp x 0 1 left 0}
    {XM6 pfet_01v8_lvt 25 1 8 d2 vcp a 0 1 left 0}
    {XM4_1 pfet_01v8 50 2 7 vdd vbp d2 0 1 left 0}
    {XM4_2 pfet_01v8 50 2 7 vdd vbp d2 0 1 left 0}
    {XMP0 pfet_01v8 20 2 1 vdd vbp pr 0 1 left 0}
    {XMPR pfet_01v8_lvt 40 1 1 pr vcp vbp 0 1 left 0}
    {XMCP pfet_01v8_lvt 40 1 1 pc1 vcp vcp 0 1 left 0}
    {XMCP2 pfet_01v8_lvt 4.5 2 1 vdd vcp pc1 0 1 left 0}
    {XMSN pfet_01v8 20 2 1 vdd vbp vcn 0 1 left 0}
    {XMSB pfet_01v8 20 2 1 vdd vbp vgb 0 1 left 0}
    {XMPC pfet_01v8 5 2 1 vdd vbp vcas 0 1 left 0}
    {XMPD1 pfet_01v8_lvt 6 1 1 vdd pa1 pa1 0 1 left 0}
    {XMPD2 pfet_01v8_lvt 40 0.5 2 pa1 vga vga 0 1 right 1}
    {XMA pfet_01v8_lvt 40 0.5 5 a vga b 2 3 right 1}
    {XMP pfet_01v8_lvt 6 1 44 vdd a out 0 1 left 0}
}
set prow_height [pfet_devices $prow]

# Channel tracks, the nfet row's below the pfet row's
set ntracks {vmid_tia inn tail pd1 pd2 d1 d2 vcas ib nb1 vbp vcp vga vcn x y1 y2 b a vgb na1 out}
set ptracks {d1 d2 x a vbp vcp vcas pr pc1 vcn vgb vga pa1 b out}
set left_links {d1 d2 vbp vcp vcn x vcas}
set right_links {vga vgb a b out}

set nrow_top [lindex [bounds pair0] 3]
foreach item $nrow {set nrow_top [expr {max($nrow_top, [lindex [bounds [lindex $item 0]] 3])}]}
set prow_bottom [expr {[channel_tracks $ntracks $ptracks [expr {$nrow_top + 1.2}]] + 0.8}]
set prow_top [expr {$prow_bottom + $prow_height}]
lassign [pfet_row $prow 0.0 $prow_top] prow_end gaps

set ota_x0 0.0
set ota_x1 [expr {max($nrow_end, $prow_end)}]
set link_x(inn) [expr {$ota_x0 - 1.5 - 0.9 * [llength $left_links]}]
foreach net $left_links {set link_x($net) [expr {$ota_x0 - 1.5 - 0.9 * [lsearch $left_links $net]}]}
foreach net $right_links {set link_x($net) [expr {$ota_x1 + 1.5 + 0.9 * [lsearch $right_links $net]}]}

# Supply rails
set vss_y -1.1
set vdd_y [expr {$prow_top + 1.1}]

# Drops to tracks and rails, and links between a net's two tracks
route_drops $vss_y $vdd_y
link_tracks [concat $left_links $right_links]

# Gain ladder

# One row of 72 units in one guard ring: two dummies at each end, and the 68 units
# mirrored about the centre so that every branch has its centroid there; the base's
# fifth unit and branch 5's unit share the two centre places. Letters name the branch,
# B the base.
set half {0 0 0 0 1 1 0 0 0 0 2 2 1 1 0 0 0 0 B 3 3 1 1 0 0 0 0 2 2 1 1 4 B 5}
set order [concat $half [lreplace [lreverse $half] 0 0 B]]

set ladder_x0 0.0
set inn_top_y -5.0
set switch_top [expr {$inn_top_y - 1.3}]
set spine_vss [expr {$ladder_x0 - 2.0}]
set spine_inn $link_x(inn)

device ladder sky130_fd_pr__res_high_po_1p41 l $unit_length nx 72 guard 1 viagl 100 viagr 100
lassign [size ladder] ladder_width ladder_height

# Switches
foreach k {0 1 2 3 4 5} {
    mos MS$k nfet_01v8_lvt 4 0.15 [expr {1 << $k}] [expr {$k == 5 ? "viagb" : "viagt"}] 100
}
set switch_height [lindex [size MS0] 1]
set fb_y [expr {$switch_top - $switch_height - 1.0}]
foreach k {3 2 1 0} {set link_y(top,$k) [expr {$fb_y - 0.8 * (4 - $k)}]}
set ladder_top [expr {$link_y(top,0) - 1.0}]
place ladder $ladder_x0 [expr {$ladder_top - $ladder_height}]
set ladder_bottom [expr {$ladder_top - $ladder_height}]
set link_y(bottom,4) [expr {$ladder_bottom - 1.0}]
set inn_bottom_y [expr {$link_y(bottom,4) - 1.0}]

lassign [bounds ladder] x0 y0 x1 y1
set ladder [res_row ladder 1.41 $unit_length 72]

# Dummies to the vss ring
res_tie_dummies $ladder 2 70
set ladder_cy [dict get $ladder cy]
rect m1 $spine_vss [expr {$ladder_cy - 1.0}] [expr {$x0 + 0.38}] [expr {$ladder_cy + 1.0}]

# Base units, then each branch in series from fb
set fb_reach {}
set inn_bottom_reach {}
foreach k {0 1 2 3 4 5} {set runs($k) {}}
set previous ""
for {set p 1} {$p <= 68} {incr p} {
    set group [lindex $order [expr {$p - 1}]]
    if {$group eq "B"} {
        lappend fb_reach [res_to_track $ladder [expr {$p + 1}] top $fb_y]
        lappend inn_bottom_reach [res_to_track $ladder [expr {$p + 1}] bottom $inn_bottom_y]
        set previous ""
        continue
    }
    if {$group eq $previous} {
        lset runs($group) end [concat [lindex $runs($group) end] [expr {$p + 1}]]
    } else {
        lappend runs($group) [expr {$p + 1}]
    }
    set previous $group
}
foreach k {0 1 2 3 4 5} {
    set side top
    set last ""
    set count 0
    foreach run $runs($k) {
        set entry [lindex $run 0]
        if {$last eq ""} {
            lappend fb_reach [res_to_track $ladder $entry top $fb_y]
        } else {
            set y $link_y($side,$k)
            set x [res_to_track $ladder $last $side $y]
            hwire m2 $y $x [res_to_track $ladder $entry $side $y]
            tag n${k}_$count m2 [expr {$x + 0.6}] $y
        }
        foreach i [lrange $run 0 end-1] {
            set side [expr {$side eq "top" ? "bottom" : "top"}]
            res_bridge $ladder $i [expr {$i + 1}] $side
            incr count
            set between [expr {([res_column $ladder $i] + [res_column $ladder [expr {$i + 1}]]) / 2.0}]
            tag n${k}_$count m1 $between [expr {[res_pad_edge $ladder $side] + ($side eq "top" ? -1.0 : 1.0)}]
        }
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        set last [lindex $run end]
        incr count
    }
    set chain_end($k) [list $last $side]
}

# Switch row, each switch over its branch's last unit
proc switch_gate {g k} {
    set gx [expr {[stripe $g [dict get $g nf]] + 0.8}]
    set top [gate_bar $g top $gx]
    set bottom [gate_bar $g bottom $gx]
    stack $gx $top 1 2
    stack $gx $bottom 1 2
    vwire m2 $gx $top $bottom
    set ::gate_pin($k) [list $gx [dict get $g cy]]
}
set switch_right 0.0
foreach k {0 1 2 3 4} {
    lassign $chain_end($k) i
    set x [res_column $ladder $i]
    lassign [size MS$k] width height
    place MS$k [expr {$x - $width / 2.0}] [expr {$switch_top - $height}]
    set g [geometry MS$k]
    set nf [dict get $g nf]
    set cy [dict get $g cy]
    strap $g [every 0 $nf] [expr {$cy + 1.0}]
    strap $g [every 1 $nf] [expr {$cy - 1.0}]
    set y [expr {[pad_y $g bottom] - 0.6}]
    res_to_track $ladder $i top $y
    vwire m2 $x $y [expr {$cy - 1.0}]
    tag sw$k m2 $x [expr {($y + $cy - 1.0) / 2.0}]
    vwire m2 [stripe $g 0] [expr {$cy + 1.0}] $inn_top_y
    switch_gate $g $k
    set switch_right [expr {max($switch_right, [dict get $g x1])}]
}
rect m1 $spine_vss [expr {$switch_top - 0.38}] $switch_right [expr {$switch_top + 0.3}]

# MS5 below the bottom channel
lassign $chain_end(5) i
set x [res_column $ladder $i]
lassign [size MS5] width height
set ms5_top [expr {$inn_bottom_y - 1.3}]
place MS5 [expr {$x - $width / 2.0}] [expr {$ms5_top - $height}]
set g [geometry MS5]
set cy [dict get $g cy]
strap $g [every 1 32] [expr {$cy + 1.0}]
strap $g [every 0 32] [expr {$cy - 1.0}]
set y [expr {[pad_y $g top] + 0.6}]
res_to_track $ladder $i bottom $y
vwire m2 $x $y [expr {$cy + 1.0}]
tag sw5 m2 $x [expr {($y + $cy + 1.0) / 2.0}]
set sx [stripe $g 0]
stack $sx [expr {$cy - 1.0}] 2 3
vwire m3 $sx [expr {$cy - 1.0}] $inn_bottom_y
stack $sx $inn_bottom_y 2 3
lappend inn_bottom_reach $sx
switch_gate $g 5
set ms5_bottom [expr {$ms5_top - $height}]
rect m1 $spine_vss [expr {$ms5_bottom - 0.3}] [dict get $g x1] [expr {$ms5_bottom + 0.38}]

# Cf, 5 x 4

# The array comes with its columns joined. Its units sit 1.2 um apart, so the pitch
# follows from its size.
set cf_unit 28.2
set cf_columns 5
device cf sky130_fd_pr__cap_mim_m3_1 w $cf_unit l $cf_unit nx $cf_columns ny 4 tconnect 1 bconnect 1
lassign [size cf] cf_width cf_height
set cf_x0 [expr {max($switch_right, $ladder_x0 + $ladder_width) + 8.0}]
place cf $cf_x0 [expr {$vss_y - 2.9 - $cf_height}]
lassign [bounds cf] x0 y0 x1 y1
set pitch [expr {($cf_width + 1.2) / $cf_columns}]
set tops {}
set bottoms {}
for {set k 0} {$k < $cf_columns} {incr k} {
    lappend tops [expr {$x0 + 0.2 + $cf_unit / 2.0 + $k * $pitch}]
    lappend bottoms [expr {$x0 + $pitch - 1.46 + $k * $pitch}]
    vwire m4 [lindex $tops end] [expr {$y1 - 0.3}] [expr {$y1 + 1.8}] 0.52
    rect m3 [expr {[lindex $bottoms end] - 0.25}] [expr {$y1 - 0.9}] [expr {[lindex $bottoms end] + 0.25}] [expr {$y1 + 0.8}]
}
set cf_fb_x [expr {$x0 - 2.0}]
set cf_inn_x [expr {$x0 - 4.0}]
hwire m3 [expr {$y1 + 0.8}] $cf_fb_x [lindex $bottoms end] 0.5
hwire m4 [expr {$y1 + 1.8}] $cf_inn_x [lindex $tops end] 0.6
vwire m3 $cf_fb_x [expr {$y1 + 0.8}] $fb_y
stack $cf_fb_x $fb_y 2 3
lappend fb_reach $cf_fb_x
vwire m4 $cf_inn_x [expr {$y1 + 1.8}] $inn_top_y
stack $cf_inn_x $inn_top_y 2 4

# C_in, 7 x 6 stacked units from inn to vss

# Each m3_2 unit sits on an m3_1 unit (mim_stack), so inn is the metal 4 between vss
# plates on metal 3 and metal 5.
set cin_columns 7
set cin_rows 6
set cin_x0 [expr {[lindex [bounds cf] 2] + 6.0}]
lassign [mim_stack cin 28 $cin_columns $cin_rows $cin_x0 [expr {$vss_y - 2.9}] top] ax0 ay0 ax1 ay1
set cin_pitch_x [lindex [mim_pitch 28] 0]

# inn: each column's plate up to the bus over Cf
set cin_tabs {}
for {set i 0} {$i < $cin_columns} {incr i} {
    lappend cin_tabs [expr {$ax0 + $i * $cin_pitch_x + 15.745}]
    vwire m4 [lindex $cin_tabs end] [expr {$ay1 - 1.5}] [expr {$ay1 + 1.8}] 2.0
}
hwire m4 [expr {$ay1 + 1.8}] [lindex $tops end] [lindex $cin_tabs end] 0.6

# vss: the metal 3 plane under the array, up to the rail, and the metal 5 top plates
# down to it along the bottom edge, clear of the inn strips
set cin_plane_x1 [expr {$ax1 + 1.5}]
rect m3 [expr {$ax0 - 2.5}] [expr {$ay0 - 5.0}] $cin_plane_x1 -1.2
mim_top_bus [list $ax0 $ay0] $cin_columns 28

# Ladder buses, vss and inn spines
set fb_reach [lsort -real $fb_reach]
hwire m2 $fb_y [expr {[lindex $fb_reach 0] - 1.0}] [lindex $fb_reach end]
hwire m2 $inn_top_y $spine_inn $cf_inn_x 0.6
set inn_bottom_reach [lsort -real $inn_bottom_reach]
hwire m2 $inn_bottom_y $spine_inn [lindex $inn_bottom_reach end] 0.6
stack $spine_inn $inn_bottom_y 2 4
vwire m1 $spine_vss [expr {$ms5_bottom - 0.3}] 0.0 1.5
lappend reach(n,inn) $spine_inn
vwire m4 $spine_inn $inn_bottom_y $track(n,inn) 1.0
stack $spine_inn $track(n,inn) 2 4
stack $spine_inn $inn_top_y 2 4

# Nulling resistor and Miller capacitors: CC2 from b through RZ2, CC1 straight from pd2
device rz sky130_fd_pr__res_high_po_1p41 l 1 guard 1 viagl 100
set rz_x0 [expr {$link_x([lindex $right_links end]) + 1.5}]
place rz $rz_x0 0.0
lassign [bounds rz] x0 y0 x1 y1
set rz_x1 $x1
set cy [expr {($y0 + $y1) / 2.0}]
set rz_pad [expr {(1.0 - 0.16) / 2.0 + 2.13}]
set x [expr {($x0 + $x1) / 2.0}]
vwire m1 $x [expr {$cy + $rz_pad - 0.3}] $track(n,b) 0.6
stack $x $track(n,b) 1 2
lappend reach(n,b) $x
set rz_bottom [list $x [expr {$cy - $rz_pad + 1.05}]]
set pd2_x [expr {$x0 - 1.0}]

device cc2 sky130_fd_pr__cap_mim_m3_1 w 43.6 l 43.6 wmax 50 lmax 50
device cc1 sky130_fd_pr__cap_mim_m3_1 w 43.6 l 43.6 wmax 50 lmax 50
set out_x [expr {$rz_x1 + 1.5}]
set cc_x0 [expr {$rz_x1 + 3.0}]
place cc2 $cc_x0 0.0
place cc1 $cc_x0 [expr {[lindex [bounds cc2] 3] + 3.0}]
foreach cap {cc1 cc2} {
    lassign [bounds $cap] x0 y0 x1 y1
    set middle($cap) [expr {($y0 + $y1) / 2.0}]
    rect m3 $out_x [expr {$middle($cap) - 2.0}] [expr {$x0 + 0.1}] [expr {$middle($cap) + 2.0}]
}
vwire m3 $out_x $middle(cc2) $middle(cc1)
stack $out_x $track(n,out) 2 3
lappend reach(n,out) $out_x

# Top plates: CC2 to the resistor, CC1 to the pd2 track
lassign $rz_bottom x y
stack $x $y 1 4
hwire m4 $y $x [expr {$cc_x0 + 3.0}] 0.6
tag c2 m4 [expr {$x + 1.0}] $y
stack $pd2_x $track(n,pd2) 2 4
lappend reach(n,pd2) $pd2_x
vwire m4 $pd2_x $track(n,pd2) $middle(cc1) 0.6
hwire m4 $middle(cc1) $pd2_x [expr {$cc_x0 + 3.0}] 0.6

# Tracks and rails
lay_tracks {ib vmid_tia inn out}

# vss under the nfet row, vdd over the pfet row
rail [expr {$spine_vss - 0.75}] [expr {$rz_x0 + 1.0}] -1.0 0.38 -2.2 0.0 -0.6
rect m3 [expr {$rz_x0 + 1.0}] -2.2 $cin_plane_x1 -1.2
rail [expr {$ota_x0 - 0.5}] [expr {$ota_x1 + 0.5}] [expr {$prow_top - 0.38}] [expr {$prow_top + 1.0}] $prow_top [expr {$prow_top + 2.2}] [expr {$prow_top + 0.6}] $gaps

# Ports at the cell's edges, in the schematic's order

# Supplies, signals and fb end at the left edge, each on its own rail or track, so the
# core reaches them with straight wires; the gain pins drop on metal 4 to the bottom
# edge, past the ladder, where no other metal 4 runs.
set edge_x -11.0
rect m3 $edge_x $prow_top [expr {$ota_x0 - 0.5}] [expr {$prow_top + 2.2}]
rect m3 $edge_x -2.2 [expr {$spine_vss - 0.75}] 0.0
port_tag vdd m3 [expr {$edge_x + 0.5}] $vdd_y 1
port_tag vss m3 [expr {$edge_x + 0.5}] $vss_y 2
set index 3
foreach net {ib vmid_tia inn out} {
    hwire m2 $track(n,$net) $edge_x [expr {$start(n,$net) + 0.7}]
    port_tag $net m2 [expr {$edge_x + 0.5}] $track(n,$net) $index
    incr index
}
hwire m2 $fb_y $edge_x [lindex $fb_reach 0]
port_tag fb m2 [expr {$edge_x + 0.5}] $fb_y 7
set bottom_y [lindex [bounds cin_upper] 1]
set bottom_y [expr {min($bottom_y, $ay0 - 5.0)}]
foreach k {5 4 3 2 1 0} {
    lassign $gate_pin($k) x y
    stack $x $y 2 4
    vwire m4 $x $y [expr {$bottom_y + 0.25}] 0.5
    port_tag g$k m4 $x [expr {$bottom_y + 0.5}] [expr {13 - $k}]
}

finish tia
quit -noprompt
