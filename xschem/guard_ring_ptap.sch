v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* guard_ring_ptap.sch   p-tap guard ring, a wire on VSS
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VSS}
