v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* guard_ring_nwell.sch   n-tap ring in an n-well, a wire on VDD
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
