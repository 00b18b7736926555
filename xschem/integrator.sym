v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* integrator.sym   low-power SC integrator, Ns = 2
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
L 4 -80 -20 80 -20 {}
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vinp dir=inout}
T {vinp} -75 -4 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vinn dir=inout}
T {vinn} -75 16 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vdacp dir=inout}
T {vdacp} -75 36 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vdacn dir=inout}
T {vdacn} -75 56 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcm dir=inout}
T {vcm} -75 76 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out}
T {outp} 75 -4 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
T {outn} 75 16 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=p1 dir=in}
T {p1} 75 36 0 1 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=p1b dir=in}
T {p1b} 75 56 0 1 0.2 0.2 {}
L 7 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=p1d dir=in}
T {p1d} 75 76 0 1 0.2 0.2 {}
L 7 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=p1db dir=in}
T {p1db} 75 96 0 1 0.2 0.2 {}
L 7 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=p2 dir=in}
T {p2} 75 116 0 1 0.2 0.2 {}
L 7 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=p2b dir=in}
T {p2b} 75 136 0 1 0.2 0.2 {}
L 7 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=p2d dir=in}
T {p2d} 75 156 0 1 0.2 0.2 {}
L 7 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=p2db dir=in}
T {p2db} 75 176 0 1 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ibias dir=inout}
T {ibias} -75 96 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VDD dir=inout}
T {VDD} -75 116 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VSS dir=inout}
T {VSS} -75 136 0 0 0.2 0.2 {}
T {@symname} -40 205 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
