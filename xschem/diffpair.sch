v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* diffpair.sch   differential pair with end dummies
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=ga}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=gb}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=da}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=db}
C {iopin.sym} -300 20 0 0 {name=p5 lab=s}
C {iopin.sym} -300 50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
w="tcleval([set ::size(pair_w)]u)"
l="tcleval([set ::size(pair_l)]u)"
ng="tcleval([set ::size(pair_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=da}
N 20 30 20 60 {lab=s}
N -60 0 -20 0 {lab=ga}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 20 -60 1 1 {name=lM1t sig_type=std_logic lab=da}
C {lab_pin.sym} 20 60 3 1 {name=lM1b sig_type=std_logic lab=s}
C {lab_pin.sym} -60 0 0 0 {name=lM1g sig_type=std_logic lab=ga}
C {lab_pin.sym} 60 0 2 0 {name=lM1s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2
w="tcleval([set ::size(pair_w)]u)"
l="tcleval([set ::size(pair_l)]u)"
ng="tcleval([set ::size(pair_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -30 320 -60 {lab=db}
N 320 30 320 60 {lab=s}
N 240 0 280 0 {lab=gb}
N 320 0 360 0 {lab=VSS}
C {lab_pin.sym} 320 -60 1 1 {name=lM2t sig_type=std_logic lab=db}
C {lab_pin.sym} 320 60 3 1 {name=lM2b sig_type=std_logic lab=s}
C {lab_pin.sym} 240 0 0 0 {name=lM2g sig_type=std_logic lab=gb}
C {lab_pin.sym} 360 0 2 0 {name=lM2s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M3
w="tcleval([set ::size(pair_dummy_w)]u)"
l="tcleval([set ::size(pair_dummy_l)]u)"
ng="tcleval([set ::size(pair_dummy_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 220 20 190 {lab=s}
N 20 280 20 310 {lab=s}
N -60 250 -20 250 {lab=s}
N 20 250 60 250 {lab=VSS}
C {lab_pin.sym} 20 190 1 1 {name=lM3t sig_type=std_logic lab=s}
C {lab_pin.sym} 20 310 3 1 {name=lM3b sig_type=std_logic lab=s}
C {lab_pin.sym} -60 250 0 0 {name=lM3g sig_type=std_logic lab=s}
C {lab_pin.sym} 60 250 2 0 {name=lM3s sig_type=std_logic lab=VSS}
