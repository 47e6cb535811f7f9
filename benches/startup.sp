* startup: supply ramp from 0 V, settling of the bias currents into their amplifiers
.include coil.spice
.include codes.spice
.include fixture.spice
.include ../spice/resmira.spice

* 10 us supply ramp
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5

ipri 0 pri dc 0
xcoil pri iin benchcoil

* the core, with an ammeter between each bias output and its amplifier
xcore vdd 0 iin tia_out tia_out ph_out ph_out drv drv out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0
+ bias_tia ib_tia bias_ph ib_ph bias_drv ib_drv resmira_core
vib_tia bias_tia ib_tia 0
vib_ph bias_ph ib_ph 0
vib_drv bias_drv ib_drv 0
cadc out 0 2p

.tran 20n 200u 0 50n uic
.control
run
linearize i(vib_tia) i(vib_ph) i(vib_drv)
wrdata startup.dat i(vib_tia) i(vib_ph) i(vib_drv)
.endc
.end
