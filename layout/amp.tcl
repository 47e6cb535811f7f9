# Amplifier cell amp (xschem/amp.sch), drawn for the phase stage and the driver

# draw_amp draws and saves the cell amp in the current folder, its ports labelled on
# pads of metal 2 or 3 that a straight wire reaches from outside: ib, inp and inn from
# the left, out and vss from below, vdd from above. ::amp_pin(NET) is {x y layer} of
# each pad's centre and ::amp_size {width height}, both with the cell's lower left at
# (0, 0). The caller then places it with getcell.

proc draw_amp {} {
    global amp_pin amp_size
    array unset amp_pin
    set saved_drops $::drops
    set ::drops {}
    load amp
    snap internal
    set x0 2.0
    set y0 2.2

    # Bias resistors RS1 and RS2 at the left, one array with a dummy at each end
    device rs sky130_fd_pr__res_high_po_1p41 l 48 nx 4 guard 1 viagl 100 viagr 100
    place rs $x0 $y0
    lassign [bounds rs] rx0 ry0 rx1 ry1
    set rcx [expr {($rx0 + $rx1) / 2.0}]
    set rcy [expr {($ry0 + $ry1) / 2.0}]
    set body [expr {(48.0 - 0.16) / 2.0}]
    set rs_top [expr {$rcy + $body + 1.05}]
    foreach i {0 1 2 3} {set column($i) [expr {$rcx + ($i - 1.5) * 1.89}]}

    # Dummies and the units' vss ends to the ring
    foreach side {top bottom} {
        set inner [expr {$side eq "top" ? $rcy + $body + 0.03 : $rcy - $body - 0.03}]
        set outer [expr {$side eq "top" ? $rcy + $body + 2.13 : $rcy - $body - 2.13}]
        foreach i {0 3} {
            set edge [expr {$i == 0 ? $rx0 + 0.15 : $rx1 - 0.15}]
            rect m1 $edge $inner $column($i) $outer
        }
    }
    set outer [expr {$rcy - $body - 2.13}]
    rect m1 [expr {$rx0 + 0.15}] [expr {$rcy - $body - 0.03}] [expr {$rx1 - 0.15}] $outer

    # Rows start right of the resistors, past room for the left links
    set left_links {pb vcas vbn d1}
    set ota_x0 [expr {$rx1 + 3.0 + 0.9 * [llength $left_links]}]

    # Input pair: fingers 2u and 2u+1 form unit u, ABBABAAB by units (A: M1 on inn and
    # c1, B: M2 on inp and c2), with a dummy at each end
    set units {a b b a b a a b}
    mos dummy_left nfet_01v8_lvt 7.5 1 2 viagb 100
    mos pair nfet_01v8_lvt 7.5 1 16 viagb 100
    mos dummy_right nfet_01v8_lvt 7.5 1 2 viagb 100

    # Nfet row, the pair in its middle (items as draw.tcl's rows)
    set nrow_left {
        {XMB0 nfet_01v8 8 2 1 vss ib ib 0 1 left}
        {XMNR nfet_01v8 8 2 1 vss ib nr 0 1 left}
        {XMNRC nfet_01v8_lvt 10 0.5 8 nr ib pb 0 1 left}
        {XMT nfet_01v8 11 2 8 vss ib tail 0 1 left}
        {XMCD nfet_01v8_lvt 0.42 2 1 tail vcas vcas 0 1 left}
    }
    set nrow_right {
        {XM1C nfet_01v8_lvt 10 0.5 6 c1 vcas d1 0 1 left}
        {XM2C nfet_01v8_lvt 10 0.5 6 c2 vcas gp 0 1 left}
        {XMNP nfet_01v8 8 2 1 vss ib vbp 0 1 left}
        {XMBOT nfet_01v8 4 2 1 vss ib gn 0 1 left}
        {XMDN1 nfet_01v8_lvt 7 1 1 vss sn1 sn1 0 1 left}
        {XMDN2 nfet_01v8_lvt 10 0.35 1 sn1 vbn vbn 0 1 left 0.9}
        {XMFN nfet_01v8_lvt 5 0.35 1 gn vbn gp 0 1 left 0.9}
        {XMN nfet_01v8_lvt 10 1 8 vss gn out 0 1 left}
    }
    set x [nfet_row $nrow_left $ota_x0 $y0]
    foreach name {dummy_left pair dummy_right} {
        place $name $x $y0
        set x [lindex [bounds $name] 2]
    }
    set nrow_end [nfet_row $nrow_right $x $y0]

    # Pair gates: inn at the top, inp at the bottom
    set g [geometry pair]
    set cy [dict get $g cy]
    set top [pad_y $g top]
    set bottom [pad_y $g bottom]
    pair_gates $g $units $top $bottom
    hwire m2 $top [finger $g 0] [finger $g 15]
    hwire m2 $bottom [finger $g 0] [finger $g 15]

    # Pair tail, c1 and c2 straps
    strap $g [every 0 16] [expr {$cy + 2.4}] 0.6
    strap $g [every 0 16] [expr {$cy - 2.4}] 0.6
    strap $g {1 7 11 13} [expr {$cy + 0.8}] 0.6
    strap $g {3 5 9 15} [expr {$cy - 0.8}] 0.6
    vwire m2 [stripe $g 16] [expr {$cy - 2.4}] [expr {$cy + 2.4}] 0.4
    drop inp n [stripe $g 2] $bottom
    drop c2 n [stripe $g 5] [expr {$cy - 0.8}]
    drop tail n [stripe $g 8] [expr {$cy + 2.4}]
    drop c1 n [stripe $g 11] [expr {$cy + 0.8}]
    drop inn n [stripe $g 14] $top

    # Dummies on vss
    tie_dummies {dummy_left dummy_right}

    # Pfet row
    set prow {
        {XMPR pfet_01v8_lvt 8 2 2 vdd pb pb 0 1 left 0}
        {XMPC pfet_01v8_lvt 8 2 1 vdd pb vcas 0 1 left 0}
        {XMPN pfet_01v8_lvt 8 2 2 vdd pb vbn 0 1 left 0}
        {XMTOP pfet_01v8_lvt 8 2 1 vdd pb gp 0 1 left 0}
        {XM3 pfet_01v8_lvt 9 2 16 vdd d1 d1 0 1 left 0}
        {XM4 pfet_01v8_lvt 9 2 16 vdd d1 gp 0 1 left 0}
        {XMDP1 pfet_01v8_lvt 9 1 2 vdd sp1 sp1 0 1 left 0}
        {XMDP2 pfet_01v8_lvt 10 0.35 4 sp1 vbp vbp 0 3 right 1}
        {XMFP pfet_01v8_lvt 10 0.35 2 gp vbp gn 0 1 right 1 1.0}
        {XMP pfet_01v8_lvt 10 1 20 vdd gp out 0 1 left 0}
    }
    set prow_height [pfet_devices $prow]

    # Channel; the ports' tracks are 2.4 um apart, room for their pads at the left end
    set ntracks {inp - - inn - - ib tail c1 c2 d1 gp vcas nr pb vbp gn vbn sn1 out}
    set ptracks {pb vcas vbn gp d1 sp1 vbp gn out}
    set right_links {gp vbp gn out}
    set nrow_top $y0
    foreach name [concat pair [lmap item [concat $nrow_left $nrow_right] {lindex $item 0}]] {
        set nrow_top [expr {max($nrow_top, [lindex [bounds $name] 3])}]
    }
    set prow_bottom [expr {[channel_tracks $ntracks $ptracks [expr {$nrow_top + 1.2}]] + 0.8}]
    set prow_top [expr {$prow_bottom + $prow_height}]
    lassign [pfet_row $prow $ota_x0 $prow_top] prow_end gaps
    set ota_x1 [expr {max($nrow_end, $prow_end)}]
    foreach name $left_links {set link_x($name) [expr {$ota_x0 - 1.5 - 0.9 * [lsearch $left_links $name]}]}
    foreach name $right_links {set link_x($name) [expr {$ota_x1 + 1.5 + 0.9 * [lsearch $right_links $name]}]}

    # Drops to tracks and rails, and links between a net's two tracks
    route_drops [expr {$y0 - 1.1}] [expr {$prow_top + 1.1}]
    link_tracks [concat $left_links $right_links]

    # RS1 on c1 and RS2 on c2, up the resistors to their top ends
    foreach {name i} {c1 1 c2 2} {
        set x $column($i)
        stack $x $rs_top 1 3
        vwire m3 $x $track(n,$name) $rs_top
        stack $x $track(n,$name) 2 3
        lappend reach(n,$name) $x
    }

    # CC, four units right of the links, columns joined over the top
    set cc_x0 [expr {$link_x(out) + 3.0}]
    device cc sky130_fd_pr__cap_mim_m3_1 w 22.42 l 22.42 nx 2 ny 2
    place cc $cc_x0 $y0
    lassign [bounds cc] cx0 cy0 cx1 cy1
    set pitch [expr {([lindex [size cc] 0] + 1.2) / 2.0}]
    set tops {}
    set bottoms {}
    foreach k {0 1} {
        lappend tops [expr {$cx0 + 0.2 + 22.42 / 2.0 + $k * $pitch}]
        lappend bottoms [expr {$cx0 + $pitch - 1.46 + $k * $pitch}]
        vwire m4 [lindex $tops end] [expr {$cy1 - 0.3}] [expr {$cy1 + 1.8}] 0.52
        rect m3 [expr {[lindex $bottoms end] - 0.25}] [expr {$cy1 - 0.9}] [expr {[lindex $bottoms end] + 0.25}] [expr {$cy1 + 0.8}]
    }
    set c2_x [expr {$cx0 - 1.5}]
    hwire m3 [expr {$cy1 + 0.8}] $link_x(out) [lindex $bottoms end] 0.5
    hwire m4 [expr {$cy1 + 1.8}] $c2_x [lindex $tops end] 0.6
    vwire m4 $c2_x $track(n,c2) [expr {$cy1 + 1.8}] 0.6
    stack $c2_x $track(n,c2) 2 4
    lappend reach(n,c2) $c2_x

    # out: the right link runs down the array's left edge, so its bottom plates join there
    set out_bottom [expr {$y0 - 2.2 + 0.8}]
    vwire m3 $link_x(out) $out_bottom [expr {$cy1 + 0.8}]
    foreach y [list [expr {$cy0 + 12.0}] [expr {$cy0 + 36.0}]] {
        rect m3 $link_x(out) [expr {$y - 2.0}] [expr {$cx0 + 0.1}] [expr {$y + 2.0}]
    }

    # Tracks, the ports' own out to their pads at the left edge
    set pad_x [expr {$rx0 - 0.2}]
    foreach port {ib inp inn} {lappend reach(n,$port) $pad_x}
    lay_tracks {ib inp inn out}

    # vss under the nfet row and the resistors, vdd over the pfet row
    rail $rx0 [expr {$ota_x1 + 0.5}] [expr {$y0 - 1.0}] [expr {$y0 + 0.38}] [expr {$y0 - 2.2}] $y0 [expr {$y0 - 0.6}]
    rail [expr {$ota_x0 - 0.5}] [expr {$ota_x1 + 0.5}] [expr {$prow_top - 0.38}] [expr {$prow_top + 1.0}] \
        $prow_top [expr {$prow_top + 2.2}] [expr {$prow_top + 0.6}] $gaps

    # Port pads
    set pads [list vdd m3 [expr {$ota_x0 + 1.0}] [expr {$prow_top + 1.1}] \
        vss m3 [expr {$rx0 + 1.0}] [expr {$y0 - 1.1}]]
    foreach port {ib inp inn} {lappend pads $port m2 [expr {$pad_x - 0.4}] $track(n,$port)}
    lappend pads out m3 $link_x(out) $out_bottom
    set index 0
    foreach {port layer x y} $pads {
        square $layer $x $y 1.6
        port_tag $port $layer $x $y [incr index]
        set pin($port) [list $x $y $layer]
    }

    # Pins from the cell's lower left
    select top cell
    lassign [lmap v [box values] {expr {$v / 200.0}}] bx0 by0 bx1 by1
    select clear
    foreach port [array names pin] {
        lassign $pin($port) x y layer
        set amp_pin($port) [list [r [expr {$x - $bx0}]] [r [expr {$y - $by0}]] $layer]
    }
    set amp_size [list [r [expr {$bx1 - $bx0}]] [r [expr {$by1 - $by0}]]]
    save amp
    set ::drops $saved_drops
}
