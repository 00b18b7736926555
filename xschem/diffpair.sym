v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* diffpair.sym   differential pair with end dummies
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
L 4 -60 0 60 0 {}
L 4 -60 -60 -60 0 {}
L 4 60 -60 60 0 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ga dir=in}
T {ga} -55 -54 0 0 0.2 0.2 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=gb dir=in}
T {gb} -55 -34 0 0 0.2 0.2 {}
L 7 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=da dir=inout}
T {da} 55 -54 0 1 0.2 0.2 {}
L 7 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=db dir=inout}
T {db} 55 -34 0 1 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=s dir=inout}
T {s} -55 -14 0 0 0.2 0.2 {}
L 7 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VSS dir=inout}
T {VSS} 55 -14 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 15 0 0 0.25 0.25 {hcenter=true}
