* three fingers of one device, the middle one drawn the other way round, and a lone device
.subckt pair vdd vss d g s
X0 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.2 as=0.5 ps=3.0 w=2 l=0.5
X1 s g d vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.0 as=0.2 ps=1.2 w=2 l=0.5
X2 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.2 as=1.1k ps=4 w=2 l=0.5
X3 d s vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=1
X4 d s vss sky130_fd_pr__res_high_po_1p41 l=10
C0 d vss 1.5f
.ends
