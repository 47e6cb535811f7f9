v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -320 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -500 -280 0 0 {name=p4 lab=vmid_tia}
C {devices/iopin.sym} -500 -240 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -500 -200 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -500 -160 0 0 {name=p7 lab=fb}
C {devices/ipin.sym} -500 -120 0 0 {name=p8 lab=g5}
C {devices/ipin.sym} -500 -80 0 0 {name=p9 lab=g4}
C {devices/ipin.sym} -500 -40 0 0 {name=p10 lab=g3}
C {devices/ipin.sym} -500 0 0 0 {name=p11 lab=g2}
C {devices/ipin.sym} -500 40 0 0 {name=p12 lab=g1}
C {devices/ipin.sym} -500 80 0 0 {name=p13 lab=g0}
C {tia_ota.sym} 0 -200 0 0 {name=xota}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 -220 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l16 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -100 -180 0 0 {name=l17 sig_type=std_logic lab=vmid_tia}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 100 -240 0 1 {name=l19 sig_type=std_logic lab=out}
T {vmid_tia reaches the M2 gate only} -80 -320 0 0 0.18 0.18 {}
C {tia_ladder.sym} 0 200 0 0 {name=xladder}
C {devices/lab_pin.sym} 100 140 0 1 {name=l20 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 100 160 0 1 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -100 140 0 0 {name=l22 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} -100 160 0 0 {name=l23 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} -100 180 0 0 {name=l24 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} -100 200 0 0 {name=l25 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} -100 220 0 0 {name=l26 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -100 240 0 0 {name=l27 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} -100 260 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CF model=cap_mim_m3_1 W=28.2 L=28.2 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 230 0 1 {name=l30 sig_type=std_logic lab=fb}
T {32 pF: balances the open input against a 330 pF coil with C_in; bottom plate on fb} 500 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CIN1 model=cap_mim_m3_1 W=28 L=28 MF=42 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 1 {name=l31 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 430 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 560 0 0 {name=CIN2 model=cap_mim_m3_2 W=28 L=28 MF=42 spiceprefix=X}
C {devices/lab_pin.sym} 400 530 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 590 0 1 {name=l34 sig_type=std_logic lab=inn}
T {C_in, 139 pF stacked: an open input sees a feedback factor near the bench coil's} 500 380 0 0 0.18 0.18 {}
T {inn on metal 4 between two vss plates, returned at the TIA's own vss tap} 500 540 0 0 0.18 0.18 {}
