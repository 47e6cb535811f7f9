* Resmira output driver, an inverting unity stage and the anti-alias pole
.subckt driver vdd vss ib vmid in drv fb out

* unity gain, 20 kohm each
* Their ratio is the chain's gain, so they are 5.73 um wide: in 1.41 um units their
* mismatch set 84% of the untrimmed gain spread (0.28% of 0.31%).
xrin in vg vss sky130_fd_pr__res_high_po_5p73 L=351.8 mult=1 m=1
xrf vg fb vss sky130_fd_pr__res_high_po_5p73 L=351.8 mult=1 m=1

* amplifier
xamp vdd vss ib vmid vg drv amp

* anti-alias pole, 8.4 kohm into C_aa and the ADC's 2 pF (8.5 MHz at tt)
* C_aa is small so that the pole follows R_aa and the ADC load alone
xraa drv out vss sky130_fd_pr__res_high_po_1p41 L=35.21 mult=1 m=1
xcaa out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* wire loads
cwvg vg vss 15f
cwfb fb vss 10f
cwdrv drv vss 15f
cwout out vss 20f
.ends driver
