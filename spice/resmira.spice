* Resmira top level
.include phase.spice
.include driver.spice

* core: every amplifier output and its feedback return are separate ports
.subckt resmira_core vdd vss iin tia_out tia_fb ph_out ph_fb drv drv_fb out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0

* references
xbias vdd vss ib_tia ib_ph ib_drv bias
xvmid vdd vss vmid vmid_tia vmid

* signal chain
xtia vdd vss ib_tia vmid_tia iin tia_out tia_fb g5 g4 g3 g2 g1 g0 tia
xphase vdd vss ib_ph vmid tia_out ph_out ph_fb p3 p2 p1 p0 phase
xdriver vdd vss ib_drv vmid ph_out drv drv_fb out driver

* wire loads between blocks
cw_tia tia_out vss 30f
cw_ph ph_out vss 30f
cw_drv drv vss 20f
cw_vmid vmid vss 40f
.ends resmira_core

* each loop closed at its join
.subckt resmira vdd vss iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0
xcore vdd vss iin tia_out tia_out ph_out ph_out drv drv out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 resmira_core
.ends resmira
