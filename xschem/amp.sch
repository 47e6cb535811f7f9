v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1700 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1700 -670 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1700 -640 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -1700 -610 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -1700 -580 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -1700 -550 0 0 {name=p6 lab=out}
T {Two-stage amplifier with cascode compensation for the phase stage and driver} -1700 -900 0 0 0.35 0.35 {}
T {Cascoded lvt pair into a pmos mirror, then a class-AB output whose quiescent current is set by the} -1700 -860 0 0 0.2 0.2 {}
T {translinear loops MDP1-MDP2-MFP-MP and MDN1-MDN2-MFN-MN. About 0.46 mA at tt with ib = 10 uA.} -1700 -835 0 0 0.2 0.2 {}
T {All pmos are lvt. The standard pfet needs over 1 V of vsg at ss and -40 C, which does not fit at 1.62 V.} -1700 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -200 0 0 {name=MB0
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -230 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -1420 -200 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -1380 -170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1380 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib diode, 10 uA in. Wide so that every
mirror keeps 0.1 V of vdsat at ss and -40
C} -1420 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 100 0 0 {name=MNR
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 70 0 1 {name=l5 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} -1420 100 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -1380 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1380 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 uA into MPR through MNRC} -1420 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1400 350 0 0 {name=MNRC
W=80
L=0.5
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
C {devices/lab_pin.sym} -1380 320 0 1 {name=l128 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -1420 350 0 0 {name=l129 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -1380 380 0 1 {name=l130 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} -1380 350 0 1 {name=l131 sig_type=std_logic lab=vss}
T {cascode on MNR. Without it pb moves by
7 mV per volt of vdd ripple, through MNR's
drain. Wide lvt, so MNR keeps 0.07 V over
vdsat at ff and 105 C} -1420 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1400 -500 0 0 {name=MPR
W=16
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -470 0 1 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -1420 -500 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -1380 -530 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1380 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pmos reference diode, 10 uA} -1420 -455 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -850 400 0 0 {name=MT
W=88
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -830 370 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -870 400 0 0 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -830 430 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -830 400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {tail, 11 x ib = 110 uA. Keeps 0.07 V above
vdsat at ss and -40 C} -870 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 200 0 0 {name=M1
W=60
L=1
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
C {devices/lab_pin.sym} -980 170 0 1 {name=l17 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -1020 200 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -980 230 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -980 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {lvt pair near weak inversion, 55 uA each,
gm 1 mS for 9.5 nV/rtHz. The area sets the
20 kHz flicker corner. Eight fingers each, so
that the drawn pair runs ABBABAAB by finger
pairs} -1020 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -650 200 0 0 {name=M2
W=60
L=1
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
C {devices/lab_pin.sym} -630 170 0 1 {name=l21 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -670 200 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -630 230 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -630 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 0 0 0 {name=M1C
W=60
L=0.5
nf=6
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
C {devices/lab_pin.sym} -980 -30 0 1 {name=l25 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -1020 0 0 0 {name=l26 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -980 30 0 1 {name=l27 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -980 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cascodes, about 10 dB more first-stage
gain. M2C also carries CC's current} -1020 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1200 580 0 0 {name=RS1 L=48 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1200 550 0 1 {name=l132 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -1200 610 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1220 580 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -1000 580 0 0 {name=RS2 L=48 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1000 550 0 1 {name=l135 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -1000 610 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1020 580 0 0 {name=l137 sig_type=std_logic lab=vss}
T {11 kohm each, so the cascodes carry 55 uA more at tt and
M2C's gm is twice the pair's. Above gm(M2C) / CC the loop
gain flattens near gm1 / gm(M2C), which sets the gain
margin (about 13 dB in the phase stage). Resistors rather
than nfet sinks, which would be as noisy as the pair} -960 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -650 0 0 0 {name=M2C
W=60
L=0.5
nf=6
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
C {devices/lab_pin.sym} -630 -30 0 1 {name=l29 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -670 0 0 0 {name=l30 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -630 30 0 1 {name=l31 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -630 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 200 0 0 {name=MCD
W=0.42
L=2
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
C {devices/lab_pin.sym} -360 170 0 1 {name=l33 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -400 200 0 0 {name=l34 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -360 230 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -360 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {narrow diode on the tail, so vcas follows
the input common mode and M1, M2 keep
about 0.3 V} -400 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -200 0 0 {name=MPC
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -360 -170 0 1 {name=l37 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -400 -200 0 0 {name=l38 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -360 -230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -360 -200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {5 uA into MCD} -400 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -300 0 0 {name=M3
W=144
L=2
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -980 -270 0 1 {name=l41 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -1020 -300 0 0 {name=l42 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -980 -330 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {mirror, 106 uA at tt with RS1. W/L 72 so
that vdsat stays near 0.33 V at ff and 105 C,
where gp is only 0.54 V below vdd. L = 2 for
A0 and supply rejection} -1020 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -650 -300 0 0 {name=M4
W=144
L=2
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -630 -270 0 1 {name=l45 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -670 -300 0 0 {name=l46 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -630 -330 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -630 -300 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -450 0 0 {name=MTOP
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -420 0 1 {name=l49 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -120 -450 0 0 {name=l50 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -80 -480 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -450 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {5 uA into the floating pair. Long, so its
gm and noise stay small} -120 -405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -150 0 0 {name=MFP
W=20
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l53 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l55 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l56 sig_type=std_logic lab=gp}
T {floating pmos at the density of MDP2. Well
tied to its source like MDP2} -120 -105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 150 0 0 {name=MFN
W=5
L=0.35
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
C {devices/lab_pin.sym} -80 120 0 1 {name=l57 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -120 150 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -80 180 0 1 {name=l59 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -80 150 0 1 {name=l60 sig_type=std_logic lab=vss}
T {floating nmos at the density of MDN2} -120 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 450 0 0 {name=MBOT
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 420 0 1 {name=l61 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -120 450 0 0 {name=l62 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -80 480 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 450 0 1 {name=l64 sig_type=std_logic lab=vss}
T {5 uA out of the floating pair} -120 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -450 0 0 {name=MDP1
W=18
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -420 0 1 {name=l65 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 330 -450 0 0 {name=l66 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 370 -480 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 370 -450 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {MP / 11 at 10 uA, so the loop gives about
200 uA quiescent at tt} 330 -405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -250 0 0 {name=MDP2
W=40
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -220 0 1 {name=l69 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 330 -250 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 370 -280 0 1 {name=l71 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 370 -250 0 1 {name=l72 sig_type=std_logic lab=sp1}
T {well tied to its source, which takes about
0.1 V off the stack so that MNP stays
saturated at 1.62 V and -40 C} 330 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -50 0 0 {name=MNP
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -80 0 1 {name=l73 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 330 -50 0 0 {name=l74 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 370 -20 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 370 -50 0 1 {name=l76 sig_type=std_logic lab=vss}
T {10 uA through the p stack} 330 -5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 50 0 0 {name=MPN
W=16
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 80 0 1 {name=l77 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 780 50 0 0 {name=l78 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 20 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 50 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {10 uA through the n stack} 780 95 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=MDN2
W=10
L=0.35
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
C {devices/lab_pin.sym} 820 220 0 1 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 780 250 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 280 0 1 {name=l83 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 820 250 0 1 {name=l84 sig_type=std_logic lab=vss}
T {same density as MFN} 780 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 450 0 0 {name=MDN1
W=7
L=1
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
C {devices/lab_pin.sym} 820 420 0 1 {name=l85 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 780 450 0 0 {name=l86 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 820 480 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 450 0 1 {name=l88 sig_type=std_logic lab=vss}
T {MN / 11 at 10 uA} 780 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -250 0 0 {name=MP
W=200
L=1
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l89 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l90 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {output pmos, 200 uA at tt. L = 1 gives 30
dB into the 18 kohm load} 1280 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 250 0 0 {name=MN
W=80
L=1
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
C {devices/lab_pin.sym} 1320 220 0 1 {name=l93 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l94 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l96 sig_type=std_logic lab=vss}
T {output nmos, same current} 1280 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -700 0 0 {name=CC model=cap_mim_m3_1 W=22.42 L=22.42 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -730 0 1 {name=l97 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1000 -670 0 1 {name=l98 sig_type=std_logic lab=out}
T {4.1 pF into the cascode source c2, not gp, so gp stays referred to vdd
and no ripple current flows through CC. Sized for 60 degrees on the driver
at ff and 105 C. Bottom plate on out. Four units, because the kit's
MIM PCell stops at 30 um a side} 1020 -710 0 0 0.15 0.15 {}
