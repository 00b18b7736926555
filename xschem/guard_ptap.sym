v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* guard_ptap.sym   hv NMOS inside a p-tap guard ring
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
L 4 -60 -40 60 -40 {}
L 4 -60 0 60 0 {}
L 4 -60 -40 -60 0 {}
L 4 60 -40 60 0 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d dir=inout}
T {d} -55 -34 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=g dir=in}
T {g} -55 -14 0 0 0.2 0.2 {}
L 7 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=s dir=inout}
T {s} 55 -34 0 1 0.2 0.2 {}
L 7 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VSS dir=inout}
T {VSS} 55 -14 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 15 0 0 0.25 0.25 {hcenter=true}
