v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* cap_array.sym   unit-capacitor array test cell, one side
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
L 4 -60 20 60 20 {}
L 4 -60 -60 -60 20 {}
L 4 60 -60 60 20 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=cs1_top dir=inout}
T {cs1_top} -55 -54 0 0 0.2 0.2 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=cs1_bot dir=inout}
T {cs1_bot} -55 -34 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=cs2_top dir=inout}
T {cs2_top} -55 -14 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=cs2_bot dir=inout}
T {cs2_bot} -55 6 0 0 0.2 0.2 {}
L 7 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=ci_top dir=inout}
T {ci_top} 55 -54 0 1 0.2 0.2 {}
L 7 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=ci_bot dir=inout}
T {ci_bot} 55 -34 0 1 0.2 0.2 {}
L 7 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VSS dir=inout}
T {VSS} 55 -14 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 35 0 0 0.25 0.25 {hcenter=true}
