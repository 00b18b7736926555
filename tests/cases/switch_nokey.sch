v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* switch_nokey.sch   switch with a size key that does not exist
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=clkb}
C {iopin.sym} -300 20 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
w="tcleval([set ::size(switch_nmos_nokey)]u)"
l="tcleval([set ::size(switch_nmos_l)]u)"
ng="tcleval([set ::size(switch_nmos_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=b}
N 20 30 20 60 {lab=a}
N -60 0 -20 0 {lab=clk}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 20 -60 1 1 {name=lM1t sig_type=std_logic lab=b}
C {lab_pin.sym} 20 60 3 1 {name=lM1b sig_type=std_logic lab=a}
C {lab_pin.sym} -60 0 0 0 {name=lM1g sig_type=std_logic lab=clk}
C {lab_pin.sym} 60 0 2 0 {name=lM1s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2
w="tcleval([set ::size(switch_pmos_w)]u)"
l="tcleval([set ::size(switch_pmos_l)]u)"
ng="tcleval([set ::size(switch_pmos_fingers)])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -30 320 -60 {lab=a}
N 320 30 320 60 {lab=b}
N 240 0 280 0 {lab=clkb}
N 320 0 360 0 {lab=VDD}
C {lab_pin.sym} 320 -60 1 1 {name=lM2t sig_type=std_logic lab=a}
C {lab_pin.sym} 320 60 3 1 {name=lM2b sig_type=std_logic lab=b}
C {lab_pin.sym} 240 0 0 0 {name=lM2g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 360 0 2 0 {name=lM2s sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M3
w="tcleval([set ::size(switch_dummy_nmos_w)]u)"
l="tcleval([set ::size(switch_dummy_nmos_l)]u)"
ng="tcleval([set ::size(switch_dummy_nmos_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 220 20 190 {lab=b}
N 20 280 20 310 {lab=b}
N -60 250 -20 250 {lab=clkb}
N 20 250 60 250 {lab=VSS}
C {lab_pin.sym} 20 190 1 1 {name=lM3t sig_type=std_logic lab=b}
C {lab_pin.sym} 20 310 3 1 {name=lM3b sig_type=std_logic lab=b}
C {lab_pin.sym} -60 250 0 0 {name=lM3g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 60 250 2 0 {name=lM3s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=M4
w="tcleval([set ::size(switch_dummy_pmos_w)]u)"
l="tcleval([set ::size(switch_dummy_pmos_l)]u)"
ng="tcleval([set ::size(switch_dummy_pmos_fingers)])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 220 320 190 {lab=b}
N 320 280 320 310 {lab=b}
N 240 250 280 250 {lab=clk}
N 320 250 360 250 {lab=VDD}
C {lab_pin.sym} 320 190 1 1 {name=lM4t sig_type=std_logic lab=b}
C {lab_pin.sym} 320 310 3 1 {name=lM4b sig_type=std_logic lab=b}
C {lab_pin.sym} 240 250 0 0 {name=lM4g sig_type=std_logic lab=clk}
C {lab_pin.sym} 360 250 2 0 {name=lM4s sig_type=std_logic lab=VDD}
