* stability: Tian probe at each out/fb join, at the codes that bound each loop
.include coil.spice
.include codes.spice
.include fixture.spice
.include ../spice/resmira.spice

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

ipri 0 pri dc 0
xcoil pri iin benchcoil

* the core, with a probe at each join
xcore vdd 0 iin tia_out tia_fb ph_out ph_fb drv drv_fb out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0
+ ib_tia ib_tia ib_ph ib_ph ib_drv ib_drv resmira_core
cadc out 0 2p

* probes: voltage from out to fb, current into fb
vtia tia_fb tia_out dc 0 ac 0
itia 0 tia_fb dc 0 ac 0
vph ph_fb ph_out dc 0 ac 0
iph 0 ph_fb dc 0 ac 0
vdrv drv_fb drv dc 0 ac 0
idrv 0 drv_fb dc 0 ac 0

.control
let supply = @vsup[dc]

* TIA at the gain codes that bound its loop
foreach code 0 34 63
  let bits = 32
  foreach pin vg5 vg4 vg3 vg2 vg1 vg0
    let level = supply*(floor($code/bits) - 2*floor($code/(2*bits)))
    alter @$pin[dc] = level
    let bits = bits/2
  end
  alter @vtia[acmag] = 1
  ac dec 40 1k 1g
  wrdata tia_g{$code}_v.dat v(tia_fb) i(vtia)
  alter @vtia[acmag] = 0
  alter @itia[acmag] = 1
  ac dec 40 1k 1g
  wrdata tia_g{$code}_i.dat v(tia_fb) i(vtia)
  alter @itia[acmag] = 0
end

* phase stage at the bank ends and the nominal code; its bits are active low
foreach code 0 7 15
  let bits = 8
  foreach pin vp3 vp2 vp1 vp0
    let level = supply*(floor((15-$code)/bits) - 2*floor((15-$code)/(2*bits)))
    alter @$pin[dc] = level
    let bits = bits/2
  end
  alter @vph[acmag] = 1
  ac dec 40 1k 1g
  wrdata ph_p{$code}_v.dat v(ph_fb) i(vph)
  alter @vph[acmag] = 0
  alter @iph[acmag] = 1
  ac dec 40 1k 1g
  wrdata ph_p{$code}_i.dat v(ph_fb) i(vph)
  alter @iph[acmag] = 0
end

* driver
alter @vdrv[acmag] = 1
ac dec 40 1k 1g
wrdata drv_v.dat v(drv_fb) i(vdrv)
alter @vdrv[acmag] = 0
alter @idrv[acmag] = 1
ac dec 40 1k 1g
wrdata drv_i.dat v(drv_fb) i(vdrv)
.endc
.end
