* noise: output noise of the whole circuit with the bench coil, 20 kHz to 1 MHz
.include coil.spice
.include codes.spice
.include fixture.spice
.include ../spice/resmira.spice

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

ipri 0 pri dc 0 ac 1
xcoil pri iin benchcoil

xdut vdd 0 iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 resmira
cadc out 0 2p

* KLU gives wrong noise in ngspice 45, so use the sparse solver here
.options sparse
.control
noise v(out) ipri dec 40 20k 1meg 1
setplot noise1
wrdata noise_density.dat onoise_spectrum
setplot noise2
let out_uv = onoise_total*1e6
print out_uv
print all > noise_parts.txt
.endc
.end
