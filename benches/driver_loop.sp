* driver_loop: the driver alone, Tian probe between drv and fb, R_aa into the ADC's 2 pF
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* bias at the bias cell's typical 10 uA; vmid and the phase stage's output at mid-rail
iib 0 ib dc 10u
vmid vmid 0 {vdd/2}
vin in 0 {vdd/2}

xdriver vdd 0 ib vmid in drv fb out driver
cadc out 0 2p

* probe: voltage from drv to fb, current into fb
vloop fb drv dc 0 ac 0
iloop 0 fb dc 0 ac 0

.control
save fb vloop#branch
alter @vloop[acmag] = 1
ac dec 40 1k 1g
wrdata drv_v.dat v(fb) i(vloop)
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 1k 1g
wrdata drv_i.dat v(fb) i(vloop)
.endc
.end
