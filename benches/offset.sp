* offset: output offset before trim, from a settled transient with no input
.include coil.spice
.include codes.spice
.include fixture.spice
.include ../spice/resmira.spice

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

ipri 0 pri dc 0
xcoil pri iin benchcoil

xdut vdd 0 iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 resmira
cadc out 0 2p

* from the operating point, so the 47 uF and the vmid filters start settled
.control
tran 100n 20u
meas tran out_avg avg v(out) from=10u to=20u
meas tran vmid_avg avg v(xdut.xcore.vmid) from=10u to=20u
meas tran tia_avg avg v(xdut.tia_out) from=10u to=20u
let out_mv = (out_avg - @vsup[dc]/2)*1000
let vmid_mv = (vmid_avg - @vsup[dc]/2)*1000
let tia_mv = (tia_avg - @vsup[dc]/2)*1000
print out_mv vmid_mv tia_mv
.endc
.end
