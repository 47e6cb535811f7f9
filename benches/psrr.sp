* psrr: supply rejection at 100 kHz, ripple on vdd to out
.include coil.spice
.include codes.spice
.include fixture.spice
.include ../spice/resmira.spice

vsup vsup 0 dc {vdd} ac 1
rsup vsup vdd 0.5

ipri 0 pri dc 0
xcoil pri iin benchcoil

xdut vdd 0 iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 resmira
cadc out 0 2p

.control
ac lin 1 100k 100k
let psrr_db = db(v(vdd)/v(out))
let vmid_db = db(v(xdut.xcore.vmid)/v(vdd))
print psrr_db vmid_db
.endc
.end
