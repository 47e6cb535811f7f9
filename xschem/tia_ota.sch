v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -860 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -400 -780 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -740 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -400 -700 0 0 {name=p6 lab=out}
T {Bias} -260 -980 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -880 0 0 {name=MB0
W=20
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
C {devices/lab_pin.sym} -180 -910 0 1 {name=l7 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -180 -850 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -880 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 -880 0 0 {name=l10 sig_type=std_logic lab=ib}
T {10 uA diode at 1 uA/sq, pin 0.57 to 0.69 V} -50 -900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -720 0 0 {name=MB1
W=20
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
C {devices/lab_pin.sym} -180 -750 0 1 {name=l11 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} -180 -690 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -720 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 -720 0 0 {name=l14 sig_type=std_logic lab=ib}
T {copy of MB0, cascoded by MB1C} -50 -740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -560 0 0 {name=MP0
W=20
L=2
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
C {devices/lab_pin.sym} -180 -530 0 1 {name=l15 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} -180 -590 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -560 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -560 0 0 {name=l18 sig_type=std_logic lab=vbp}
T {one 35th of M3} -50 -580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -400 0 0 {name=MPR
W=40
L=1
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
C {devices/lab_pin.sym} -180 -370 0 1 {name=l19 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l20 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l22 sig_type=std_logic lab=vcp}
T {M5 density, so MP0 sees the Vds of M3} -50 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -240 0 0 {name=MSC
W=20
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
C {devices/lab_pin.sym} -180 -270 0 1 {name=l23 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -180 -210 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -240 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 -240 0 0 {name=l26 sig_type=std_logic lab=ib}
T {copy of MB0} -50 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -80 0 0 {name=MCP
W=40
L=1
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
C {devices/lab_pin.sym} -180 -50 0 1 {name=l27 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l28 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -80 0 0 {name=l30 sig_type=std_logic lab=vcp}
T {M5 density} -50 -100 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 80 0 0 {name=MCP2
W=4.5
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
C {devices/lab_pin.sym} -180 110 0 1 {name=l31 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} -180 50 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 80 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 80 0 0 {name=l34 sig_type=std_logic lab=vcp}
T {triode, puts 0.26 to 0.37 V across M3} -50 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 240 0 0 {name=MSN
W=20
L=2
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
C {devices/lab_pin.sym} -180 270 0 1 {name=l35 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -180 210 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 240 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 240 0 0 {name=l38 sig_type=std_logic lab=vbp}
T {copy of MP0} -50 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 400 0 0 {name=MCN
W=0.5
L=0.7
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
C {devices/lab_pin.sym} -180 370 0 1 {name=l39 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -180 430 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 400 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 400 0 0 {name=l42 sig_type=std_logic lab=vcn}
T {14 uA/sq, holds y1 and y2 near 0.23 V} -50 380 0 0 0.18 0.18 {}
T {Input pair} 740 -980 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -880 0 0 {name=M1
W=1600
L=1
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
C {devices/lab_pin.sym} 820 -910 0 1 {name=l43 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 820 -850 0 1 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -880 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -880 0 0 {name=l46 sig_type=std_logic lab=inn}
T {weak inversion for gm, 1600 um2 keeps its own flicker corner under 10 kHz} 950 -900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -720 0 0 {name=M2
W=1600
L=1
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
C {devices/lab_pin.sym} 820 -750 0 1 {name=l47 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 820 -690 0 1 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -720 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -720 0 0 {name=l50 sig_type=std_logic lab=inp}
T {matches M1} 950 -740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -560 0 0 {name=M0
W=1200
L=2
nf=24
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
C {devices/lab_pin.sym} 820 -590 0 1 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l54 sig_type=std_logic lab=ib}
T {60 x MB0 = 0.6 mA, 0.1 V Vdsat for the 0.25 V tail at ss -40 C} 950 -580 0 0 0.18 0.18 {}
T {Folded cascode} 740 -380 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -280 0 0 {name=M3
W=700
L=2
nf=14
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
C {devices/lab_pin.sym} 820 -250 0 1 {name=l55 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l58 sig_type=std_logic lab=vbp}
T {0.34 mA, regular Vt and long L for low gm and high ro} 950 -300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=M4
W=700
L=2
nf=14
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
C {devices/lab_pin.sym} 820 -90 0 1 {name=l59 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l62 sig_type=std_logic lab=vbp}
T {matches M3} 950 -140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 40 0 0 {name=M5
W=200
L=1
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
C {devices/lab_pin.sym} 820 70 0 1 {name=l63 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 10 0 1 {name=l64 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 820 40 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 40 0 0 {name=l66 sig_type=std_logic lab=vcp}
T {50 uA, wide for 0.13 V Vdsat at ff 105 C} 950 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=M6
W=200
L=1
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
C {devices/lab_pin.sym} 820 230 0 1 {name=l67 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 820 170 0 1 {name=l68 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 820 200 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l70 sig_type=std_logic lab=vcp}
T {matches M5} 950 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 360 0 0 {name=M9
W=25
L=0.5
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
C {devices/lab_pin.sym} 820 330 0 1 {name=l71 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 390 0 1 {name=l72 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 820 360 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 360 0 0 {name=l74 sig_type=std_logic lab=vcn}
T {cascode, 1 uA/sq} 950 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 520 0 0 {name=M10
W=25
L=0.5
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
C {devices/lab_pin.sym} 820 490 0 1 {name=l75 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 820 550 0 1 {name=l76 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 820 520 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 520 0 0 {name=l78 sig_type=std_logic lab=vcn}
T {matches M9} 950 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 680 0 0 {name=M7
W=50
L=1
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
C {devices/lab_pin.sym} 820 650 0 1 {name=l79 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 820 710 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 680 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 680 0 0 {name=l82 sig_type=std_logic lab=x}
T {lvt: nfet_01v8 here set a 70 kHz flicker corner} 950 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 840 0 0 {name=M8
W=50
L=1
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
C {devices/lab_pin.sym} 820 810 0 1 {name=l83 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 820 870 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 840 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 840 0 0 {name=l86 sig_type=std_logic lab=x}
T {matches M7} 950 820 0 0 0.18 0.18 {}
T {Class-AB control} 1740 -980 0 0 0.35 0.35 {}
T {MP with MA and MN with MB close translinear loops against the diode stacks,} 1740 -940 0 0 0.18 0.18 {}
T {so the quiescent current follows the MPD1 and MND1 ratios.} 1740 -915 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -840 0 0 {name=MA
W=200
L=0.5
nf=5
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
C {devices/lab_pin.sym} 1820 -810 0 1 {name=l87 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l88 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1820 -840 0 1 {name=l89 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1780 -840 0 0 {name=l90 sig_type=std_logic lab=vga}
T {own well on a, 0.06 uA/sq, keeps 0.18 V across it at ss -40 C} 1950 -860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -680 0 0 {name=MB
W=8
L=0.5
nf=5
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
C {devices/lab_pin.sym} 1820 -710 0 1 {name=l91 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l92 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -680 0 0 {name=l94 sig_type=std_logic lab=vgb}
T {1.5 uA/sq, its gm about equals that of MA} 1950 -700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -520 0 0 {name=MPD1
W=6
L=1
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
C {devices/lab_pin.sym} 1820 -490 0 1 {name=l95 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 1820 -550 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -520 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -520 0 0 {name=l98 sig_type=std_logic lab=pa1}
T {one finger of MP} 1950 -540 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -360 0 0 {name=MPD2
W=80
L=0.5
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
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l99 sig_type=std_logic lab=vga}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l100 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 1820 -360 0 1 {name=l101 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 1780 -360 0 0 {name=l102 sig_type=std_logic lab=vga}
T {two fingers of MA} 1950 -380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MSA
W=20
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
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l103 sig_type=std_logic lab=vga}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l106 sig_type=std_logic lab=ib}
T {copy of MB0} 1950 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -40 0 0 {name=MSB
W=20
L=2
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
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l107 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l110 sig_type=std_logic lab=vbp}
T {copy of MP0} 1950 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 120 0 0 {name=MND2
W=3.2
L=0.5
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
C {devices/lab_pin.sym} 1820 90 0 1 {name=l111 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l112 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l114 sig_type=std_logic lab=vgb}
T {two fingers of MB} 1950 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 280 0 0 {name=MND1
W=10
L=0.5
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
C {devices/lab_pin.sym} 1820 250 0 1 {name=l115 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 280 0 0 {name=l118 sig_type=std_logic lab=na1}
T {one finger of MN} 1950 260 0 0 0.18 0.18 {}
T {Output and compensation} 2740 -980 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -880 0 0 {name=MP
W=264
L=1
nf=44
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
C {devices/lab_pin.sym} 2820 -850 0 1 {name=l119 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2820 -910 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -880 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 -880 0 0 {name=l122 sig_type=std_logic lab=a}
T {44 x MPD1, 0.49 mA at tt; L = 1 keeps 0.56 V Vsg at ff 105 C, the room for M4 and M6} 2950 -900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -720 0 0 {name=MN
W=440
L=0.5
nf=44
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
C {devices/lab_pin.sym} 2820 -750 0 1 {name=l123 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2820 -690 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -720 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 -720 0 0 {name=l126 sig_type=std_logic lab=b}
T {44 x MND1} 2950 -740 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -380 0 0 {name=CC1 model=cap_mim_m3_1 W=43.6 L=43.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -410 0 1 {name=l130 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 2800 -350 0 1 {name=l131 sig_type=std_logic lab=out}
T {3.8 pF into the cascode source, so the MP gate stays on vdd; bottom plate on out} 2900 -400 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -200 0 0 {name=RZ2
L=1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 -230 0 1 {name=l132 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2800 -170 0 1 {name=l133 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l134 sig_type=std_logic lab=vss}
T {0.45 kohm with heads; damps the MN loop for an open input} 2900 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -40 0 0 {name=CC2 model=cap_mim_m3_1 W=43.6 L=43.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -70 0 1 {name=l135 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2800 -10 0 1 {name=l136 sig_type=std_logic lab=out}
T {3.8 pF Miller on MN, whose gate is referred to vss anyway} 2900 -60 0 0 0.18 0.18 {}
T {Pair cascodes} 3740 -980 0 0 0.35 0.35 {}
T {Hold the pair's drains on the tail, so d1 and d2, which follow vdd, reach neither input} 3740 -940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -880 0 0 {name=M1C
W=200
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
C {devices/lab_pin.sym} 3820 -910 0 1 {name=l137 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3820 -850 0 1 {name=l138 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 3820 -880 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3780 -880 0 0 {name=l140 sig_type=std_logic lab=vcas}
T {L = 1 for gm ro near 90} 3950 -900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -720 0 0 {name=M2C
W=200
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
C {devices/lab_pin.sym} 3820 -750 0 1 {name=l141 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3820 -690 0 1 {name=l142 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 3820 -720 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3780 -720 0 0 {name=l144 sig_type=std_logic lab=vcas}
T {matches M1C} 3950 -740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -560 0 0 {name=MCD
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
C {devices/lab_pin.sym} 3820 -590 0 1 {name=l145 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 3820 -530 0 1 {name=l146 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3820 -560 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3780 -560 0 0 {name=l148 sig_type=std_logic lab=vcas}
T {diode on the tail, 12 uA/sq, pd1 and pd2 about 0.15 V above it} 3950 -580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -400 0 0 {name=MPC
W=5
L=2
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
C {devices/lab_pin.sym} 3820 -430 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 -370 0 1 {name=l150 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 3820 -400 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3780 -400 0 0 {name=l152 sig_type=std_logic lab=vbp}
T {one quarter of MP0, 2.5 uA} 3950 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -240 0 0 {name=MB1C
W=20
L=0.5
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
C {devices/lab_pin.sym} 3820 -270 0 1 {name=l153 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3820 -210 0 1 {name=l154 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 3820 -240 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3780 -240 0 0 {name=l156 sig_type=std_logic lab=vcn}
T {MB1 current no longer follows vbp} 3950 -260 0 0 0.18 0.18 {}
