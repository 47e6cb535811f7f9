v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -900 -540 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -900 -510 0 0 {name=p4 lab=vmid}
C {devices/ipin.sym} -900 -480 0 0 {name=p5 lab=in}
C {devices/opin.sym} -900 -450 0 0 {name=p6 lab=drv}
C {devices/iopin.sym} -900 -420 0 0 {name=p7 lab=fb}
C {devices/opin.sym} -900 -390 0 0 {name=p8 lab=out}
T {Output driver: an inverting unity stage into the anti-alias pole} -900 -760 0 0 0.35 0.35 {}
T {The level above joins drv to fb, so a probe can open the loop there.} -900 -720 0 0 0.2 0.2 {}
C {amp.sym} -400 -300 0 0 {name=xamp}
C {devices/lab_pin.sym} -500 -290 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 -270 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -500 -250 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -500 -230 0 0 {name=l4 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -500 -210 0 0 {name=l5 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -300 -250 0 1 {name=l6 sig_type=std_logic lab=drv}
T {inp on vmid, inn on the virtual ground vg} -480 -160 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 -500 0 0 {name=RI1
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 100 -470 0 1 {name=l8 sig_type=std_logic lab=ri1}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 -500 0 0 {name=RI2
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l10 sig_type=std_logic lab=ri1}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l11 sig_type=std_logic lab=ri2}
C {devices/lab_pin.sym} 200 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 340 -500 0 0 {name=RI3
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -530 0 1 {name=l13 sig_type=std_logic lab=ri2}
C {devices/lab_pin.sym} 340 -470 0 1 {name=l14 sig_type=std_logic lab=ri3}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 -500 0 0 {name=RI4
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 -530 0 1 {name=l16 sig_type=std_logic lab=ri3}
C {devices/lab_pin.sym} 460 -470 0 1 {name=l17 sig_type=std_logic lab=ri4}
C {devices/lab_pin.sym} 440 -500 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 580 -500 0 0 {name=RI5
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 580 -530 0 1 {name=l19 sig_type=std_logic lab=ri4}
C {devices/lab_pin.sym} 580 -470 0 1 {name=l20 sig_type=std_logic lab=ri5}
C {devices/lab_pin.sym} 560 -500 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -500 0 0 {name=RI6
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -530 0 1 {name=l22 sig_type=std_logic lab=ri5}
C {devices/lab_pin.sym} 700 -470 0 1 {name=l23 sig_type=std_logic lab=ri6}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 -500 0 0 {name=RI7
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l25 sig_type=std_logic lab=ri6}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l26 sig_type=std_logic lab=ri7}
C {devices/lab_pin.sym} 800 -500 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 940 -500 0 0 {name=RI8
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 -530 0 1 {name=l28 sig_type=std_logic lab=ri7}
C {devices/lab_pin.sym} 940 -470 0 1 {name=l29 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 -300 0 0 {name=RF1
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -330 0 1 {name=l31 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 100 -270 0 1 {name=l32 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 -300 0 0 {name=RF2
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l34 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l35 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 340 -300 0 0 {name=RF3
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l37 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l38 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 -300 0 0 {name=RF4
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l40 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l41 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 580 -300 0 0 {name=RF5
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l43 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l44 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -300 0 0 {name=RF6
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l46 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l47 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 -300 0 0 {name=RF7
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l49 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l50 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 940 -300 0 0 {name=RF8
L=42.85
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 -330 0 1 {name=l52 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 940 -270 0 1 {name=l53 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {Rin, in to vg: eight units of res_high_po_5p73 x 42.85 um in series, 20.0 kohm with their heads} 80 -600 0 0 0.18 0.18 {}
T {Rf, vg to fb: the same units, interdigitated with Rin in one array. Their ratio is the chain's gain, so they are 5.73 um wide:} 80 -380 0 0 0.18 0.18 {}
T {in 1.41 um units their mismatch set 84% of the untrimmed gain spread (0.28% of 0.31%)} 80 -360 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 0 0 0 {name=RAA
L=35.21
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l55 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 100 30 0 1 {name=l56 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 0 0 0 {name=l57 sig_type=std_logic lab=vss}
T {R_aa, 8.4 kohm into C_aa and the ADC's 2 pF (8.5 MHz at tt)} 140 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CAA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l58 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 30 0 1 {name=l59 sig_type=std_logic lab=vss}
T {C_aa, 0.2 pF, small so that the pole follows R_aa and the ADC load alone} 540 -20 0 0 0.18 0.18 {}
