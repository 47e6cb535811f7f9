* thd: 0.5 V peak at out (out_peak), 100 kHz, harmonics 2 to 6
.include coil.spice
.include codes.spice
.include fixture.spice
.include ../spice/resmira.spice

.param primary=0.4
* output amplitude, which make thd-sweep sets through signoff sim --at out_peak=...
.param out_peak=0.5
.csparam out_peak={out_peak}
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* the AC source sets the level for out_peak, the sine drives the transient
ipri 0 pa dc 0 ac 1 sin(0 {primary} 100k 0 0 0)
vpri pa pri 0
xcoil pri iin benchcoil

xdut vdd 0 iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 resmira
cadc out 0 2p

.options reltol=1e-4
.control
ac lin 1 100k 100k
let level = out_peak/mag(v(out))
alterparam primary = $&level
reset
tran 10n 72u 0 10n
linearize v(out) i(vpri)
wrdata thd.dat v(out) i(vpri)
.endc
.end
