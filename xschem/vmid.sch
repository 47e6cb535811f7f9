v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -470 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -900 -440 0 0 {name=p3 lab=vmid}
C {devices/opin.sym} -900 -410 0 0 {name=p4 lab=vmid_tia}
T {divider, eight equal segments of 150 kohm} -560 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 -200 0 0 {name=RT1
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 -170 0 1 {name=l2 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 -20 0 0 {name=RB1
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -50 0 1 {name=l4 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -500 10 0 1 {name=l5 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} -520 -20 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -360 -200 0 0 {name=RT2
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -360 -230 0 1 {name=l7 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} -360 -170 0 1 {name=l8 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -360 -20 0 0 {name=RB2
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -360 -50 0 1 {name=l10 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} -360 10 0 1 {name=l11 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} -380 -20 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 -200 0 0 {name=RT3
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -220 -230 0 1 {name=l13 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -220 -170 0 1 {name=l14 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} -240 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 -20 0 0 {name=RB3
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -220 -50 0 1 {name=l16 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} -220 10 0 1 {name=l17 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} -240 -20 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 -200 0 0 {name=RT4
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l19 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l20 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 -20 0 0 {name=RB4
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -50 0 1 {name=l22 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} -80 10 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Narrowest res_high_po gives 1.2 Mohm (1.5 uA) in little area.} 60 -220 0 0 0.18 0.18 {}
T {Equal segments keep vmid at vdd/2 to their matching.} 60 -195 0 0 0.18 0.18 {}
T {filter, poles at 3.2 and 12 kHz} -560 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 220 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=66 spiceprefix=X}
C {devices/lab_pin.sym} -500 190 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -500 250 0 1 {name=l26 sig_type=std_logic lab=tap}
T {120 pF at the tap. Two poles reach 50 dB of ripple rejection at 100 kHz in far less area than one.} -410 210 0 0 0.18 0.18 {}
T {Top plate (met4) on vss, so C2 can sit on it. The tap takes met3, whose substrate capacitance only adds filtering.} -410 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} -500 380 0 0 {name=C2 model=cap_mim_m3_2 W=30 L=30 MF=66 spiceprefix=X}
C {devices/lab_pin.sym} -500 350 0 1 {name=l27 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -500 410 0 1 {name=l28 sig_type=std_logic lab=vss}
T {120 pF on vmid, stacked on C1 with the shared met4 on vss. The kit models m3_2 with the same} -410 370 0 0 0.18 0.18 {}
T {area and edge terms as m3_1, so a stacked unit gives the same capacitance in half the area.} -410 395 0 0 0.18 0.18 {}
T {vmid_tia section, 50 segments of 610 kohm (30.5 Mohm)} -560 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 600 0 0 {name=RF1
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 570 0 1 {name=l29 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -500 630 0 1 {name=l30 sig_type=std_logic lab=tia1}
C {devices/lab_pin.sym} -520 600 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -360 600 0 0 {name=RF2
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -360 570 0 1 {name=l32 sig_type=std_logic lab=tia1}
C {devices/lab_pin.sym} -360 630 0 1 {name=l33 sig_type=std_logic lab=tia2}
C {devices/lab_pin.sym} -380 600 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 600 0 0 {name=RF3
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -220 570 0 1 {name=l35 sig_type=std_logic lab=tia2}
C {devices/lab_pin.sym} -220 630 0 1 {name=l36 sig_type=std_logic lab=tia3}
C {devices/lab_pin.sym} -240 600 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 600 0 0 {name=RF4
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 570 0 1 {name=l38 sig_type=std_logic lab=tia3}
C {devices/lab_pin.sym} -80 630 0 1 {name=l39 sig_type=std_logic lab=tia4}
C {devices/lab_pin.sym} -100 600 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 600 0 0 {name=RF5
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 570 0 1 {name=l41 sig_type=std_logic lab=tia4}
C {devices/lab_pin.sym} 60 630 0 1 {name=l42 sig_type=std_logic lab=tia5}
C {devices/lab_pin.sym} 40 600 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 600 0 0 {name=RF6
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l44 sig_type=std_logic lab=tia5}
C {devices/lab_pin.sym} 200 630 0 1 {name=l45 sig_type=std_logic lab=tia6}
C {devices/lab_pin.sym} 180 600 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 600 0 0 {name=RF7
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 570 0 1 {name=l47 sig_type=std_logic lab=tia6}
C {devices/lab_pin.sym} 340 630 0 1 {name=l48 sig_type=std_logic lab=tia7}
C {devices/lab_pin.sym} 320 600 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 600 0 0 {name=RF8
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 570 0 1 {name=l50 sig_type=std_logic lab=tia7}
C {devices/lab_pin.sym} 480 630 0 1 {name=l51 sig_type=std_logic lab=tia8}
C {devices/lab_pin.sym} 460 600 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 600 0 0 {name=RF9
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 570 0 1 {name=l53 sig_type=std_logic lab=tia8}
C {devices/lab_pin.sym} 620 630 0 1 {name=l54 sig_type=std_logic lab=tia9}
C {devices/lab_pin.sym} 600 600 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 600 0 0 {name=RF10
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 570 0 1 {name=l56 sig_type=std_logic lab=tia9}
C {devices/lab_pin.sym} 760 630 0 1 {name=l57 sig_type=std_logic lab=tia10}
C {devices/lab_pin.sym} 740 600 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 740 0 0 {name=RF11
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 710 0 1 {name=l59 sig_type=std_logic lab=tia10}
C {devices/lab_pin.sym} -500 770 0 1 {name=l60 sig_type=std_logic lab=tia11}
C {devices/lab_pin.sym} -520 740 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -360 740 0 0 {name=RF12
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -360 710 0 1 {name=l62 sig_type=std_logic lab=tia11}
C {devices/lab_pin.sym} -360 770 0 1 {name=l63 sig_type=std_logic lab=tia12}
C {devices/lab_pin.sym} -380 740 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 740 0 0 {name=RF13
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -220 710 0 1 {name=l65 sig_type=std_logic lab=tia12}
C {devices/lab_pin.sym} -220 770 0 1 {name=l66 sig_type=std_logic lab=tia13}
C {devices/lab_pin.sym} -240 740 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 740 0 0 {name=RF14
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 710 0 1 {name=l68 sig_type=std_logic lab=tia13}
C {devices/lab_pin.sym} -80 770 0 1 {name=l69 sig_type=std_logic lab=tia14}
C {devices/lab_pin.sym} -100 740 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 740 0 0 {name=RF15
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 710 0 1 {name=l71 sig_type=std_logic lab=tia14}
C {devices/lab_pin.sym} 60 770 0 1 {name=l72 sig_type=std_logic lab=tia15}
C {devices/lab_pin.sym} 40 740 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 740 0 0 {name=RF16
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 710 0 1 {name=l74 sig_type=std_logic lab=tia15}
C {devices/lab_pin.sym} 200 770 0 1 {name=l75 sig_type=std_logic lab=tia16}
C {devices/lab_pin.sym} 180 740 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 740 0 0 {name=RF17
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 710 0 1 {name=l77 sig_type=std_logic lab=tia16}
C {devices/lab_pin.sym} 340 770 0 1 {name=l78 sig_type=std_logic lab=tia17}
C {devices/lab_pin.sym} 320 740 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 740 0 0 {name=RF18
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 710 0 1 {name=l80 sig_type=std_logic lab=tia17}
C {devices/lab_pin.sym} 480 770 0 1 {name=l81 sig_type=std_logic lab=tia18}
C {devices/lab_pin.sym} 460 740 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 740 0 0 {name=RF19
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 710 0 1 {name=l83 sig_type=std_logic lab=tia18}
C {devices/lab_pin.sym} 620 770 0 1 {name=l84 sig_type=std_logic lab=tia19}
C {devices/lab_pin.sym} 600 740 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 740 0 0 {name=RF20
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 710 0 1 {name=l86 sig_type=std_logic lab=tia19}
C {devices/lab_pin.sym} 760 770 0 1 {name=l87 sig_type=std_logic lab=tia20}
C {devices/lab_pin.sym} 740 740 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 880 0 0 {name=RF21
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 850 0 1 {name=l89 sig_type=std_logic lab=tia20}
C {devices/lab_pin.sym} -500 910 0 1 {name=l90 sig_type=std_logic lab=tia21}
C {devices/lab_pin.sym} -520 880 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -360 880 0 0 {name=RF22
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -360 850 0 1 {name=l92 sig_type=std_logic lab=tia21}
C {devices/lab_pin.sym} -360 910 0 1 {name=l93 sig_type=std_logic lab=tia22}
C {devices/lab_pin.sym} -380 880 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 880 0 0 {name=RF23
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -220 850 0 1 {name=l95 sig_type=std_logic lab=tia22}
C {devices/lab_pin.sym} -220 910 0 1 {name=l96 sig_type=std_logic lab=tia23}
C {devices/lab_pin.sym} -240 880 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 880 0 0 {name=RF24
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 850 0 1 {name=l98 sig_type=std_logic lab=tia23}
C {devices/lab_pin.sym} -80 910 0 1 {name=l99 sig_type=std_logic lab=tia24}
C {devices/lab_pin.sym} -100 880 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 880 0 0 {name=RF25
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 850 0 1 {name=l101 sig_type=std_logic lab=tia24}
C {devices/lab_pin.sym} 60 910 0 1 {name=l102 sig_type=std_logic lab=tia25}
C {devices/lab_pin.sym} 40 880 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 880 0 0 {name=RF26
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 850 0 1 {name=l104 sig_type=std_logic lab=tia25}
C {devices/lab_pin.sym} 200 910 0 1 {name=l105 sig_type=std_logic lab=tia26}
C {devices/lab_pin.sym} 180 880 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 880 0 0 {name=RF27
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 850 0 1 {name=l107 sig_type=std_logic lab=tia26}
C {devices/lab_pin.sym} 340 910 0 1 {name=l108 sig_type=std_logic lab=tia27}
C {devices/lab_pin.sym} 320 880 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 880 0 0 {name=RF28
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 850 0 1 {name=l110 sig_type=std_logic lab=tia27}
C {devices/lab_pin.sym} 480 910 0 1 {name=l111 sig_type=std_logic lab=tia28}
C {devices/lab_pin.sym} 460 880 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 880 0 0 {name=RF29
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 850 0 1 {name=l113 sig_type=std_logic lab=tia28}
C {devices/lab_pin.sym} 620 910 0 1 {name=l114 sig_type=std_logic lab=tia29}
C {devices/lab_pin.sym} 600 880 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 880 0 0 {name=RF30
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 850 0 1 {name=l116 sig_type=std_logic lab=tia29}
C {devices/lab_pin.sym} 760 910 0 1 {name=l117 sig_type=std_logic lab=tia30}
C {devices/lab_pin.sym} 740 880 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 1020 0 0 {name=RF31
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 990 0 1 {name=l119 sig_type=std_logic lab=tia30}
C {devices/lab_pin.sym} -500 1050 0 1 {name=l120 sig_type=std_logic lab=tia31}
C {devices/lab_pin.sym} -520 1020 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -360 1020 0 0 {name=RF32
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -360 990 0 1 {name=l122 sig_type=std_logic lab=tia31}
C {devices/lab_pin.sym} -360 1050 0 1 {name=l123 sig_type=std_logic lab=tia32}
C {devices/lab_pin.sym} -380 1020 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 1020 0 0 {name=RF33
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -220 990 0 1 {name=l125 sig_type=std_logic lab=tia32}
C {devices/lab_pin.sym} -220 1050 0 1 {name=l126 sig_type=std_logic lab=tia33}
C {devices/lab_pin.sym} -240 1020 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 1020 0 0 {name=RF34
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 990 0 1 {name=l128 sig_type=std_logic lab=tia33}
C {devices/lab_pin.sym} -80 1050 0 1 {name=l129 sig_type=std_logic lab=tia34}
C {devices/lab_pin.sym} -100 1020 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 1020 0 0 {name=RF35
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 990 0 1 {name=l131 sig_type=std_logic lab=tia34}
C {devices/lab_pin.sym} 60 1050 0 1 {name=l132 sig_type=std_logic lab=tia35}
C {devices/lab_pin.sym} 40 1020 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1020 0 0 {name=RF36
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 990 0 1 {name=l134 sig_type=std_logic lab=tia35}
C {devices/lab_pin.sym} 200 1050 0 1 {name=l135 sig_type=std_logic lab=tia36}
C {devices/lab_pin.sym} 180 1020 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 1020 0 0 {name=RF37
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 990 0 1 {name=l137 sig_type=std_logic lab=tia36}
C {devices/lab_pin.sym} 340 1050 0 1 {name=l138 sig_type=std_logic lab=tia37}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 1020 0 0 {name=RF38
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 990 0 1 {name=l140 sig_type=std_logic lab=tia37}
C {devices/lab_pin.sym} 480 1050 0 1 {name=l141 sig_type=std_logic lab=tia38}
C {devices/lab_pin.sym} 460 1020 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 1020 0 0 {name=RF39
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 990 0 1 {name=l143 sig_type=std_logic lab=tia38}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l144 sig_type=std_logic lab=tia39}
C {devices/lab_pin.sym} 600 1020 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 1020 0 0 {name=RF40
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 990 0 1 {name=l146 sig_type=std_logic lab=tia39}
C {devices/lab_pin.sym} 760 1050 0 1 {name=l147 sig_type=std_logic lab=tia40}
C {devices/lab_pin.sym} 740 1020 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 1160 0 0 {name=RF41
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 1130 0 1 {name=l149 sig_type=std_logic lab=tia40}
C {devices/lab_pin.sym} -500 1190 0 1 {name=l150 sig_type=std_logic lab=tia41}
C {devices/lab_pin.sym} -520 1160 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -360 1160 0 0 {name=RF42
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -360 1130 0 1 {name=l152 sig_type=std_logic lab=tia41}
C {devices/lab_pin.sym} -360 1190 0 1 {name=l153 sig_type=std_logic lab=tia42}
C {devices/lab_pin.sym} -380 1160 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 1160 0 0 {name=RF43
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -220 1130 0 1 {name=l155 sig_type=std_logic lab=tia42}
C {devices/lab_pin.sym} -220 1190 0 1 {name=l156 sig_type=std_logic lab=tia43}
C {devices/lab_pin.sym} -240 1160 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 1160 0 0 {name=RF44
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 1130 0 1 {name=l158 sig_type=std_logic lab=tia43}
C {devices/lab_pin.sym} -80 1190 0 1 {name=l159 sig_type=std_logic lab=tia44}
C {devices/lab_pin.sym} -100 1160 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 1160 0 0 {name=RF45
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 1130 0 1 {name=l161 sig_type=std_logic lab=tia44}
C {devices/lab_pin.sym} 60 1190 0 1 {name=l162 sig_type=std_logic lab=tia45}
C {devices/lab_pin.sym} 40 1160 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1160 0 0 {name=RF46
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1130 0 1 {name=l164 sig_type=std_logic lab=tia45}
C {devices/lab_pin.sym} 200 1190 0 1 {name=l165 sig_type=std_logic lab=tia46}
C {devices/lab_pin.sym} 180 1160 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 1160 0 0 {name=RF47
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l167 sig_type=std_logic lab=tia46}
C {devices/lab_pin.sym} 340 1190 0 1 {name=l168 sig_type=std_logic lab=tia47}
C {devices/lab_pin.sym} 320 1160 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 1160 0 0 {name=RF48
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 1130 0 1 {name=l170 sig_type=std_logic lab=tia47}
C {devices/lab_pin.sym} 480 1190 0 1 {name=l171 sig_type=std_logic lab=tia48}
C {devices/lab_pin.sym} 460 1160 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 1160 0 0 {name=RF49
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l173 sig_type=std_logic lab=tia48}
C {devices/lab_pin.sym} 620 1190 0 1 {name=l174 sig_type=std_logic lab=tia49}
C {devices/lab_pin.sym} 600 1160 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 1160 0 0 {name=RF50
L=612
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 1130 0 1 {name=l176 sig_type=std_logic lab=tia49}
C {devices/lab_pin.sym} 760 1190 0 1 {name=l177 sig_type=std_logic lab=vmid_tia}
C {devices/lab_pin.sym} 740 1160 0 0 {name=l178 sig_type=std_logic lab=vss}
T {R x C^2 must reach 1.2e-12 ohm F^2 for the TIA noise budget} 900 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 1380 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=56 spiceprefix=X}
C {devices/lab_pin.sym} -500 1350 0 1 {name=l179 sig_type=std_logic lab=vmid_tia}
C {devices/lab_pin.sym} -500 1410 0 1 {name=l180 sig_type=std_logic lab=vss}
T {102 pF between met3 and capm} -410 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} -500 1540 0 0 {name=C4 model=cap_mim_m3_2 W=30 L=30 MF=56 spiceprefix=X}
C {devices/lab_pin.sym} -500 1510 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -500 1570 0 1 {name=l182 sig_type=std_logic lab=vmid_tia}
T {102 pF stacked above C3. Met4 is the shared plate, so c1 of C4 is vmid_tia.} -410 1530 0 0 0.18 0.18 {}
