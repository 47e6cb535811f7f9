v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1200 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -670 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1200 -640 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -1200 -610 0 0 {name=p4 lab=vmid}
C {devices/ipin.sym} -1200 -580 0 0 {name=p5 lab=in}
C {devices/opin.sym} -1200 -550 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -1200 -520 0 0 {name=p7 lab=fb}
C {devices/ipin.sym} -1200 -490 0 0 {name=p8 lab=p3}
C {devices/ipin.sym} -1200 -460 0 0 {name=p9 lab=p2}
C {devices/ipin.sym} -1200 -430 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -1200 -400 0 0 {name=p11 lab=p0}
T {Phase stage: a 2 kHz high-pass (Cin, Rin) into an inverting stage whose feedback pole} -1200 -900 0 0 0.25 0.25 {}
T {(Rfb with C0 and the trimmed bank) sets about 6.4 degrees of the chain's lag at 100 kHz} -1200 -860 0 0 0.25 0.25 {}
C {amp.sym} 900 -700 0 0 {name=xamp}
C {devices/lab_pin.sym} 800 -690 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -650 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 800 -630 0 0 {name=l4 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 800 -610 0 0 {name=l5 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1000 -650 0 1 {name=l6 sig_type=std_logic lab=out}
T {inp on vmid, inn on the virtual ground vg} 820 -540 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -420 0 0 {name=CIN1 model=cap_mim_m3_1 W=28 L=28 MF=126 spiceprefix=X}
C {devices/lab_pin.sym} -600 -450 0 1 {name=l7 sig_type=std_logic lab=cin}
C {devices/lab_pin.sym} -600 -390 0 1 {name=l8 sig_type=std_logic lab=in}
C {sky130_fd_pr/cap_mim_m3_2.sym} -600 -260 0 0 {name=CIN2 model=cap_mim_m3_2 W=28 L=28 MF=126 spiceprefix=X}
C {devices/lab_pin.sym} -600 -290 0 1 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -600 -230 0 1 {name=l10 sig_type=std_logic lab=cin}
T {Cin, 400 pF for the 2 kHz corner with Rin: 126 stacked pairs of 28 um units (399 pF at tt)} -500 -450 0 0 0.18 0.18 {}
T {cin is the shared metal 4 between plates of in on metal 3 and metal 5, so the} -500 -425 0 0 0.18 0.18 {}
T {plates' capacitance to substrate lands on the TIA's output and not on cin} -500 -400 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -600 -40 0 0 {name=RIN1 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 -70 0 1 {name=l11 sig_type=std_logic lab=cin}
C {devices/lab_pin.sym} -600 -10 0 1 {name=l12 sig_type=std_logic lab=rin1}
C {devices/lab_pin.sym} -620 -40 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -480 -40 0 0 {name=RIN2 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l14 sig_type=std_logic lab=rin1}
C {devices/lab_pin.sym} -480 -10 0 1 {name=l15 sig_type=std_logic lab=rin2}
C {devices/lab_pin.sym} -500 -40 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -360 -40 0 0 {name=RIN3 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -360 -70 0 1 {name=l17 sig_type=std_logic lab=rin2}
C {devices/lab_pin.sym} -360 -10 0 1 {name=l18 sig_type=std_logic lab=rin3}
C {devices/lab_pin.sym} -380 -40 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -240 -40 0 0 {name=RIN4 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 -70 0 1 {name=l20 sig_type=std_logic lab=rin3}
C {devices/lab_pin.sym} -240 -10 0 1 {name=l21 sig_type=std_logic lab=rin4}
C {devices/lab_pin.sym} -260 -40 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -120 -40 0 0 {name=RIN5 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 -70 0 1 {name=l23 sig_type=std_logic lab=rin4}
C {devices/lab_pin.sym} -120 -10 0 1 {name=l24 sig_type=std_logic lab=rin5}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -40 0 0 {name=RIN6 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l26 sig_type=std_logic lab=rin5}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l27 sig_type=std_logic lab=rin6}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 -40 0 0 {name=RIN7 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l29 sig_type=std_logic lab=rin6}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l30 sig_type=std_logic lab=rin7}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 -40 0 0 {name=RIN8 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -70 0 1 {name=l32 sig_type=std_logic lab=rin7}
C {devices/lab_pin.sym} 240 -10 0 1 {name=l33 sig_type=std_logic lab=rin8}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 -40 0 0 {name=RIN9 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -70 0 1 {name=l35 sig_type=std_logic lab=rin8}
C {devices/lab_pin.sym} 360 -10 0 1 {name=l36 sig_type=std_logic lab=rin9}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 -40 0 0 {name=RIN10 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l38 sig_type=std_logic lab=rin9}
C {devices/lab_pin.sym} 480 -10 0 1 {name=l39 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 460 -40 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -600 160 0 0 {name=RFB1 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 130 0 1 {name=l41 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -600 190 0 1 {name=l42 sig_type=std_logic lab=rfb1}
C {devices/lab_pin.sym} -620 160 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -480 160 0 0 {name=RFB2 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -480 130 0 1 {name=l44 sig_type=std_logic lab=rfb1}
C {devices/lab_pin.sym} -480 190 0 1 {name=l45 sig_type=std_logic lab=rfb2}
C {devices/lab_pin.sym} -500 160 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -360 160 0 0 {name=RFB3 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -360 130 0 1 {name=l47 sig_type=std_logic lab=rfb2}
C {devices/lab_pin.sym} -360 190 0 1 {name=l48 sig_type=std_logic lab=rfb3}
C {devices/lab_pin.sym} -380 160 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -240 160 0 0 {name=RFB4 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 130 0 1 {name=l50 sig_type=std_logic lab=rfb3}
C {devices/lab_pin.sym} -240 190 0 1 {name=l51 sig_type=std_logic lab=rfb4}
C {devices/lab_pin.sym} -260 160 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -120 160 0 0 {name=RFB5 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 130 0 1 {name=l53 sig_type=std_logic lab=rfb4}
C {devices/lab_pin.sym} -120 190 0 1 {name=l54 sig_type=std_logic lab=rfb5}
C {devices/lab_pin.sym} -140 160 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 160 0 0 {name=RFB6 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 130 0 1 {name=l56 sig_type=std_logic lab=rfb5}
C {devices/lab_pin.sym} 0 190 0 1 {name=l57 sig_type=std_logic lab=rfb6}
C {devices/lab_pin.sym} -20 160 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 160 0 0 {name=RFB7 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 130 0 1 {name=l59 sig_type=std_logic lab=rfb6}
C {devices/lab_pin.sym} 120 190 0 1 {name=l60 sig_type=std_logic lab=rfb7}
C {devices/lab_pin.sym} 100 160 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 160 0 0 {name=RFB8 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 130 0 1 {name=l62 sig_type=std_logic lab=rfb7}
C {devices/lab_pin.sym} 240 190 0 1 {name=l63 sig_type=std_logic lab=rfb8}
C {devices/lab_pin.sym} 220 160 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 160 0 0 {name=RFB9 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 130 0 1 {name=l65 sig_type=std_logic lab=rfb8}
C {devices/lab_pin.sym} 360 190 0 1 {name=l66 sig_type=std_logic lab=rfb9}
C {devices/lab_pin.sym} 340 160 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 160 0 0 {name=RFB10 L=85.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 130 0 1 {name=l68 sig_type=std_logic lab=rfb9}
C {devices/lab_pin.sym} 480 190 0 1 {name=l69 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 460 160 0 0 {name=l70 sig_type=std_logic lab=vss}
T {Rin and Rfb, 200 kohm each in ten res_high_po_1p41 units of 85.63 um, one instance a unit so} -600 250 0 0 0.18 0.18 {}
T {mismatch shows. One film and one array for both, so their ratio carries no film spread or} -600 275 0 0 0.18 0.18 {}
T {temperature coefficient. The 1.41 um unit holds the ratio's mismatch to about 0.09%; in} -600 300 0 0 0.18 0.18 {}
T {0.35 um units it was 0.39% and set most of the untrimmed gain spread} -600 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 480 0 0 {name=C0_1 model=cap_mim_m3_1 W=4.78 L=4.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 450 0 1 {name=l71 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -600 510 0 1 {name=l72 sig_type=std_logic lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 480 0 0 {name=C0_2 model=cap_mim_m3_1 W=4.78 L=4.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 450 0 1 {name=l73 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -480 510 0 1 {name=l74 sig_type=std_logic lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 480 0 0 {name=C0_3 model=cap_mim_m3_1 W=4.78 L=4.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 450 0 1 {name=l75 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -360 510 0 1 {name=l76 sig_type=std_logic lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 480 0 0 {name=C0_4 model=cap_mim_m3_1 W=4.78 L=4.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 450 0 1 {name=l77 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -240 510 0 1 {name=l78 sig_type=std_logic lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 480 0 0 {name=C0_5 model=cap_mim_m3_1 W=4.78 L=4.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 450 0 1 {name=l79 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -120 510 0 1 {name=l80 sig_type=std_logic lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C0_6 model=cap_mim_m3_1 W=4.78 L=4.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 1 {name=l81 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 0 510 0 1 {name=l82 sig_type=std_logic lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 480 0 0 {name=C0_7 model=cap_mim_m3_1 W=4.78 L=4.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 1 {name=l83 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 120 510 0 1 {name=l84 sig_type=std_logic lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 480 0 0 {name=C0_8 model=cap_mim_m3_1 W=4.78 L=4.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 450 0 1 {name=l85 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 240 510 0 1 {name=l86 sig_type=std_logic lab=vg}
T {C0, 8 units of 4.78 um, top plate on fb like the bank's units, in the bank's array} -600 560 0 0 0.18 0.18 {}
T {C0 and the bank's unit are one cell shape, so they follow the MIM's edge term together.} -600 585 0 0 0.18 0.18 {}
T {Its size puts the slow corner at 105 C and the fast corner at 25 C a spare phase code} -600 610 0 0 0.18 0.18 {}
T {inside each end of the bank; see doc/design_notes.rst} -600 635 0 0 0.18 0.18 {}
C {capbank.sym} 700 420 0 0 {name=xbank}
C {devices/lab_pin.sym} 600 430 0 0 {name=l87 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 600 450 0 0 {name=l88 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 600 470 0 0 {name=l89 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 600 490 0 0 {name=l90 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 800 430 0 1 {name=l91 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 800 450 0 1 {name=l92 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 800 470 0 1 {name=l93 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 800 490 0 1 {name=l94 sig_type=std_logic lab=vss}
T {switch wells on vmid, the level of their sources:} 620 570 0 0 0.18 0.18 {}
T {on vdd they coupled ripple into vg} 620 595 0 0 0.18 0.18 {}
