* Resmira top level

* core: every amplifier output and its feedback return are separate ports, and so are
* each bias output and the amplifier input that it feeds
.subckt resmira_core vdd vss iin tia_out tia_fb ph_out ph_fb drv drv_fb out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0
+ bias_tia ib_tia bias_ph ib_ph bias_drv ib_drv

* references
xbias vdd vss bias_tia bias_ph bias_drv bias
xvmid vdd vss vmid vmid_tia vmid

* signal chain
xtia vdd vss ib_tia vmid_tia iin tia_out tia_fb g5 g4 g3 g2 g1 g0 tia
xphase vdd vss ib_ph vmid tia_out ph_out ph_fb p3 p2 p1 p0 phase
xdriver vdd vss ib_drv vmid ph_out drv drv_fb out driver
.ends resmira_core

* each loop and each bias line closed at its join
.subckt resmira vdd vss iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0
xcore vdd vss iin tia_out tia_out ph_out ph_out drv drv out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0
+ ib_tia ib_tia ib_ph ib_ph ib_drv ib_drv resmira_core
.ends resmira
