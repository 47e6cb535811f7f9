* chain: whole circuit at full scale, 100 kHz, nominal codes
.include coil.spice
.include codes.spice
.include fixture.spice
.include ../spice/resmira.spice

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* 0.4 A peak in the primary from a zero crossing, through an ammeter
ipri 0 pa sin(0 0.4 100k 0 0 0)
vpri pa pri 0
xcoil pri iin benchcoil

xdut vdd 0 iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 resmira
cadc out 0 2p

.options reltol=1e-4
.tran 10n 72u 0 50n
.control
run
linearize v(out) i(vpri)
wrdata chain.dat v(out) i(vpri)
.endc
.end
