* phase_loop: the phase stage alone, Tian probe between out and fb, a TIA-like source, the driver's input as load
.include codes.spice
.include fixture.spice

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* source: the TIA's output at mid-rail, whose output resistance is about 60 ohm
vsource source 0 {vdd/2}
rsource source in 60

xphase vdd 0 ib vmid in out fb p3 p2 p1 p0 phase

* probe: voltage from out to fb, current into fb
vloop fb out dc 0 ac 0
iloop 0 fb dc 0 ac 0

* bias at the bias cell's typical 10 uA, and vmid
iib 0 ib dc 10u
vmid vmid 0 {vdd/2}

* load: the driver's 20 kohm input resistor into its virtual ground
xrload out ground 0 sky130_fd_pr__res_high_po_5p73 L=351.8 mult=1 m=1
vground ground 0 {vdd/2}

.control
save fb vloop#branch
let supply = @vsup[dc]

* bank codes at both ends and near the nominal; the bits are active low
foreach code 0 7 15
  let bits = 8
  foreach pin vp3 vp2 vp1 vp0
    let level = supply*(floor((15-$code)/bits) - 2*floor((15-$code)/(2*bits)))
    alter @$pin[dc] = level
    let bits = bits/2
  end
  alter @vloop[acmag] = 1
  ac dec 40 1k 1g
  wrdata p{$code}_v.dat v(fb) i(vloop)
  alter @vloop[acmag] = 0
  alter @iloop[acmag] = 1
  ac dec 40 1k 1g
  wrdata p{$code}_i.dat v(fb) i(vloop)
  alter @iloop[acmag] = 0
end
.endc
.end
