v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* mirror.sch   low-voltage cascode NMOS mirror 1:4
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=ref}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=casc}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M1
w="tcleval([set ::size(mirror_ref_w)]u)"
l="tcleval([set ::size(mirror_ref_l)]u)"
ng="tcleval([set ::size(mirror_ref_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 220 20 190 {lab=mr}
N 20 280 20 310 {lab=VSS}
N -60 250 -20 250 {lab=ref}
N 20 250 60 250 {lab=VSS}
C {lab_pin.sym} 20 190 1 1 {name=lM1t sig_type=std_logic lab=mr}
C {lab_pin.sym} 20 310 3 1 {name=lM1b sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 250 0 0 {name=lM1g sig_type=std_logic lab=ref}
C {lab_pin.sym} 60 250 2 0 {name=lM1s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M2
w="tcleval([set ::size(mirror_out_w)]u)"
l="tcleval([set ::size(mirror_out_l)]u)"
ng="tcleval([set ::size(mirror_out_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 220 320 190 {lab=mo}
N 320 280 320 310 {lab=VSS}
N 240 250 280 250 {lab=ref}
N 320 250 360 250 {lab=VSS}
C {lab_pin.sym} 320 190 1 1 {name=lM2t sig_type=std_logic lab=mo}
C {lab_pin.sym} 320 310 3 1 {name=lM2b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 250 0 0 {name=lM2g sig_type=std_logic lab=ref}
C {lab_pin.sym} 360 250 2 0 {name=lM2s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3
w="tcleval([set ::size(cascode_ref_w)]u)"
l="tcleval([set ::size(cascode_ref_l)]u)"
ng="tcleval([set ::size(cascode_ref_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=ref}
N 20 30 20 60 {lab=mr}
N -60 0 -20 0 {lab=casc}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 20 -60 1 1 {name=lM3t sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 60 3 1 {name=lM3b sig_type=std_logic lab=mr}
C {lab_pin.sym} -60 0 0 0 {name=lM3g sig_type=std_logic lab=casc}
C {lab_pin.sym} 60 0 2 0 {name=lM3s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M4
w="tcleval([set ::size(cascode_out_w)]u)"
l="tcleval([set ::size(cascode_out_l)]u)"
ng="tcleval([set ::size(cascode_out_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -30 320 -60 {lab=out}
N 320 30 320 60 {lab=mo}
N 240 0 280 0 {lab=casc}
N 320 0 360 0 {lab=VSS}
C {lab_pin.sym} 320 -60 1 1 {name=lM4t sig_type=std_logic lab=out}
C {lab_pin.sym} 320 60 3 1 {name=lM4b sig_type=std_logic lab=mo}
C {lab_pin.sym} 240 0 0 0 {name=lM4g sig_type=std_logic lab=casc}
C {lab_pin.sym} 360 0 2 0 {name=lM4s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M5
w="tcleval([set ::size(mirror_dummy_w)]u)"
l="tcleval([set ::size(mirror_dummy_l)]u)"
ng="tcleval([set ::size(mirror_dummy_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 220 620 190 {lab=VSS}
N 620 280 620 310 {lab=VSS}
N 540 250 580 250 {lab=VSS}
N 620 250 660 250 {lab=VSS}
C {lab_pin.sym} 620 190 1 1 {name=lM5t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 310 3 1 {name=lM5b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 250 0 0 {name=lM5g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 250 2 0 {name=lM5s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M6
w="tcleval([set ::size(cascode_dummy_w)]u)"
l="tcleval([set ::size(cascode_dummy_l)]u)"
ng="tcleval([set ::size(cascode_dummy_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 -30 620 -60 {lab=mo}
N 620 30 620 60 {lab=mo}
N 540 0 580 0 {lab=mo}
N 620 0 660 0 {lab=VSS}
C {lab_pin.sym} 620 -60 1 1 {name=lM6t sig_type=std_logic lab=mo}
C {lab_pin.sym} 620 60 3 1 {name=lM6b sig_type=std_logic lab=mo}
C {lab_pin.sym} 540 0 0 0 {name=lM6g sig_type=std_logic lab=mo}
C {lab_pin.sym} 660 0 2 0 {name=lM6s sig_type=std_logic lab=VSS}
