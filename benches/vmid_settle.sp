* vmid_settle: the reference alone after a supply ramp from 0 V, vmid and vmid_tia settling
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5

xdut vdd 0 vmid vmid_tia vmid

* vmid feeds the phase stage and the driver: each amplifier's input device as a MOS
* capacitor to vss (an upper bound on its gate load), and 3 pF for the bank's switch
* wells and the wiring between the blocks
xamp_ph 0 vmid 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=60 nf=6
xamp_drv 0 vmid 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=60 nf=6
cwells vmid 0 3p

* vmid_tia feeds the TIA's input gate alone
xtia_in 0 vmid_tia 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1600 nf=32

* The slowest time constant is 7.5 ms, so a 50 us step is fine after the ramp.
.save v(vmid) v(vmid_tia)
.tran 10u 80m 0 50u
.control
run
linearize v(vmid) v(vmid_tia)
wrdata vmid_settle.dat v(vmid) v(vmid_tia)
.endc
.end
