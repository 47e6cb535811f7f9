# Phase stage: amp, Cin, the Rin and Rfb array, C0 with the trim bank and its switches
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] amp.tcl]

begin phase
draw_amp
load phase
box values 0 0 0 0
getcell amp
identify xamp
select clear

# Cin, 9 x 14 stacked units from in to cin

# As in the TIA's C_in, each m3_2 unit sits on a turned m3_1 unit, but here the shared
# metal 4 is cin and the plates on metal 3 and metal 5 are in, which the TIA's output
# drives, so their capacitance to substrate never loads cin.
set cin_columns 9
set cin_rows 14
set vss_y0 0.0
set vss_y1 5.0
lassign [mim_stack cin 28 $cin_columns $cin_rows 2.5 [expr {$vss_y1 + 7.0}]] ax0 ay0 ax1 ay1
lassign [mim_pitch 28] cin_pitch_x cin_pitch_y

# in: the metal 3 plane under the array, and the metal 5 plates down to it along the
# bottom edge
set cin_plane_x1 [expr {$ax1 + 1.5}]
rect m3 0.0 [expr {$ay0 - 5.0}] $cin_plane_x1 [expr {$ay1 + 0.5}]
mim_top_bus [list $ax0 $ay0] $cin_columns 28

# cin: each column's plate up to a bus over the array
set cin_bus_y [expr {$ay1 + 1.8}]
set cin_tabs {}
for {set i 0} {$i < $cin_columns} {incr i} {
    lappend cin_tabs [expr {$ax0 + $i * $cin_pitch_x + 15.745}]
    vwire m4 [lindex $cin_tabs end] [expr {$ay1 - 1.5}] $cin_bus_y 2.0
}
hwire m4 $cin_bus_y [lindex $cin_tabs 0] [lindex $cin_tabs end] 1.0

# Right of Cin: the switch row at the bottom, C0 and the bank above it, then the
# resistor array and the amp
set x0 [expr {$cin_plane_x1 + 14.0}]

# Switch wiring: gate bar on top, straps, drops. The pfets' short gates leave their
# lower gate contacts too small for metal 1's area rule, so they get a bar as well. A
# narrow device's two straps share one height, so its drain drop is lifted clear of the
# source's.
proc wire_switch {name source gate drain sx dx} {
    set g [geometry $name]
    set w [dict get $g w]
    set nf [dict get $g nf]
    set gx [expr {[stripe $g 0] - 0.8}]
    set gy [gate_bar $g top $gx]
    if {[string match MP* $name]} {gate_bar $g bottom [finger $g 0]}
    stack $gx $gy 1 2
    drop $gate n $gx $gy
    set cy [dict get $g cy]
    set offset [expr {$w < 1.2 ? 0.0 : $w / 4.0}]
    set ys [expr {$cy - $offset}]
    set yd [expr {$cy + $offset}]
    strap $g [every 0 $nf] $ys
    strap $g [every 1 $nf] $yd
    drop $source n [stripe $g $sx] $ys
    if {$offset == 0.0} {
        vwire m2 [stripe $g $dx] $yd [expr {$yd + 0.9}] 0.3
        set yd [expr {$yd + 0.9}]
    }
    drop $drain n [stripe $g $dx] $yd
}

# Bank switches in one row over the vss rail: each bit's nfet pull-down beside its pfet,
# the pfets' wells on vmid. Name model w l nf, source gate drain, drop stripes.
set switch_row {
    {MN0 nfet_01v8 1 0.5 1 vss p0 sw0 0 1}
    {MP0 pfet_01v8_lvt 2 0.35 8 vg p0 sw0 0 3}
    {MN1 nfet_01v8 2 0.5 1 vss p1 sw1 0 1}
    {MP1 pfet_01v8_lvt 2 0.35 16 vg p1 sw1 0 3}
    {MN2 nfet_01v8 4 0.5 1 vss p2 sw2 0 1}
    {MP2 pfet_01v8_lvt 2 0.35 32 vg p2 sw2 0 3}
    {MN3 nfet_01v8 4 0.5 2 vss p3 sw3 0 1}
    {MP3 pfet_01v8_lvt 2 0.35 64 vg p3 sw3 0 3}
}
set row_y [expr {$vss_y1 + 1.2}]
set x [expr {$x0 + 5.5}]
set row_top $row_y
set wells {}
foreach item $switch_row {
    lassign $item name model w l nf source gate drain sx dx
    if {[string match p* $model]} {
        set x [expr {$x + 1.5}]
        mos $name $model $w $l $nf viagr 100 viagt 0 viagb 0
    } else {
        mos $name $model $w $l $nf viagb 100 viagt 0
    }
    place $name $x $row_y
    wire_switch $name $source $gate $drain $sx $dx
    lassign [bounds $name] bx0 by0 bx1 by1
    if {[string match p* $model]} {
        lappend wells [list $bx0 $bx1 $by1]
        set x [expr {$bx1 + 1.5}]
    } else {
        set x $bx1
    }
    set row_top [expr {max($row_top, $by1)}]
}
set row_end $x

# Channel over the row, one metal 2 track a net
set y [expr {$row_top + 1.2}]
foreach net {vmid p0 p1 p2 p3 sw0 sw1 sw2 sw3 vg} {
    set channel($net) $y
    set y [expr {$y + 0.8}]
}
set channel_top $y

# Wells to the vmid track, from each ring's right side
foreach well $wells {
    lassign $well wx0 wx1 wy1
    set x $wx1
    vwire m1 $x [expr {$wy1 - 1.0}] $channel(vmid) 0.3
    stack $x $channel(vmid) 1 2
    lappend channel_reach(vmid) $x
}

# Drops to the channel and the rail
foreach item $drops {
    lassign $item net row x y
    if {$net eq "vss"} {
        vwire m3 $x $y $vss_y1
    } else {
        vwire m3 $x $y $channel($net)
        stack $x $channel($net) 2 3
        lappend channel_reach($net) $x
    }
}
set drops {}

# C0 and the bank, 5 x 5 in a ring of dummies

# Every group's centroid is the array's centre: 0..3 are the bank's bits (1, 2, 4 and 8
# units), c is C0 and d a dummy, rows from the bottom. Every top plate is on fb; a
# dummy's bottom plate is tied to its top.
set bank_unit 5.28
set c0_unit 4.78
set cap_pitch_x 8.4
set cap_pitch_y 7.0
set pattern {
    {3 c 2 c 3}
    {c 3 1 3 c}
    {d 2 0 2 d}
    {c 3 1 3 c}
    {3 c 2 c 3}
}
set plate_track {c -1.6 0 -0.8 1 0.0 2 0.8 3 1.6}
set cap_x0 [expr {$x0 + 6.0}]
set cap_y0 [expr {$channel_top + 2.0}]
proc unit_kind {row column} {
    if {$row == 0 || $row == 6 || $column == 0 || $column == 6} {return d}
    lindex $::pattern [expr {$row - 1}] [expr {$column - 1}]
}
proc capm_centre {row column} {
    list [expr {$::cap_x0 + $column * $::cap_pitch_x + 0.2 + $::bank_unit / 2.0}] \
        [expr {$::cap_y0 + $row * $::cap_pitch_y + 0.2 + $::bank_unit / 2.0}]
}

for {set row 0} {$row < 7} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        set kind [unit_kind $row $column]
        set side [expr {$kind eq "c" ? $c0_unit : $bank_unit}]
        set name cap_${row}_$column
        device $name sky130_fd_pr__cap_mim_m3_1 w $side l $side
        lassign [capm_centre $row $column] cx cy
        set ux [expr {$cx - 0.2 - $side / 2.0}]
        set uy [expr {$cy - 0.2 - $side / 2.0}]
        place $name $ux $uy
        if {$kind eq "d"} {
            rect m4 $cx [expr {$cy - 0.5}] [expr {$ux + $side + 1.76}] [expr {$cy + 0.5}]
        } else {
            set net [expr {$kind eq "c" ? "vg" : "sw$kind"}]
            set y [expr {$cy + [dict get $plate_track $kind]}]
            set x [expr {$ux + $side + 0.75}]
            stack $x $y 2 3
            lappend plate_reach($net,$row) $x
        }
    }
}
set cap_y1 [expr {$cap_y0 + 6 * $cap_pitch_y + $bank_unit + 0.4}]

# fb: a metal 4 line down each column, joined over the array
set fb_bus_y [expr {$cap_y1 + 1.5}]
for {set column 0} {$column < 7} {incr column} {
    lassign [capm_centre 0 $column] cx cy
    vwire m4 $cx $cy $fb_bus_y 2.0
}
hwire m4 $fb_bus_y [lindex [capm_centre 0 0] 0] [lindex [capm_centre 0 6] 0] 2.0

# Bottom plates: a metal 2 track under each row for each net, gathered on metal 3 left of the array
set gather_x [dict create]
set k 0
foreach net {vg sw0 sw1 sw2 sw3} {
    dict set gather_x $net [expr {$cap_x0 - 1.6 - 0.9 * $k}]
    incr k
}
foreach key [lsort [array names plate_reach]] {
    lassign [split $key ,] net row
    set kind [expr {$net eq "vg" ? "c" : [string index $net end]}]
    set y [expr {[lindex [capm_centre $row 0] 1] + [dict get $plate_track $kind]}]
    set x [dict get $gather_x $net]
    hwire m2 $y $x [lindex [lsort -real $plate_reach($key)] end] 0.3
    stack $x $y 2 3
    lappend gather_rows($net) $y
}

# Rin and Rfb, interdigitated in one row

# 24 units: two dummies at each end, then ABBA by units (A: Rin from cin to vg, B: Rfb
# from vg to fb), so both centroids sit at the row's centre. Each chain alternates
# ends: neighbours of one chain are bridged on metal 1, and a chain jumps over the
# other's pair on a metal 2 track, A's along the bottom and B's along the top.
set unit_length 85.63
set order {a b b a a b b a a b b a a b b a a b b a}
device resistors sky130_fd_pr__res_high_po_1p41 l $unit_length nx 24 guard 1 viagl 100 viagr 100
set res_x0 [expr {$x0 + 6.0}]
place resistors $res_x0 [expr {$fb_bus_y + 9.0}]
lassign [bounds resistors] rx0 ry0 rx1 ry1
set resistor_row [res_row resistors 1.41 $unit_length 24]
set res_cy [dict get $resistor_row cy]
set track(jump_a) [expr {[res_pad_edge $resistor_row bottom] - 1.2}]
set track(jump_b) [expr {[res_pad_edge $resistor_row top] + 1.2}]
set track(vg) [expr {[res_pad_edge $resistor_row top] + 2.2}]
set track(fb) [expr {[res_pad_edge $resistor_row top] + 3.2}]
set track(cin) [expr {[res_pad_edge $resistor_row top] + 4.2}]

# Dummies, tied to the guard ring
res_tie_dummies $resistor_row 2 22 -0.1

# Chains: letter, the side its neighbours are bridged on, the side it jumps on
foreach {letter bridged jumps} {a top bottom b bottom top} {
    set last ""
    foreach position [lsearch -all $order $letter] {
        set i [expr {$position + 2}]
        if {$last ne "" && $i == $last + 1} {
            res_bridge $resistor_row $last $i $bridged
        } elseif {$last ne ""} {
            set y $track(jump_$letter)
            hwire m2 $y [res_to_track $resistor_row $last $jumps $y] [res_to_track $resistor_row $i $jumps $y] 0.4
        }
        set last $i
    }
}

# Ends: cin at A's first unit, vg at A's last and B's first, fb at B's last
set a_first [expr {[lindex [lsearch -all $order a] 0] + 2}]
set a_last [expr {[lindex [lsearch -all $order a] end] + 2}]
set b_first [expr {[lindex [lsearch -all $order b] 0] + 2}]
set b_last [expr {[lindex [lsearch -all $order b] end] + 2}]
set vg_left [dict get $gather_x vg]
set vg_right [res_to_track $resistor_row $a_last top $track(vg)]
res_to_track $resistor_row $b_first top $track(vg)
hwire m2 $track(vg) $vg_left $vg_right
tag vg m2 [expr {$vg_left + 1.0}] $track(vg)
set cin_x [res_to_track $resistor_row $a_first top $track(cin)]
set fb_line [expr {$rx1 + 1.5}]
hwire m2 $track(fb) [res_to_track $resistor_row $b_last top $track(fb)] $fb_line
tag cin m2 [expr {$cin_x - 1.0}] $track(cin)

# cin: the bus over Cin, down the gap beside the array
set cin_spine [expr {$x0 - 4.0}]
hwire m4 $cin_bus_y [lindex $cin_tabs 0] $cin_spine 1.0
vwire m4 $cin_spine $cin_bus_y $track(cin) 1.0
stack $cin_spine $track(cin) 2 4
hwire m2 $track(cin) $cin_spine $cin_x

# Gathered bottom plates down to the channel; vg also up to the resistors
foreach net {vg sw0 sw1 sw2 sw3} {
    set x [dict get $gather_x $net]
    set top [expr {$net eq "vg" ? $track(vg) : [lindex [lsort -real $gather_rows($net)] end]}]
    vwire m3 $x $channel($net) $top
    stack $x $channel($net) 2 3
    lappend channel_reach($net) $x
}
stack [dict get $gather_x vg] $track(vg) 2 3

# Amp over the resistors, its inputs on the left facing the vg and vmid lines
lassign $amp_size amp_width amp_height
set amp_x [expr {$x0 + 8.5}]
set amp_y [expr {$track(cin) + 7.0}]
place xamp $amp_x $amp_y
foreach port [array names amp_pin] {
    lassign $amp_pin($port) x y layer
    set pin($port) [list [expr {$amp_x + $x}] [expr {$amp_y + $y}] $layer]
}

# Right side: the fb line beside the resistors, the port fan-out right of the switch
# row, and the vss spine on metal 4 past the amp
set fan_x0 [expr {max($row_end, $fb_line) + 3.0}]
set fan_nets {vmid p0 p1 p2 p3}
set fan_count [llength $fan_nets]
set vss_spine [expr {max($fan_x0 + 1.2 * $fan_count, $amp_x + $amp_width) + 3.0}]
set right_x [expr {$vss_spine + 5.0}]

# fb: the resistors' end down to the plates' bus, and out to its port
vwire m3 $fb_line $track(fb) $fb_bus_y
stack $fb_line $track(fb) 2 3
hwire m4 $fb_bus_y [lindex [capm_centre 0 6] 0] $fb_line 2.0
stack $fb_line $fb_bus_y 3 4
set fb_port_y [expr {$fb_bus_y + 4.0}]
hwire m3 $fb_port_y $fb_line [expr {$right_x - 1.0}] 0.6

# Channel tracks; vmid and the trim pins fan out to their ports
set k 0
foreach net $fan_nets {
    set x [expr {$fan_x0 + 1.2 * ($fan_count - 1 - $k)}]
    set pad_y($net) [expr {$channel(vmid) + 3.0 * $k}]
    lappend channel_reach($net) $x
    stack $x $channel($net) 2 3
    vwire m3 $x $channel($net) $pad_y($net)
    hwire m3 $pad_y($net) $x [expr {$right_x - 1.0}]
    incr k
}
foreach net [array names channel_reach] {
    set xs [lsort -real $channel_reach($net)]
    hwire m2 $channel($net) [lindex $xs 0] [lindex $xs end]
    if {[string match sw* $net]} {tag $net m2 [expr {[lindex $xs 0] + 0.6}] $channel($net)}
}

# Rails: vss along the bottom, with metal 1 over the nfet rings; vdd along the top
set top_y [expr {$cin_bus_y + 2.0}]
rect m3 0.0 $vss_y0 $right_x $vss_y1
set gaps {}
foreach well $wells {
    lassign $well wx0 wx1
    lappend gaps [list [expr {$wx0 - 0.3}] [expr {$wx1 + 0.3}]]
}
rail [expr {$x0 + 4.5}] [expr {$row_end + 0.5}] [expr {$vss_y1 - 0.8}] [expr {$row_y + 0.38}] $vss_y0 $vss_y1 [expr {$vss_y1 - 0.4}] $gaps
rect m3 0.0 $top_y $right_x [expr {$top_y + 5.0}]
vwire m4 $vss_spine [expr {$vss_y0 + 1.5}] [expr {$top_y - 6.0}] 3.0
foreach y [list [expr {$vss_y0 + 1.5}] [expr {$vss_y1 - 1.5}]] {
    square via3 [expr {$vss_spine - 0.6}] $y 0.32
    square via3 [expr {$vss_spine + 0.6}] $y 0.32
}

# Amp: vg to inn and vmid to inp from the left, ib up the left and over the amp to its
# port, out down and across to its port, vss under the amp to the spine, vdd up to the rail
lassign $pin(inn) x y
vwire m3 [dict get $gather_x vg] $track(vg) $y
stack [dict get $gather_x vg] $y 2 3
hwire m2 $y [dict get $gather_x vg] $x
set vmid_line [expr {$x0 - 1.5}]
lassign $pin(inp) x y
vwire m4 $vmid_line $channel(vmid) $y 0.6
stack $vmid_line $channel(vmid) 2 4
stack $vmid_line $y 2 4
hwire m2 $y $vmid_line $x
hwire m2 $channel(vmid) $vmid_line [lindex [lsort -real $channel_reach(vmid)] 0]
lassign $pin(ib) x y
set ib_line [expr {$amp_x - 2.0}]
set ib_y [expr {$amp_y + $amp_height + 3.0}]
hwire m2 $y $ib_line $x
stack $ib_line $y 2 3
vwire m3 $ib_line $y $ib_y
stack $ib_line $ib_y 2 3
hwire m2 $ib_y $ib_line [expr {$right_x - 1.0}] 0.6
lassign $pin(out) x y
set out_y [expr {$amp_y - 2.0}]
vwire m3 $x $y $out_y 0.6
hwire m3 $out_y $x [expr {$right_x - 1.0}] 0.6
lassign $pin(vss) x y
set amp_vss_y [expr {$amp_y - 4.5}]
vwire m3 $x $y $amp_vss_y 1.0
stack $x $amp_vss_y 3 4
hwire m4 $amp_vss_y $x $vss_spine 1.2
lassign $pin(vdd) x y
vwire m3 $x $y $top_y 1.0

# Resistor guard ring to the spine
hwire m1 $res_cy [expr {$rx1 - 0.1}] $vss_spine 1.0
stack $vss_spine $res_cy 1 4

# Ports, in the schematic's order; those at the right edge on 2 um pads
proc edge_pad {net layer y index} {
    rect $layer [expr {$::right_x - 2.0}] [expr {$y - 1.0}] $::right_x [expr {$y + 1.0}]
    port_tag $net $layer [expr {$::right_x - 1.0}] $y $index
}
port_tag vdd m3 1.0 [expr {$top_y + 2.5}] 1
port_tag vss m3 1.0 [expr {($vss_y0 + $vss_y1) / 2.0}] 2
edge_pad ib m2 $ib_y 3
edge_pad vmid m3 $pad_y(vmid) 4
port_tag in m3 1.0 [expr {($ay0 + $ay1) / 2.0}] 5
edge_pad out m3 $out_y 6
edge_pad fb m3 $fb_port_y 7
set index 8
foreach net {p3 p2 p1 p0} {
    edge_pad $net m3 $pad_y($net) $index
    incr index
}

finish phase
quit -noprompt
