v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -500 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -900 -470 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -900 -440 0 0 {name=p3 lab=well}
C {devices/iopin.sym} -900 -410 0 0 {name=p4 lab=vss}
C {devices/ipin.sym} -900 -380 0 0 {name=p5 lab=p3}
C {devices/ipin.sym} -900 -350 0 0 {name=p6 lab=p2}
C {devices/ipin.sym} -900 -320 0 0 {name=p7 lab=p1}
C {devices/ipin.sym} -900 -290 0 0 {name=p8 lab=p0}
T {bank units, 5.28 x 5.28 um cap_mim_m3_1 (59 fF), one instance each} -560 -330 0 0 0.25 0.25 {}
T {c0 (capm) on a, c1 (met3 bottom plate) on the switched node} -560 -300 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -180 0 0 {name=C0 model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -210 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -500 -150 0 1 {name=l2 sig_type=std_logic lab=sw0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 -180 0 0 {name=C1a model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -280 -210 0 1 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -280 -150 0 1 {name=l4 sig_type=std_logic lab=sw1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 -180 0 0 {name=C1b model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 -210 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -140 -150 0 1 {name=l6 sig_type=std_logic lab=sw1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -180 0 0 {name=C2a model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -210 0 1 {name=l7 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 80 -150 0 1 {name=l8 sig_type=std_logic lab=sw2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -180 0 0 {name=C2b model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l10 sig_type=std_logic lab=sw2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -180 0 0 {name=C2c model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -210 0 1 {name=l11 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 360 -150 0 1 {name=l12 sig_type=std_logic lab=sw2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -180 0 0 {name=C2d model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l14 sig_type=std_logic lab=sw2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -180 0 0 {name=C3a model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l15 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l16 sig_type=std_logic lab=sw3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -180 0 0 {name=C3b model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -210 0 1 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 860 -150 0 1 {name=l18 sig_type=std_logic lab=sw3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -180 0 0 {name=C3c model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=l19 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=l20 sig_type=std_logic lab=sw3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -180 0 0 {name=C3d model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -210 0 1 {name=l21 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1140 -150 0 1 {name=l22 sig_type=std_logic lab=sw3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -180 0 0 {name=C3e model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -210 0 1 {name=l23 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1280 -150 0 1 {name=l24 sig_type=std_logic lab=sw3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -180 0 0 {name=C3f model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l25 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l26 sig_type=std_logic lab=sw3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -180 0 0 {name=C3g model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -210 0 1 {name=l27 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l28 sig_type=std_logic lab=sw3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -180 0 0 {name=C3h model=cap_mim_m3_1 W=5.28 L=5.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -210 0 1 {name=l29 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1700 -150 0 1 {name=l30 sig_type=std_logic lab=sw3}
T {bit switches, active low} -560 0 0 0 0.25 0.25 {}
T {A low pin puts its units between a and b. A high pin parks them on vss.} -560 30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 140 0 0 {name=MP0
W=16
L=0.35
nf=8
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
C {devices/lab_pin.sym} -480 110 0 1 {name=l31 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -520 140 0 0 {name=l32 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} -480 170 0 1 {name=l33 sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} -480 140 0 1 {name=l34 sig_type=std_logic lab=well}
C {sky130_fd_pr/nfet_01v8.sym} -500 300 0 0 {name=MN0
W=1
L=0.5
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
C {devices/lab_pin.sym} -480 270 0 1 {name=l35 sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} -520 300 0 0 {name=l36 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} -480 330 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 300 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 140 0 0 {name=MP1
W=32
L=0.35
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
C {devices/lab_pin.sym} -60 110 0 1 {name=l39 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -100 140 0 0 {name=l40 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -60 170 0 1 {name=l41 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} -60 140 0 1 {name=l42 sig_type=std_logic lab=well}
C {sky130_fd_pr/nfet_01v8.sym} -80 300 0 0 {name=MN1
W=2
L=0.5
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
C {devices/lab_pin.sym} -60 270 0 1 {name=l43 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} -100 300 0 0 {name=l44 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -60 330 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 300 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 140 0 0 {name=MP2
W=64
L=0.35
nf=32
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
C {devices/lab_pin.sym} 360 110 0 1 {name=l47 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 320 140 0 0 {name=l48 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 360 170 0 1 {name=l49 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 360 140 0 1 {name=l50 sig_type=std_logic lab=well}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=MN2
W=4
L=0.5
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
C {devices/lab_pin.sym} 360 270 0 1 {name=l51 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 320 300 0 0 {name=l52 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 360 330 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 300 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 140 0 0 {name=MP3
W=128
L=0.35
nf=64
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
C {devices/lab_pin.sym} 780 110 0 1 {name=l55 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 740 140 0 0 {name=l56 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 780 170 0 1 {name=l57 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 780 140 0 1 {name=l58 sig_type=std_logic lab=well}
C {sky130_fd_pr/nfet_01v8.sym} 760 300 0 0 {name=MN3
W=8
L=0.5
nf=2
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
C {devices/lab_pin.sym} 780 270 0 1 {name=l59 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 740 300 0 0 {name=l60 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 780 330 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 300 0 1 {name=l62 sig_type=std_logic lab=vss}
T {MP has 16 um of lvt width per unit in 2 um fingers, so each group adds under 0.01 degrees at 100 kHz} -500 380 0 0 0.18 0.18 {}
T {with 0.81 V of gate drive at ss, 1.62 V, -40 C. The source sits at vdd/2, so only lvt turns on.} -500 405 0 0 0.18 0.18 {}
T {Wells on well, which the phase stage ties to vmid: on vdd they coupled ripple into b (36 dB).} -500 455 0 0 0.18 0.18 {}
T {MN has 1 um per unit to park the bottom plates on vss. L = 0.5 cuts its leakage out of b at 105 C.} -500 430 0 0 0.18 0.18 {}
