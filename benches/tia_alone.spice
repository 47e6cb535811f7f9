* The TIA alone: bench coil in, Tian probe between out and fb, phase stage input as load
.include coil.spice
.include codes.spice
.include fixture.spice

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

ipri 0 pri dc 0
xcoil pri inn benchcoil

xtia vdd 0 ib vmid_tia inn out fb g5 g4 g3 g2 g1 g0 tia

* probe: voltage from out to fb, current into fb
vloop fb out dc 0 ac 0
iloop 0 fb dc 0 ac 0

* bias at the bias cell's typical 10 uA, and the TIA's reference
iib 0 ib dc 10u
vmid mid 0 {vdd/2}
rmid mid vmid_tia 1k

* Keep the vmid cell's 200 pF on vmid_tia: behind 1 kohm alone, XM2's gate follows the
* tail near the crossover and the margin reads 13 to 18 degrees low.
xcmid1 vmid_tia 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=56 m=56
xcmid2 0 vmid_tia sky130_fd_pr__cap_mim_m3_2 W=30 L=30 MF=56 m=56

* phase stage input: Cin from out, then Rin to its virtual ground at mid-rail
xcin1 cin out sky130_fd_pr__cap_mim_m3_1 W=316 L=316 MF=1
xcin2 cin out sky130_fd_pr__cap_mim_m3_2 W=316 L=316 MF=1
xrin1 cin rin1 0 sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin2 rin1 rin2 0 sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin3 rin2 rin3 0 sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin4 rin3 rin4 0 sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin5 rin4 rin5 0 sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin6 rin5 rin6 0 sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin7 rin6 rin7 0 sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin8 rin7 rin8 0 sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin9 rin8 rin9 0 sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin10 rin9 mid 0 sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
