v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* guard_ring_ptap.sym   p-tap guard ring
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
L 4 -60 -20 60 -20 {}
L 4 -60 0 60 0 {}
L 4 -60 -20 -60 0 {}
L 4 60 -20 60 0 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
T {VSS} -55 -14 0 0 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 15 0 0 0.25 0.25 {hcenter=true}
