* bias_startup: the bias cell alone after a supply ramp from 0 V, each output into a diode
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5

xdut vdd 0 bias_tia bias_ph bias_drv bias

* each output through an ammeter into its amplifier's bias diode (MB0: 20/2 in the TIA, 8/2 in amp)
vib_tia bias_tia ib_tia 0
vib_ph bias_ph ib_ph 0
vib_drv bias_drv ib_drv 0
xmb_tia ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb_ph ib_ph ib_ph 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb_drv ib_drv ib_drv 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.save i(vib_tia) i(vib_ph) i(vib_drv)
.tran 20n 200u 0 50n uic
.control
run
linearize i(vib_tia) i(vib_ph) i(vib_drv)
wrdata startup.dat i(vib_tia) i(vib_ph) i(vib_drv)
.endc
.end
