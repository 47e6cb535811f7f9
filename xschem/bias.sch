v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -470 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -900 -440 0 0 {name=p3 lab=ib_tia}
C {devices/opin.sym} -900 -410 0 0 {name=p4 lab=ib_ph}
C {devices/opin.sym} -900 -380 0 0 {name=p5 lab=ib_drv}
T {core mirror, cascoded} -560 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -380 0 0 {name=M3
W=32
L=8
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
C {devices/lab_pin.sym} -480 -410 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 -380 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -480 -350 0 1 {name=l3 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -480 -380 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {32/8 lvt keeps Vsg under 0.95 V at ss, -40 C} -410 -390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -280 0 0 {name=MC3
W=32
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
C {devices/lab_pin.sym} -480 -310 0 1 {name=l5 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -520 -280 0 0 {name=l6 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -480 -280 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {diode side cascode, matches MC4 to MC7} -410 -290 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -500 -180 0 0 {name=R3
L=108
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -210 0 1 {name=l9 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -500 -150 0 1 {name=l10 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} -520 -180 0 0 {name=l11 sig_type=std_logic lab=vss}
T {I x R3 of 0.20 to 0.33 V sets Vsd of M3 to M7} -410 -190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -380 0 0 {name=M4
W=32
L=8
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
C {devices/lab_pin.sym} 320 -410 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l14 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -280 0 0 {name=MC4
W=32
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
C {devices/lab_pin.sym} 320 -310 0 1 {name=l16 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l17 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l18 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {cascode keeps vdd off the drain of M4} 390 -330 0 0 0.18 0.18 {}
T {beta multiplier, K = 8} -560 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -120 0 0 {name=R2
L=60
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -150 0 1 {name=l20 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l21 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l22 sig_type=std_logic lab=vss}
T {lifts nc so M1 and M2 keep 0.13 V or more of Vds} 390 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MC1
W=20
L=2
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l23 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 280 0 0 0 {name=l24 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 320 30 0 1 {name=l25 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {MC1 and MC2 match, so d1 and d2 sit together} 390 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M1
W=20
L=4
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
C {devices/lab_pin.sym} 320 90 0 1 {name=l27 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 280 120 0 0 {name=l28 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 320 150 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 120 0 1 {name=l30 sig_type=std_logic lab=vss}
T {unit device, near weak inversion at 10 uA so Ib ~ n Ut ln(8) / R1} 390 110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 0 0 0 {name=MC2
W=20
L=2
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
C {devices/lab_pin.sym} -480 -30 0 1 {name=l31 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} -520 0 0 0 {name=l32 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} -480 30 0 1 {name=l33 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -480 0 0 1 {name=l34 sig_type=std_logic lab=vss}
T {cascode takes the ripple on pc off the M2 drains} -410 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 300 0 0 {name=M2a
W=20
L=4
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
C {devices/lab_pin.sym} -480 270 0 1 {name=l35 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -520 300 0 0 {name=l36 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -480 330 0 1 {name=l37 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} -480 300 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -360 300 0 0 {name=M2b
W=20
L=4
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
C {devices/lab_pin.sym} -340 270 0 1 {name=l39 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -380 300 0 0 {name=l40 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -340 330 0 1 {name=l41 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} -340 300 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -220 300 0 0 {name=M2c
W=20
L=4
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
C {devices/lab_pin.sym} -200 270 0 1 {name=l43 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -240 300 0 0 {name=l44 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -200 330 0 1 {name=l45 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} -200 300 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -80 300 0 0 {name=M2d
W=20
L=4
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
C {devices/lab_pin.sym} -60 270 0 1 {name=l47 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -100 300 0 0 {name=l48 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -60 330 0 1 {name=l49 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} -60 300 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 300 0 0 {name=M2e
W=20
L=4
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
C {devices/lab_pin.sym} 80 270 0 1 {name=l51 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 40 300 0 0 {name=l52 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 80 330 0 1 {name=l53 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 80 300 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M2f
W=20
L=4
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
C {devices/lab_pin.sym} 220 270 0 1 {name=l55 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l56 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 220 330 0 1 {name=l57 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 220 300 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=M2g
W=20
L=4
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
C {devices/lab_pin.sym} 360 270 0 1 {name=l59 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 320 300 0 0 {name=l60 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 360 330 0 1 {name=l61 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 360 300 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=M2h
W=20
L=4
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
C {devices/lab_pin.sym} 500 270 0 1 {name=l63 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 460 300 0 0 {name=l64 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 500 330 0 1 {name=l65 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 500 300 0 1 {name=l66 sig_type=std_logic lab=vss}
T {M2a to M2h are eight separate copies of M1, so the ratio carries its mismatch} -500 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -500 480 0 0 {name=R1
L=37.85
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 450 0 1 {name=l67 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} -500 510 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 480 0 0 {name=l69 sig_type=std_logic lab=vss}
T {about 9 kohm for 10 uA at tt, wide body for matching} -410 470 0 0 0.18 0.18 {}
T {start-up} 840 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=MS3
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l72 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {weak pull-up, below 1 uA at every corner} 990 -390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=MS2
W=5
L=4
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
C {devices/lab_pin.sym} 920 -270 0 1 {name=l74 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l75 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l77 sig_type=std_logic lab=vss}
T {pulls st low once ng carries current} 990 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MS1
W=0.42
L=1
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
C {devices/lab_pin.sym} 920 -130 0 1 {name=l78 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l79 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l80 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l81 sig_type=std_logic lab=vss}
T {kicks pg down and nc up from the zero state, off once st is low} 990 -110 0 0 0.18 0.18 {}
T {outputs, 10 uA each} 840 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 120 0 0 {name=M5
W=32
L=8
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
C {devices/lab_pin.sym} 920 90 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 120 0 0 {name=l83 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 150 0 1 {name=l84 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 920 120 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 220 0 0 {name=MC5
W=32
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
C {devices/lab_pin.sym} 920 190 0 1 {name=l86 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 880 220 0 0 {name=l87 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 920 250 0 1 {name=l88 sig_type=std_logic lab=ib_tia}
C {devices/lab_pin.sym} 920 220 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 120 0 0 {name=M6
W=32
L=8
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
C {devices/lab_pin.sym} 1080 90 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 120 0 0 {name=l91 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1080 150 0 1 {name=l92 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1080 120 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 220 0 0 {name=MC6
W=32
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
C {devices/lab_pin.sym} 1080 190 0 1 {name=l94 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1040 220 0 0 {name=l95 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1080 250 0 1 {name=l96 sig_type=std_logic lab=ib_ph}
C {devices/lab_pin.sym} 1080 220 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 120 0 0 {name=M7
W=32
L=8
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
C {devices/lab_pin.sym} 1240 90 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l99 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1240 150 0 1 {name=l100 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 1240 120 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 220 0 0 {name=MC7
W=32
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
C {devices/lab_pin.sym} 1240 190 0 1 {name=l102 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l103 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1240 250 0 1 {name=l104 sig_type=std_logic lab=ib_drv}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {M5 to M7 copy M3, MC5 to MC7 copy MC3. Cascoded for supply rejection} 900 290 0 0 0.18 0.18 {}
