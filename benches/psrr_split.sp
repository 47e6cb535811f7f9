* psrr_split: supply rejection at 100 kHz with each block fed apart, ripple on one at a time
.include coil.spice
.include codes.spice
.include fixture.spice
.include ../spice/resmira.spice

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* one 0 V source a block, so its ripple can be switched on alone
vr_bias vdd vdd_bias dc 0 ac 0
vr_vmid vdd vdd_vmid dc 0 ac 0
vr_tia vdd vdd_tia dc 0 ac 0
vr_phase vdd vdd_phase dc 0 ac 0
vr_driver vdd vdd_driver dc 0 ac 0

ipri 0 pri dc 0
xcoil pri iin benchcoil

* the core's blocks with their supplies split; a diagnosis copy, not the product netlist
xbias vdd_bias 0 ib_tia ib_ph ib_drv bias
xvmid vdd_vmid 0 vmid vmid_tia vmid
xtia vdd_tia 0 ib_tia vmid_tia iin tia_out tia_out g5 g4 g3 g2 g1 g0 tia
xphase vdd_phase 0 ib_ph vmid tia_out ph_out ph_out p3 p2 p1 p0 phase
xdriver vdd_driver 0 ib_drv vmid ph_out drv drv out driver
cw_tia tia_out 0 30f
cw_ph ph_out 0 30f
cw_drv drv 0 20f
cw_vmid vmid 0 40f
cadc out 0 2p

.control
foreach block bias vmid tia phase driver
  alter vr_$block acmag = 1
  ac lin 1 100k 100k
  let rejection = db(1/mag(v(out)))
  echo psrr_{$block}_db = $&rejection
  alter vr_$block acmag = 0
end
.endc
.end
