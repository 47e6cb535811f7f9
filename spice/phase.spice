* Resmira phase stage, a 2 kHz high-pass into a trimmed RC feedback pole
.subckt phase vdd vss ib vmid in out fb p3 p2 p1 p0

* input capacitor, 400 pF for the 2 kHz corner with Rin
* MIM 1 and MIM 2 are stacked, bottom plates on in because the TIA output drives them
xcin1 cin in sky130_fd_pr__cap_mim_m3_1 W=316 L=316 MF=1
xcin2 cin in sky130_fd_pr__cap_mim_m3_2 W=316 L=316 MF=1

* Rin and Rfb, 200 kohm each in ten 20 kohm units of one res_high_po_1p41 array
* One film for both, so their ratio carries no film spread or temperature coefficient.
* The 1.41 um unit holds the ratio's mismatch to about 0.09%; in 0.35 um
* units it was 0.39% and set most of the untrimmed gain spread.
xrin1 cin rin1 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin2 rin1 rin2 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin3 rin2 rin3 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin4 rin3 rin4 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin5 rin4 rin5 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin6 rin5 rin6 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin7 rin6 rin7 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin8 rin7 rin8 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin9 rin8 rin9 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrin10 rin9 vg vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrfb1 vg rfb1 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrfb2 rfb1 rfb2 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrfb3 rfb2 rfb3 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrfb4 rfb3 rfb4 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrfb5 rfb4 rfb5 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrfb6 rfb5 rfb6 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrfb7 rfb6 rfb7 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrfb8 rfb7 rfb8 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrfb9 rfb8 rfb9 vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1
xrfb10 rfb9 fb vss sky130_fd_pr__res_high_po_1p41 L=85.63 mult=1 m=1

* C0, eight units from fb to the virtual ground (0.46 pF)
* Eight 5.19 um units (7.7 of the bank's) put the slow corner at 105 C near phase code 0.9
* and the fast corner at 25 C near 13.4, a spare code each way; see doc/design_notes.rst.
xc0_1 vg fb sky130_fd_pr__cap_mim_m3_1 W=5.19 L=5.19 MF=1 m=1
xc0_2 vg fb sky130_fd_pr__cap_mim_m3_1 W=5.19 L=5.19 MF=1 m=1
xc0_3 vg fb sky130_fd_pr__cap_mim_m3_1 W=5.19 L=5.19 MF=1 m=1
xc0_4 vg fb sky130_fd_pr__cap_mim_m3_1 W=5.19 L=5.19 MF=1 m=1
xc0_5 vg fb sky130_fd_pr__cap_mim_m3_1 W=5.19 L=5.19 MF=1 m=1
xc0_6 vg fb sky130_fd_pr__cap_mim_m3_1 W=5.19 L=5.19 MF=1 m=1
xc0_7 vg fb sky130_fd_pr__cap_mim_m3_1 W=5.19 L=5.19 MF=1 m=1
xc0_8 vg fb sky130_fd_pr__cap_mim_m3_1 W=5.19 L=5.19 MF=1 m=1

* trim bank, a low bit switches its units onto the virtual ground
* Its switch wells sit on vmid, at the level of their sources: on vdd they coupled ripple into vg.
xbank fb vg vmid vss p3 p2 p1 p0 capbank

* amplifier
xamp vdd vss ib vmid vg out amp

* wire loads
* Cin bottom plates, 1e5 um2 of met3 over field
cwin in vss 1.3p
cwcin cin vss 20f
cwvg vg vss 40f
cwfb fb vss 20f
cwout out vss 10f
.ends phase
