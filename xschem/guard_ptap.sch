v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* guard_ptap.sch   hv NMOS inside a p-tap guard ring
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=g}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=s}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
w="tcleval([set ::size(guard_ptap_nmos_w)]u)"
l="tcleval([set ::size(guard_ptap_nmos_l)]u)"
ng="tcleval([set ::size(guard_ptap_nmos_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=d}
N 20 30 20 60 {lab=s}
N -60 0 -20 0 {lab=g}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 20 -60 1 1 {name=lM1t sig_type=std_logic lab=d}
C {lab_pin.sym} 20 60 3 1 {name=lM1b sig_type=std_logic lab=s}
C {lab_pin.sym} -60 0 0 0 {name=lM1g sig_type=std_logic lab=g}
C {lab_pin.sym} 60 0 2 0 {name=lM1s sig_type=std_logic lab=VSS}
C {guard_ring_ptap.sym} 300 0 0 0 {name=x1}
N 220 -10 200 -10 {lab=VSS}
C {lab_pin.sym} 200 -10 0 0 {name=lring sig_type=std_logic lab=VSS}
