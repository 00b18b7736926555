v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* mirror.sym   low-voltage cascode NMOS mirror 1:4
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
L 4 -60 -20 60 -20 {}
L 4 -60 -60 -60 -20 {}
L 4 60 -60 60 -20 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ref dir=inout}
T {ref} -55 -54 0 0 0.2 0.2 {}
L 7 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=out dir=inout}
T {out} 55 -54 0 1 0.2 0.2 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=casc dir=in}
T {casc} -55 -34 0 0 0.2 0.2 {}
L 7 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VSS dir=inout}
T {VSS} 55 -34 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -5 0 0 0.25 0.25 {hcenter=true}
