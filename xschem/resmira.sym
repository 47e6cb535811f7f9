v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include resmira.spice"
}
V {}
S {}
E {}
B 4 -90 -100 90 100 {}
L 4 -110 -80 -90 -80 {}
T {vdd} -85 -86 0 0 0.15 0.15 {}
L 4 -110 -60 -90 -60 {}
T {vss} -85 -66 0 0 0.15 0.15 {}
L 4 -110 -40 -90 -40 {}
T {iin} -85 -46 0 0 0.15 0.15 {}
L 4 -110 -20 -90 -20 {}
T {g5} -85 -26 0 0 0.15 0.15 {}
L 4 -110 0 -90 0 {}
T {g4} -85 -6 0 0 0.15 0.15 {}
L 4 -110 20 -90 20 {}
T {g3} -85 14 0 0 0.15 0.15 {}
L 4 -110 40 -90 40 {}
T {g2} -85 34 0 0 0.15 0.15 {}
L 4 -110 60 -90 60 {}
T {g1} -85 54 0 0 0.15 0.15 {}
L 4 -110 80 -90 80 {}
T {g0} -85 74 0 0 0.15 0.15 {}
L 4 90 -80 110 -80 {}
T {out} 85 -86 0 1 0.15 0.15 {}
L 4 90 -60 110 -60 {}
T {p3} 85 -66 0 1 0.15 0.15 {}
L 4 90 -40 110 -40 {}
T {p2} 85 -46 0 1 0.15 0.15 {}
L 4 90 -20 110 -20 {}
T {p1} 85 -26 0 1 0.15 0.15 {}
L 4 90 0 110 0 {}
T {p0} 85 -6 0 1 0.15 0.15 {}
B 5 -112.5 -82.5 -107.5 -77.5 {name=vdd dir=inout}
B 5 -112.5 -62.5 -107.5 -57.5 {name=vss dir=inout}
B 5 -112.5 -42.5 -107.5 -37.5 {name=iin dir=in}
B 5 107.5 -82.5 112.5 -77.5 {name=out dir=out}
B 5 -112.5 -22.5 -107.5 -17.5 {name=g5 dir=in}
B 5 -112.5 -2.5 -107.5 2.5 {name=g4 dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=g3 dir=in}
B 5 -112.5 37.5 -107.5 42.5 {name=g2 dir=in}
B 5 -112.5 57.5 -107.5 62.5 {name=g1 dir=in}
B 5 -112.5 77.5 -107.5 82.5 {name=g0 dir=in}
B 5 107.5 -62.5 112.5 -57.5 {name=p3 dir=in}
B 5 107.5 -42.5 112.5 -37.5 {name=p2 dir=in}
B 5 107.5 -22.5 112.5 -17.5 {name=p1 dir=in}
B 5 107.5 -2.5 112.5 2.5 {name=p0 dir=in}
T {@symname} -90 -130 0 0 0.25 0.25 {}
T {@name} -90 105 0 0 0.2 0.2 {}
