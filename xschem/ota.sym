v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ota.sym   folded-cascode OTA with its own bias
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
L 4 -80 -120 80 -120 {}
L 4 -80 -20 80 -20 {}
L 4 -80 -120 -80 -20 {}
L 4 80 -120 80 -20 {}
L 7 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=inp dir=in}
T {inp} -75 -114 0 0 0.2 0.2 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inn dir=in}
T {inn} -75 -94 0 0 0.2 0.2 {}
L 7 80 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=outp dir=out}
T {outp} 75 -114 0 1 0.2 0.2 {}
L 7 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=outn dir=out}
T {outn} 75 -94 0 1 0.2 0.2 {}
L 7 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=cmc dir=in}
T {cmc} -75 -74 0 0 0.2 0.2 {}
L 7 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=cmbias dir=out}
T {cmbias} 75 -74 0 1 0.2 0.2 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ibias dir=inout}
T {ibias} -75 -54 0 0 0.2 0.2 {}
L 7 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VDD dir=inout}
T {VDD} 75 -54 0 1 0.2 0.2 {}
L 7 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VSS dir=inout}
T {VSS} 75 -34 0 1 0.2 0.2 {}
T {@symname} 0 -150 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -5 0 0 0.25 0.25 {hcenter=true}
