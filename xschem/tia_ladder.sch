v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=fb}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=g5}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=g4}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=g3}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=g2}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=g1}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=g0}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
T {Base} -160 -700 0 0 0.35 0.35 {}
T {five units in parallel, 160 LSB of conductance} -160 -665 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -150 -560 0 0 {name=RB0
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -150 -590 0 1 {name=l10 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -150 -530 0 1 {name=l11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -170 -560 0 0 {name=l12 sig_type=std_logic lab=vss}
T {unit: res_high_po_1p41 x 32.0 um, 7.65 kohm with its head; nominal code 28} -50 -580 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -30 -560 0 0 {name=RB1
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -30 -590 0 1 {name=l13 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -30 -530 0 1 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -50 -560 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 90 -560 0 0 {name=RB2
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 90 -590 0 1 {name=l16 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 90 -530 0 1 {name=l17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 70 -560 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 210 -560 0 0 {name=RB3
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 210 -590 0 1 {name=l19 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 210 -530 0 1 {name=l20 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 190 -560 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 330 -560 0 0 {name=RB4
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 330 -590 0 1 {name=l22 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 330 -530 0 1 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 310 -560 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Branches} -160 -420 0 0 0.35 0.35 {}
T {branch k holds 2^(5-k) units in series and a switch of 2^k fingers, so every branch has the same Ron/R} -160 -385 0 0 0.18 0.18 {}
T {branch 5: 32 LSB} -160 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -150 -260 0 0 {name=R5_0
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -150 -290 0 1 {name=l25 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -150 -230 0 1 {name=l26 sig_type=std_logic lab=sw5}
C {devices/lab_pin.sym} -170 -260 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -260 0 0 {name=MS5
W=128
L=0.15
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -290 0 1 {name=l28 sig_type=std_logic lab=sw5}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 -260 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -260 0 0 {name=l31 sig_type=std_logic lab=g5}
T {32 fingers of 4 um: Ron is 0.3 % of the branch at tt, 1.5 % at ss -40 C 1.62 V} 130 -280 0 0 0.18 0.18 {}
T {branch 4: 16 LSB} -160 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -150 0 0 0 {name=R4_0
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -150 -30 0 1 {name=l34 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -150 30 0 1 {name=l35 sig_type=std_logic lab=n4_1}
C {devices/lab_pin.sym} -170 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -80 0 0 0 {name=R4_1
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l37 sig_type=std_logic lab=n4_1}
C {devices/lab_pin.sym} -80 30 0 1 {name=l38 sig_type=std_logic lab=sw4}
C {devices/lab_pin.sym} -100 0 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 0 0 0 {name=MS4
W=64
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 70 -30 0 1 {name=l40 sig_type=std_logic lab=sw4}
C {devices/lab_pin.sym} 70 30 0 1 {name=l41 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 70 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 30 0 0 0 {name=l43 sig_type=std_logic lab=g4}
T {16 fingers of MS5} 200 -20 0 0 0.18 0.18 {}
T {branch 3: 8 LSB} -160 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -150 260 0 0 {name=R3_0
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -150 230 0 1 {name=l46 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -150 290 0 1 {name=l47 sig_type=std_logic lab=n3_1}
C {devices/lab_pin.sym} -170 260 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -80 260 0 0 {name=R3_1
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 230 0 1 {name=l49 sig_type=std_logic lab=n3_1}
C {devices/lab_pin.sym} -80 290 0 1 {name=l50 sig_type=std_logic lab=n3_2}
C {devices/lab_pin.sym} -100 260 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -10 260 0 0 {name=R3_2
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -10 230 0 1 {name=l52 sig_type=std_logic lab=n3_2}
C {devices/lab_pin.sym} -10 290 0 1 {name=l53 sig_type=std_logic lab=n3_3}
C {devices/lab_pin.sym} -30 260 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 260 0 0 {name=R3_3
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 230 0 1 {name=l55 sig_type=std_logic lab=n3_3}
C {devices/lab_pin.sym} 60 290 0 1 {name=l56 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 40 260 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 190 260 0 0 {name=MS3
W=32
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 210 230 0 1 {name=l58 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 210 290 0 1 {name=l59 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 210 260 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 260 0 0 {name=l61 sig_type=std_logic lab=g3}
T {8 fingers of MS5} 340 240 0 0 0.18 0.18 {}
T {branch 2: 4 LSB} -160 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -150 520 0 0 {name=R2_0
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -150 490 0 1 {name=l64 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -150 550 0 1 {name=l65 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} -170 520 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -80 520 0 0 {name=R2_1
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 490 0 1 {name=l67 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} -80 550 0 1 {name=l68 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} -100 520 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -10 520 0 0 {name=R2_2
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -10 490 0 1 {name=l70 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} -10 550 0 1 {name=l71 sig_type=std_logic lab=n2_3}
C {devices/lab_pin.sym} -30 520 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 520 0 0 {name=R2_3
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 490 0 1 {name=l73 sig_type=std_logic lab=n2_3}
C {devices/lab_pin.sym} 60 550 0 1 {name=l74 sig_type=std_logic lab=n2_4}
C {devices/lab_pin.sym} 40 520 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 130 520 0 0 {name=R2_4
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 130 490 0 1 {name=l76 sig_type=std_logic lab=n2_4}
C {devices/lab_pin.sym} 130 550 0 1 {name=l77 sig_type=std_logic lab=n2_5}
C {devices/lab_pin.sym} 110 520 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 520 0 0 {name=R2_5
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 490 0 1 {name=l79 sig_type=std_logic lab=n2_5}
C {devices/lab_pin.sym} 200 550 0 1 {name=l80 sig_type=std_logic lab=n2_6}
C {devices/lab_pin.sym} 180 520 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 270 520 0 0 {name=R2_6
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 270 490 0 1 {name=l82 sig_type=std_logic lab=n2_6}
C {devices/lab_pin.sym} 270 550 0 1 {name=l83 sig_type=std_logic lab=n2_7}
C {devices/lab_pin.sym} 250 520 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 340 520 0 0 {name=R2_7
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 490 0 1 {name=l85 sig_type=std_logic lab=n2_7}
C {devices/lab_pin.sym} 340 550 0 1 {name=l86 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 320 520 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 470 520 0 0 {name=MS2
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 490 490 0 1 {name=l88 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 490 550 0 1 {name=l89 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 490 520 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 520 0 0 {name=l91 sig_type=std_logic lab=g2}
T {4 fingers of MS5} 620 500 0 0 0.18 0.18 {}
T {branch 1: 2 LSB} -160 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -150 780 0 0 {name=R1_0
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -150 750 0 1 {name=l94 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -150 810 0 1 {name=l95 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} -170 780 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -80 780 0 0 {name=R1_1
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 750 0 1 {name=l97 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} -80 810 0 1 {name=l98 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} -100 780 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -10 780 0 0 {name=R1_2
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -10 750 0 1 {name=l100 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} -10 810 0 1 {name=l101 sig_type=std_logic lab=n1_3}
C {devices/lab_pin.sym} -30 780 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 780 0 0 {name=R1_3
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 750 0 1 {name=l103 sig_type=std_logic lab=n1_3}
C {devices/lab_pin.sym} 60 810 0 1 {name=l104 sig_type=std_logic lab=n1_4}
C {devices/lab_pin.sym} 40 780 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 130 780 0 0 {name=R1_4
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 130 750 0 1 {name=l106 sig_type=std_logic lab=n1_4}
C {devices/lab_pin.sym} 130 810 0 1 {name=l107 sig_type=std_logic lab=n1_5}
C {devices/lab_pin.sym} 110 780 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 780 0 0 {name=R1_5
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 750 0 1 {name=l109 sig_type=std_logic lab=n1_5}
C {devices/lab_pin.sym} 200 810 0 1 {name=l110 sig_type=std_logic lab=n1_6}
C {devices/lab_pin.sym} 180 780 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 270 780 0 0 {name=R1_6
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 270 750 0 1 {name=l112 sig_type=std_logic lab=n1_6}
C {devices/lab_pin.sym} 270 810 0 1 {name=l113 sig_type=std_logic lab=n1_7}
C {devices/lab_pin.sym} 250 780 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 340 780 0 0 {name=R1_7
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 750 0 1 {name=l115 sig_type=std_logic lab=n1_7}
C {devices/lab_pin.sym} 340 810 0 1 {name=l116 sig_type=std_logic lab=n1_8}
C {devices/lab_pin.sym} 320 780 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 410 780 0 0 {name=R1_8
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 410 750 0 1 {name=l118 sig_type=std_logic lab=n1_8}
C {devices/lab_pin.sym} 410 810 0 1 {name=l119 sig_type=std_logic lab=n1_9}
C {devices/lab_pin.sym} 390 780 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 780 0 0 {name=R1_9
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 750 0 1 {name=l121 sig_type=std_logic lab=n1_9}
C {devices/lab_pin.sym} 480 810 0 1 {name=l122 sig_type=std_logic lab=n1_10}
C {devices/lab_pin.sym} 460 780 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 550 780 0 0 {name=R1_10
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 550 750 0 1 {name=l124 sig_type=std_logic lab=n1_10}
C {devices/lab_pin.sym} 550 810 0 1 {name=l125 sig_type=std_logic lab=n1_11}
C {devices/lab_pin.sym} 530 780 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 620 780 0 0 {name=R1_11
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 750 0 1 {name=l127 sig_type=std_logic lab=n1_11}
C {devices/lab_pin.sym} 620 810 0 1 {name=l128 sig_type=std_logic lab=n1_12}
C {devices/lab_pin.sym} 600 780 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 690 780 0 0 {name=R1_12
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 690 750 0 1 {name=l130 sig_type=std_logic lab=n1_12}
C {devices/lab_pin.sym} 690 810 0 1 {name=l131 sig_type=std_logic lab=n1_13}
C {devices/lab_pin.sym} 670 780 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 760 780 0 0 {name=R1_13
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 750 0 1 {name=l133 sig_type=std_logic lab=n1_13}
C {devices/lab_pin.sym} 760 810 0 1 {name=l134 sig_type=std_logic lab=n1_14}
C {devices/lab_pin.sym} 740 780 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 830 780 0 0 {name=R1_14
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 830 750 0 1 {name=l136 sig_type=std_logic lab=n1_14}
C {devices/lab_pin.sym} 830 810 0 1 {name=l137 sig_type=std_logic lab=n1_15}
C {devices/lab_pin.sym} 810 780 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 780 0 0 {name=R1_15
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 750 0 1 {name=l139 sig_type=std_logic lab=n1_15}
C {devices/lab_pin.sym} 900 810 0 1 {name=l140 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 880 780 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1030 780 0 0 {name=MS1
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 750 0 1 {name=l142 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 1050 810 0 1 {name=l143 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1050 780 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1010 780 0 0 {name=l145 sig_type=std_logic lab=g1}
T {2 fingers of MS5} 1180 760 0 0 0.18 0.18 {}
T {branch 0: 1 LSB} -160 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -150 1040 0 0 {name=R0_0
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -150 1010 0 1 {name=l148 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -150 1070 0 1 {name=l149 sig_type=std_logic lab=n0_1}
C {devices/lab_pin.sym} -170 1040 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -80 1040 0 0 {name=R0_1
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 1010 0 1 {name=l151 sig_type=std_logic lab=n0_1}
C {devices/lab_pin.sym} -80 1070 0 1 {name=l152 sig_type=std_logic lab=n0_2}
C {devices/lab_pin.sym} -100 1040 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -10 1040 0 0 {name=R0_2
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -10 1010 0 1 {name=l154 sig_type=std_logic lab=n0_2}
C {devices/lab_pin.sym} -10 1070 0 1 {name=l155 sig_type=std_logic lab=n0_3}
C {devices/lab_pin.sym} -30 1040 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 1040 0 0 {name=R0_3
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 1010 0 1 {name=l157 sig_type=std_logic lab=n0_3}
C {devices/lab_pin.sym} 60 1070 0 1 {name=l158 sig_type=std_logic lab=n0_4}
C {devices/lab_pin.sym} 40 1040 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 130 1040 0 0 {name=R0_4
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 130 1010 0 1 {name=l160 sig_type=std_logic lab=n0_4}
C {devices/lab_pin.sym} 130 1070 0 1 {name=l161 sig_type=std_logic lab=n0_5}
C {devices/lab_pin.sym} 110 1040 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1040 0 0 {name=R0_5
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1010 0 1 {name=l163 sig_type=std_logic lab=n0_5}
C {devices/lab_pin.sym} 200 1070 0 1 {name=l164 sig_type=std_logic lab=n0_6}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 270 1040 0 0 {name=R0_6
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 270 1010 0 1 {name=l166 sig_type=std_logic lab=n0_6}
C {devices/lab_pin.sym} 270 1070 0 1 {name=l167 sig_type=std_logic lab=n0_7}
C {devices/lab_pin.sym} 250 1040 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 340 1040 0 0 {name=R0_7
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l169 sig_type=std_logic lab=n0_7}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l170 sig_type=std_logic lab=n0_8}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 410 1040 0 0 {name=R0_8
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 410 1010 0 1 {name=l172 sig_type=std_logic lab=n0_8}
C {devices/lab_pin.sym} 410 1070 0 1 {name=l173 sig_type=std_logic lab=n0_9}
C {devices/lab_pin.sym} 390 1040 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 1040 0 0 {name=R0_9
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 1010 0 1 {name=l175 sig_type=std_logic lab=n0_9}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l176 sig_type=std_logic lab=n0_10}
C {devices/lab_pin.sym} 460 1040 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 550 1040 0 0 {name=R0_10
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 550 1010 0 1 {name=l178 sig_type=std_logic lab=n0_10}
C {devices/lab_pin.sym} 550 1070 0 1 {name=l179 sig_type=std_logic lab=n0_11}
C {devices/lab_pin.sym} 530 1040 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 620 1040 0 0 {name=R0_11
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l181 sig_type=std_logic lab=n0_11}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l182 sig_type=std_logic lab=n0_12}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 690 1040 0 0 {name=R0_12
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 690 1010 0 1 {name=l184 sig_type=std_logic lab=n0_12}
C {devices/lab_pin.sym} 690 1070 0 1 {name=l185 sig_type=std_logic lab=n0_13}
C {devices/lab_pin.sym} 670 1040 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 760 1040 0 0 {name=R0_13
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 1010 0 1 {name=l187 sig_type=std_logic lab=n0_13}
C {devices/lab_pin.sym} 760 1070 0 1 {name=l188 sig_type=std_logic lab=n0_14}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 830 1040 0 0 {name=R0_14
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 830 1010 0 1 {name=l190 sig_type=std_logic lab=n0_14}
C {devices/lab_pin.sym} 830 1070 0 1 {name=l191 sig_type=std_logic lab=n0_15}
C {devices/lab_pin.sym} 810 1040 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 1040 0 0 {name=R0_15
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l193 sig_type=std_logic lab=n0_15}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l194 sig_type=std_logic lab=n0_16}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 970 1040 0 0 {name=R0_16
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 970 1010 0 1 {name=l196 sig_type=std_logic lab=n0_16}
C {devices/lab_pin.sym} 970 1070 0 1 {name=l197 sig_type=std_logic lab=n0_17}
C {devices/lab_pin.sym} 950 1040 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 1040 0 0 {name=R0_17
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l199 sig_type=std_logic lab=n0_17}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l200 sig_type=std_logic lab=n0_18}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1110 1040 0 0 {name=R0_18
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1110 1010 0 1 {name=l202 sig_type=std_logic lab=n0_18}
C {devices/lab_pin.sym} 1110 1070 0 1 {name=l203 sig_type=std_logic lab=n0_19}
C {devices/lab_pin.sym} 1090 1040 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1180 1040 0 0 {name=R0_19
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1180 1010 0 1 {name=l205 sig_type=std_logic lab=n0_19}
C {devices/lab_pin.sym} 1180 1070 0 1 {name=l206 sig_type=std_logic lab=n0_20}
C {devices/lab_pin.sym} 1160 1040 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1250 1040 0 0 {name=R0_20
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1250 1010 0 1 {name=l208 sig_type=std_logic lab=n0_20}
C {devices/lab_pin.sym} 1250 1070 0 1 {name=l209 sig_type=std_logic lab=n0_21}
C {devices/lab_pin.sym} 1230 1040 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 1040 0 0 {name=R0_21
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 1010 0 1 {name=l211 sig_type=std_logic lab=n0_21}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l212 sig_type=std_logic lab=n0_22}
C {devices/lab_pin.sym} 1300 1040 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1390 1040 0 0 {name=R0_22
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1390 1010 0 1 {name=l214 sig_type=std_logic lab=n0_22}
C {devices/lab_pin.sym} 1390 1070 0 1 {name=l215 sig_type=std_logic lab=n0_23}
C {devices/lab_pin.sym} 1370 1040 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1460 1040 0 0 {name=R0_23
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 1010 0 1 {name=l217 sig_type=std_logic lab=n0_23}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l218 sig_type=std_logic lab=n0_24}
C {devices/lab_pin.sym} 1440 1040 0 0 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1530 1040 0 0 {name=R0_24
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1530 1010 0 1 {name=l220 sig_type=std_logic lab=n0_24}
C {devices/lab_pin.sym} 1530 1070 0 1 {name=l221 sig_type=std_logic lab=n0_25}
C {devices/lab_pin.sym} 1510 1040 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1040 0 0 {name=R0_25
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 1010 0 1 {name=l223 sig_type=std_logic lab=n0_25}
C {devices/lab_pin.sym} 1600 1070 0 1 {name=l224 sig_type=std_logic lab=n0_26}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l225 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1670 1040 0 0 {name=R0_26
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1670 1010 0 1 {name=l226 sig_type=std_logic lab=n0_26}
C {devices/lab_pin.sym} 1670 1070 0 1 {name=l227 sig_type=std_logic lab=n0_27}
C {devices/lab_pin.sym} 1650 1040 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1740 1040 0 0 {name=R0_27
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1740 1010 0 1 {name=l229 sig_type=std_logic lab=n0_27}
C {devices/lab_pin.sym} 1740 1070 0 1 {name=l230 sig_type=std_logic lab=n0_28}
C {devices/lab_pin.sym} 1720 1040 0 0 {name=l231 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1810 1040 0 0 {name=R0_28
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1810 1010 0 1 {name=l232 sig_type=std_logic lab=n0_28}
C {devices/lab_pin.sym} 1810 1070 0 1 {name=l233 sig_type=std_logic lab=n0_29}
C {devices/lab_pin.sym} 1790 1040 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1880 1040 0 0 {name=R0_29
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 1010 0 1 {name=l235 sig_type=std_logic lab=n0_29}
C {devices/lab_pin.sym} 1880 1070 0 1 {name=l236 sig_type=std_logic lab=n0_30}
C {devices/lab_pin.sym} 1860 1040 0 0 {name=l237 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1950 1040 0 0 {name=R0_30
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1950 1010 0 1 {name=l238 sig_type=std_logic lab=n0_30}
C {devices/lab_pin.sym} 1950 1070 0 1 {name=l239 sig_type=std_logic lab=n0_31}
C {devices/lab_pin.sym} 1930 1040 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2020 1040 0 0 {name=R0_31
L=32.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 1010 0 1 {name=l241 sig_type=std_logic lab=n0_31}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l242 sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 2000 1040 0 0 {name=l243 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2150 1040 0 0 {name=MS0
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2170 1010 0 1 {name=l244 sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 2170 1070 0 1 {name=l245 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2170 1040 0 1 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2130 1040 0 0 {name=l247 sig_type=std_logic lab=g0}
T {one finger of MS5} 2300 1020 0 0 0.18 0.18 {}
