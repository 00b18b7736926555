v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ota.sch   folded-cascode OTA with its own bias
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {The NMOS input pair M1/M2 sits on the cascoded tail M3/M4.
PMOS sources M5/M6 on cmc feed the folding cascodes M7/M8 and the cascoded NMOS sinks M9-M12.
M13/M14 form a low-voltage cascode reference on ibias.
M16 feeds the vbnc diode M15, and M22 feeds the vbpc diode M21.
The NMOS leg M17/M18 feeds the PMOS reference M19/M20, whose gate is the cmbias output.
M23 starts the bias: with no current, ibias rises and M23 pulls cmbias towards vbnc. Running, its gate lies below vbnc.
outp rises with inp, and raising cmc lowers the output common mode.} -300 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -40 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -10 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 20 0 0 {name=p5 lab=cmc}
C {opin.sym} -300 50 0 0 {name=p6 lab=cmbias}
C {iopin.sym} -300 80 0 0 {name=p7 lab=ibias}
C {iopin.sym} -300 110 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 140 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=M1
w="tcleval([set ::size(ota_in_w)]u)"
l="tcleval([set ::size(ota_in_l)]u)"
ng="tcleval([set ::size(ota_in_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 470 620 440 {lab=sumn}
N 620 530 620 560 {lab=tail}
N 540 500 580 500 {lab=inp}
N 620 500 660 500 {lab=VSS}
C {lab_pin.sym} 620 440 1 1 {name=lM1t sig_type=std_logic lab=sumn}
C {lab_pin.sym} 620 560 3 1 {name=lM1b sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 500 0 0 {name=lM1g sig_type=std_logic lab=inp}
C {lab_pin.sym} 660 500 2 0 {name=lM1s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=M2
w="tcleval([set ::size(ota_in_w)]u)"
l="tcleval([set ::size(ota_in_l)]u)"
ng="tcleval([set ::size(ota_in_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 470 920 440 {lab=sump}
N 920 530 920 560 {lab=tail}
N 840 500 880 500 {lab=inn}
N 920 500 960 500 {lab=VSS}
C {lab_pin.sym} 920 440 1 1 {name=lM2t sig_type=std_logic lab=sump}
C {lab_pin.sym} 920 560 3 1 {name=lM2b sig_type=std_logic lab=tail}
C {lab_pin.sym} 840 500 0 0 {name=lM2g sig_type=std_logic lab=inn}
C {lab_pin.sym} 960 500 2 0 {name=lM2s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 1000 0 0 {name=M3
w="tcleval([set ::size(ota_tail_w)]u)"
l="tcleval([set ::size(ota_tail_l)]u)"
ng="tcleval([set ::size(ota_tail_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 770 970 770 940 {lab=tailm}
N 770 1030 770 1060 {lab=VSS}
N 690 1000 730 1000 {lab=ibias}
N 770 1000 810 1000 {lab=VSS}
C {lab_pin.sym} 770 940 1 1 {name=lM3t sig_type=std_logic lab=tailm}
C {lab_pin.sym} 770 1060 3 1 {name=lM3b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 690 1000 0 0 {name=lM3g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 810 1000 2 0 {name=lM3s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 750 0 0 {name=M4
w="tcleval([set ::size(ota_tailc_w)]u)"
l="tcleval([set ::size(ota_tailc_l)]u)"
ng="tcleval([set ::size(ota_tailc_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 770 720 770 690 {lab=tail}
N 770 780 770 810 {lab=tailm}
N 690 750 730 750 {lab=vbnc}
N 770 750 810 750 {lab=VSS}
C {lab_pin.sym} 770 690 1 1 {name=lM4t sig_type=std_logic lab=tail}
C {lab_pin.sym} 770 810 3 1 {name=lM4b sig_type=std_logic lab=tailm}
C {lab_pin.sym} 690 750 0 0 {name=lM4g sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 810 750 2 0 {name=lM4s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M5
w="tcleval([set ::size(ota_src_w)]u)"
l="tcleval([set ::size(ota_src_l)]u)"
ng="tcleval([set ::size(ota_src_fingers)])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=VDD}
N 20 30 20 60 {lab=sumn}
N -60 0 -20 0 {lab=cmc}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 20 -60 1 1 {name=lM5t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 60 3 1 {name=lM5b sig_type=std_logic lab=sumn}
C {lab_pin.sym} -60 0 0 0 {name=lM5g sig_type=std_logic lab=cmc}
C {lab_pin.sym} 60 0 2 0 {name=lM5s sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M6
w="tcleval([set ::size(ota_src_w)]u)"
l="tcleval([set ::size(ota_src_l)]u)"
ng="tcleval([set ::size(ota_src_fingers)])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -30 320 -60 {lab=VDD}
N 320 30 320 60 {lab=sump}
N 240 0 280 0 {lab=cmc}
N 320 0 360 0 {lab=VDD}
C {lab_pin.sym} 320 -60 1 1 {name=lM6t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 60 3 1 {name=lM6b sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 0 0 0 {name=lM6g sig_type=std_logic lab=cmc}
C {lab_pin.sym} 360 0 2 0 {name=lM6s sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M7
w="tcleval([set ::size(ota_srcc_w)]u)"
l="tcleval([set ::size(ota_srcc_l)]u)"
ng="tcleval([set ::size(ota_srcc_fingers)])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 220 20 190 {lab=sumn}
N 20 280 20 310 {lab=outn}
N -60 250 -20 250 {lab=vbpc}
N 20 250 60 250 {lab=VDD}
C {lab_pin.sym} 20 190 1 1 {name=lM7t sig_type=std_logic lab=sumn}
C {lab_pin.sym} 20 310 3 1 {name=lM7b sig_type=std_logic lab=outn}
C {lab_pin.sym} -60 250 0 0 {name=lM7g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 60 250 2 0 {name=lM7s sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=M8
w="tcleval([set ::size(ota_srcc_w)]u)"
l="tcleval([set ::size(ota_srcc_l)]u)"
ng="tcleval([set ::size(ota_srcc_fingers)])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 220 320 190 {lab=sump}
N 320 280 320 310 {lab=outp}
N 240 250 280 250 {lab=vbpc}
N 320 250 360 250 {lab=VDD}
C {lab_pin.sym} 320 190 1 1 {name=lM8t sig_type=std_logic lab=sump}
C {lab_pin.sym} 320 310 3 1 {name=lM8b sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 250 0 0 {name=lM8g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 360 250 2 0 {name=lM8s sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M9
w="tcleval([set ::size(ota_sinkc_w)]u)"
l="tcleval([set ::size(ota_sinkc_l)]u)"
ng="tcleval([set ::size(ota_sinkc_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 470 20 440 {lab=outn}
N 20 530 20 560 {lab=nsn}
N -60 500 -20 500 {lab=vbnc}
N 20 500 60 500 {lab=VSS}
C {lab_pin.sym} 20 440 1 1 {name=lM9t sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 560 3 1 {name=lM9b sig_type=std_logic lab=nsn}
C {lab_pin.sym} -60 500 0 0 {name=lM9g sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 60 500 2 0 {name=lM9s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=M10
w="tcleval([set ::size(ota_sinkc_w)]u)"
l="tcleval([set ::size(ota_sinkc_l)]u)"
ng="tcleval([set ::size(ota_sinkc_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 470 320 440 {lab=outp}
N 320 530 320 560 {lab=nsp}
N 240 500 280 500 {lab=vbnc}
N 320 500 360 500 {lab=VSS}
C {lab_pin.sym} 320 440 1 1 {name=lM10t sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 560 3 1 {name=lM10b sig_type=std_logic lab=nsp}
C {lab_pin.sym} 240 500 0 0 {name=lM10g sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 360 500 2 0 {name=lM10s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=M11
w="tcleval([set ::size(ota_sink_w)]u)"
l="tcleval([set ::size(ota_sink_l)]u)"
ng="tcleval([set ::size(ota_sink_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 720 20 690 {lab=nsn}
N 20 780 20 810 {lab=VSS}
N -60 750 -20 750 {lab=ibias}
N 20 750 60 750 {lab=VSS}
C {lab_pin.sym} 20 690 1 1 {name=lM11t sig_type=std_logic lab=nsn}
C {lab_pin.sym} 20 810 3 1 {name=lM11b sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 750 0 0 {name=lM11g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 60 750 2 0 {name=lM11s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=M12
w="tcleval([set ::size(ota_sink_w)]u)"
l="tcleval([set ::size(ota_sink_l)]u)"
ng="tcleval([set ::size(ota_sink_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 720 320 690 {lab=nsp}
N 320 780 320 810 {lab=VSS}
N 240 750 280 750 {lab=ibias}
N 320 750 360 750 {lab=VSS}
C {lab_pin.sym} 320 690 1 1 {name=lM12t sig_type=std_logic lab=nsp}
C {lab_pin.sym} 320 810 3 1 {name=lM12b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 750 0 0 {name=lM12g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 360 750 2 0 {name=lM12s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=M13
w="tcleval([set ::size(ota_refc_w)]u)"
l="tcleval([set ::size(ota_refc_l)]u)"
ng="tcleval([set ::size(ota_refc_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 470 1220 440 {lab=ibias}
N 1220 530 1220 560 {lab=nb}
N 1140 500 1180 500 {lab=vbnc}
N 1220 500 1260 500 {lab=VSS}
C {lab_pin.sym} 1220 440 1 1 {name=lM13t sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 560 3 1 {name=lM13b sig_type=std_logic lab=nb}
C {lab_pin.sym} 1140 500 0 0 {name=lM13g sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1260 500 2 0 {name=lM13s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=M14
w="tcleval([set ::size(ota_ref_w)]u)"
l="tcleval([set ::size(ota_ref_l)]u)"
ng="tcleval([set ::size(ota_ref_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 720 1220 690 {lab=nb}
N 1220 780 1220 810 {lab=VSS}
N 1140 750 1180 750 {lab=ibias}
N 1220 750 1260 750 {lab=VSS}
C {lab_pin.sym} 1220 690 1 1 {name=lM14t sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 810 3 1 {name=lM14b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 750 0 0 {name=lM14g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1260 750 2 0 {name=lM14s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=M15
w="tcleval([set ::size(ota_vbnc_w)]u)"
l="tcleval([set ::size(ota_vbnc_l)]u)"
ng="tcleval([set ::size(ota_vbnc_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1520 720 1520 690 {lab=vbnc}
N 1520 780 1520 810 {lab=VSS}
N 1440 750 1480 750 {lab=vbnc}
N 1520 750 1560 750 {lab=VSS}
C {lab_pin.sym} 1520 690 1 1 {name=lM15t sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1520 810 3 1 {name=lM15b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 750 0 0 {name=lM15g sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1560 750 2 0 {name=lM15s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M16
w="tcleval([set ::size(ota_pfeed_w)]u)"
l="tcleval([set ::size(ota_pfeed_l)]u)"
ng="tcleval([set ::size(ota_pfeed_fingers)])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1520 -30 1520 -60 {lab=VDD}
N 1520 30 1520 60 {lab=vbnc}
N 1440 0 1480 0 {lab=cmbias}
N 1520 0 1560 0 {lab=VDD}
C {lab_pin.sym} 1520 -60 1 1 {name=lM16t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 60 3 1 {name=lM16b sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1440 0 0 0 {name=lM16g sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 1560 0 2 0 {name=lM16s sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=M17
w="tcleval([set ::size(ota_nlegc_w)]u)"
l="tcleval([set ::size(ota_nlegc_l)]u)"
ng="tcleval([set ::size(ota_nlegc_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 470 1820 440 {lab=cmbias}
N 1820 530 1820 560 {lab=nl}
N 1740 500 1780 500 {lab=vbnc}
N 1820 500 1860 500 {lab=VSS}
C {lab_pin.sym} 1820 440 1 1 {name=lM17t sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 1820 560 3 1 {name=lM17b sig_type=std_logic lab=nl}
C {lab_pin.sym} 1740 500 0 0 {name=lM17g sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1860 500 2 0 {name=lM17s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 750 0 0 {name=M18
w="tcleval([set ::size(ota_nleg_w)]u)"
l="tcleval([set ::size(ota_nleg_l)]u)"
ng="tcleval([set ::size(ota_nleg_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 720 1820 690 {lab=nl}
N 1820 780 1820 810 {lab=VSS}
N 1740 750 1780 750 {lab=ibias}
N 1820 750 1860 750 {lab=VSS}
C {lab_pin.sym} 1820 690 1 1 {name=lM18t sig_type=std_logic lab=nl}
C {lab_pin.sym} 1820 810 3 1 {name=lM18b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 750 0 0 {name=lM18g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1860 750 2 0 {name=lM18s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=M19
w="tcleval([set ::size(ota_prefc_w)]u)"
l="tcleval([set ::size(ota_prefc_l)]u)"
ng="tcleval([set ::size(ota_prefc_fingers)])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 220 1820 190 {lab=pr}
N 1820 280 1820 310 {lab=cmbias}
N 1740 250 1780 250 {lab=vbpc}
N 1820 250 1860 250 {lab=VDD}
C {lab_pin.sym} 1820 190 1 1 {name=lM19t sig_type=std_logic lab=pr}
C {lab_pin.sym} 1820 310 3 1 {name=lM19b sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 1740 250 0 0 {name=lM19g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1860 250 2 0 {name=lM19s sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M20
w="tcleval([set ::size(ota_pref_w)]u)"
l="tcleval([set ::size(ota_pref_l)]u)"
ng="tcleval([set ::size(ota_pref_fingers)])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 -30 1820 -60 {lab=VDD}
N 1820 30 1820 60 {lab=pr}
N 1740 0 1780 0 {lab=cmbias}
N 1820 0 1860 0 {lab=VDD}
C {lab_pin.sym} 1820 -60 1 1 {name=lM20t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 60 3 1 {name=lM20b sig_type=std_logic lab=pr}
C {lab_pin.sym} 1740 0 0 0 {name=lM20g sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 1860 0 2 0 {name=lM20s sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M21
w="tcleval([set ::size(ota_vbpc_w)]u)"
l="tcleval([set ::size(ota_vbpc_l)]u)"
ng="tcleval([set ::size(ota_vbpc_fingers)])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2120 -30 2120 -60 {lab=VDD}
N 2120 30 2120 60 {lab=vbpc}
N 2040 0 2080 0 {lab=vbpc}
N 2120 0 2160 0 {lab=VDD}
C {lab_pin.sym} 2120 -60 1 1 {name=lM21t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 60 3 1 {name=lM21b sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2040 0 0 0 {name=lM21g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2160 0 2 0 {name=lM21s sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 750 0 0 {name=M22
w="tcleval([set ::size(ota_nfeed_w)]u)"
l="tcleval([set ::size(ota_nfeed_l)]u)"
ng="tcleval([set ::size(ota_nfeed_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2120 720 2120 690 {lab=vbpc}
N 2120 780 2120 810 {lab=VSS}
N 2040 750 2080 750 {lab=ibias}
N 2120 750 2160 750 {lab=VSS}
C {lab_pin.sym} 2120 690 1 1 {name=lM22t sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2120 810 3 1 {name=lM22b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 750 0 0 {name=lM22g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2160 750 2 0 {name=lM22s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 750 0 0 {name=M23
w="tcleval([set ::size(ota_start_w)]u)"
l="tcleval([set ::size(ota_start_l)]u)"
ng="tcleval([set ::size(ota_start_fingers)])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 720 2420 690 {lab=cmbias}
N 2420 780 2420 810 {lab=vbnc}
N 2340 750 2380 750 {lab=ibias}
N 2420 750 2460 750 {lab=VSS}
C {lab_pin.sym} 2420 690 1 1 {name=lM23t sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 2420 810 3 1 {name=lM23b sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2340 750 0 0 {name=lM23g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2460 750 2 0 {name=lM23s sig_type=std_logic lab=VSS}
