v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ns_cap.sym   series-parallel Ns cell, Ns = 2
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 120 60 120 {}
L 4 -60 -60 -60 120 {}
L 4 60 -60 60 120 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vin dir=inout}
T {vin} -55 -54 0 0 0.2 0.2 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdac dir=inout}
T {vdac} -55 -34 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vcm dir=inout}
T {vcm} -55 -14 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=out dir=inout}
T {out} -55 6 0 0 0.2 0.2 {}
L 7 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=p1 dir=in}
T {p1} 55 -54 0 1 0.2 0.2 {}
L 7 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=p1b dir=in}
T {p1b} 55 -34 0 1 0.2 0.2 {}
L 7 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=p1d dir=in}
T {p1d} 55 -14 0 1 0.2 0.2 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=p1db dir=in}
T {p1db} 55 6 0 1 0.2 0.2 {}
L 7 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=p2 dir=in}
T {p2} 55 26 0 1 0.2 0.2 {}
L 7 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=p2b dir=in}
T {p2b} 55 46 0 1 0.2 0.2 {}
L 7 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=p2d dir=in}
T {p2d} 55 66 0 1 0.2 0.2 {}
L 7 60 90 80 90 {}
B 5 77.5 87.5 82.5 92.5 {name=p2db dir=in}
T {p2db} 55 86 0 1 0.2 0.2 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=VDD dir=inout}
T {VDD} -55 86 0 0 0.2 0.2 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VSS dir=inout}
T {VSS} -55 106 0 0 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 135 0 0 0.25 0.25 {hcenter=true}
