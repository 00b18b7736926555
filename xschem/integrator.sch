v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* integrator.sch   low-power SC integrator, Ns = 2
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Each Ns cell moves Ns(vin - vdac) Cs/Ns^2 from its virtual ground on phase 2.
C1-C4 are CI, two units of the Ns cell's size per side, from vgp to outp and from vgn to outn.
The SC CMFB couples the outputs to cmc through C5/C6. C7/C8 are charged to vcm - cmbias on phase 2
and placed between the outputs and cmc on phase 1. The cmc-side switches open first, and their
dummies sit on cmc, which takes most of their channel charge.} -300 -500 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vinp}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vinn}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vdacp}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vdacn}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vcm}
C {opin.sym} -300 -50 0 0 {name=p6 lab=outp}
C {opin.sym} -300 -20 0 0 {name=p7 lab=outn}
C {ipin.sym} -300 10 0 0 {name=p8 lab=p1}
C {ipin.sym} -300 40 0 0 {name=p9 lab=p1b}
C {ipin.sym} -300 70 0 0 {name=p10 lab=p1d}
C {ipin.sym} -300 100 0 0 {name=p11 lab=p1db}
C {ipin.sym} -300 130 0 0 {name=p12 lab=p2}
C {ipin.sym} -300 160 0 0 {name=p13 lab=p2b}
C {ipin.sym} -300 190 0 0 {name=p14 lab=p2d}
C {ipin.sym} -300 220 0 0 {name=p15 lab=p2db}
C {iopin.sym} -300 250 0 0 {name=p16 lab=ibias}
C {iopin.sym} -300 280 0 0 {name=p17 lab=VDD}
C {iopin.sym} -300 310 0 0 {name=p18 lab=VSS}
C {ns_cap.sym} 0 0 0 0 {name=XNSP}
C {lab_pin.sym} -80 -50 0 0 {name=l1 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -80 -30 0 0 {name=l2 sig_type=std_logic lab=vdacp}
C {lab_pin.sym} -80 -10 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -80 10 0 0 {name=l4 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -80 90 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 110 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -50 2 0 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} 80 -30 2 0 {name=l8 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 80 -10 2 0 {name=l9 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 80 10 2 0 {name=l10 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 80 30 2 0 {name=l11 sig_type=std_logic lab=p2}
C {lab_pin.sym} 80 50 2 0 {name=l12 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 80 70 2 0 {name=l13 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 80 90 2 0 {name=l14 sig_type=std_logic lab=p2db}
C {ns_cap.sym} 400 0 0 0 {name=XNSN}
C {lab_pin.sym} 320 -50 0 0 {name=l15 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 320 -30 0 0 {name=l16 sig_type=std_logic lab=vdacn}
C {lab_pin.sym} 320 -10 0 0 {name=l17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 10 0 0 {name=l18 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 320 90 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 110 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -50 2 0 {name=l21 sig_type=std_logic lab=p1}
C {lab_pin.sym} 480 -30 2 0 {name=l22 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 480 -10 2 0 {name=l23 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 480 10 2 0 {name=l24 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 480 30 2 0 {name=l25 sig_type=std_logic lab=p2}
C {lab_pin.sym} 480 50 2 0 {name=l26 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 480 70 2 0 {name=l27 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 480 90 2 0 {name=l28 sig_type=std_logic lab=p2db}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1
model=cap_cmim
w="tcleval([set ::size(int_ci_w)]u)"
l="tcleval([set ::size(int_ci_w)]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 270 0 0 {name=l29 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 0 330 0 0 {name=l30 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 150 300 0 0 {name=C2
model=cap_cmim
w="tcleval([set ::size(int_ci_w)]u)"
l="tcleval([set ::size(int_ci_w)]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 150 270 0 0 {name=l31 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 150 330 0 0 {name=l32 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C3
model=cap_cmim
w="tcleval([set ::size(int_ci_w)]u)"
l="tcleval([set ::size(int_ci_w)]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 270 0 0 {name=l33 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 400 330 0 0 {name=l34 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 550 300 0 0 {name=C4
model=cap_cmim
w="tcleval([set ::size(int_ci_w)]u)"
l="tcleval([set ::size(int_ci_w)]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 550 270 0 0 {name=l35 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 550 330 0 0 {name=l36 sig_type=std_logic lab=outn}
C {ota.sym} 900 0 0 0 {name=XOTA}
C {lab_pin.sym} 800 -110 0 0 {name=l37 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 800 -90 0 0 {name=l38 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 800 -70 0 0 {name=l39 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 800 -50 0 0 {name=l40 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1000 -110 2 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 -90 2 0 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 -70 2 0 {name=l43 sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 1000 -50 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -30 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C5
model=cap_cmim
w="tcleval([set ::size(cmfb_cap_w)]u)"
l="tcleval([set ::size(cmfb_cap_w)]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 570 0 0 {name=l46 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 630 0 0 {name=l47 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 150 600 0 0 {name=C6
model=cap_cmim
w="tcleval([set ::size(cmfb_cap_w)]u)"
l="tcleval([set ::size(cmfb_cap_w)]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 150 570 0 0 {name=l48 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 150 630 0 0 {name=l49 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C7
model=cap_cmim
w="tcleval([set ::size(cmfb_cap_w)]u)"
l="tcleval([set ::size(cmfb_cap_w)]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 570 0 0 {name=l50 sig_type=std_logic lab=rp}
C {lab_pin.sym} 400 630 0 0 {name=l51 sig_type=std_logic lab=ap}
C {sg13g2_pr/cap_cmim.sym} 550 600 0 0 {name=C8
model=cap_cmim
w="tcleval([set ::size(cmfb_cap_w)]u)"
l="tcleval([set ::size(cmfb_cap_w)]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 550 570 0 0 {name=l52 sig_type=std_logic lab=rn}
C {lab_pin.sym} 550 630 0 0 {name=l53 sig_type=std_logic lab=an}
C {switch.sym} 0 900 0 0 {name=XS1}
C {lab_pin.sym} -80 850 0 0 {name=l54 sig_type=std_logic lab=outp}
C {lab_pin.sym} -80 870 0 0 {name=l55 sig_type=std_logic lab=ap}
C {lab_pin.sym} -80 890 0 0 {name=l56 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 80 850 2 0 {name=l57 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 80 870 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 890 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {switch.sym} 350 900 0 0 {name=XS2}
C {lab_pin.sym} 270 850 0 0 {name=l60 sig_type=std_logic lab=rp}
C {lab_pin.sym} 270 870 0 0 {name=l61 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 270 890 0 0 {name=l62 sig_type=std_logic lab=p1}
C {lab_pin.sym} 430 850 2 0 {name=l63 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 430 870 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 890 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {switch.sym} 700 900 0 0 {name=XS3}
C {lab_pin.sym} 620 850 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 870 0 0 {name=l67 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 890 0 0 {name=l68 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 780 850 2 0 {name=l69 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 780 870 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 890 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {switch.sym} 1050 900 0 0 {name=XS4}
C {lab_pin.sym} 970 850 0 0 {name=l72 sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 970 870 0 0 {name=l73 sig_type=std_logic lab=rp}
C {lab_pin.sym} 970 890 0 0 {name=l74 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1130 850 2 0 {name=l75 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1130 870 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 890 2 0 {name=l77 sig_type=std_logic lab=VSS}
C {switch.sym} 0 1150 0 0 {name=XS5}
C {lab_pin.sym} -80 1100 0 0 {name=l78 sig_type=std_logic lab=outn}
C {lab_pin.sym} -80 1120 0 0 {name=l79 sig_type=std_logic lab=an}
C {lab_pin.sym} -80 1140 0 0 {name=l80 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 80 1100 2 0 {name=l81 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 80 1120 2 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1140 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {switch.sym} 350 1150 0 0 {name=XS6}
C {lab_pin.sym} 270 1100 0 0 {name=l84 sig_type=std_logic lab=rn}
C {lab_pin.sym} 270 1120 0 0 {name=l85 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 270 1140 0 0 {name=l86 sig_type=std_logic lab=p1}
C {lab_pin.sym} 430 1100 2 0 {name=l87 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 430 1120 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 1140 2 0 {name=l89 sig_type=std_logic lab=VSS}
C {switch.sym} 700 1150 0 0 {name=XS7}
C {lab_pin.sym} 620 1100 0 0 {name=l90 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 1120 0 0 {name=l91 sig_type=std_logic lab=an}
C {lab_pin.sym} 620 1140 0 0 {name=l92 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 780 1100 2 0 {name=l93 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 780 1120 2 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1140 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {switch.sym} 1050 1150 0 0 {name=XS8}
C {lab_pin.sym} 970 1100 0 0 {name=l96 sig_type=std_logic lab=cmbias}
C {lab_pin.sym} 970 1120 0 0 {name=l97 sig_type=std_logic lab=rn}
C {lab_pin.sym} 970 1140 0 0 {name=l98 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1130 1100 2 0 {name=l99 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1130 1120 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 1140 2 0 {name=l101 sig_type=std_logic lab=VSS}
