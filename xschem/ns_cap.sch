v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ns_cap.sch   series-parallel Ns cell, Ns = 2
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vdac}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vcm}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=out}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=p1}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=p1b}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=p1d}
C {ipin.sym} -300 10 0 0 {name=p8 lab=p1db}
C {ipin.sym} -300 40 0 0 {name=p9 lab=p2}
C {ipin.sym} -300 70 0 0 {name=p10 lab=p2b}
C {ipin.sym} -300 100 0 0 {name=p11 lab=p2d}
C {ipin.sym} -300 130 0 0 {name=p12 lab=p2db}
C {iopin.sym} -300 160 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 190 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w="tcleval([set ::size(ns_unit_w)]u)"
l="tcleval([set ::size(ns_unit_w)]u)"
m=1
spiceprefix=X
}
N 0 -30 0 -60 {lab=y1}
N 0 30 0 60 {lab=x1}
C {lab_pin.sym} 0 -60 1 1 {name=lC1t sig_type=std_logic lab=y1}
C {lab_pin.sym} 0 60 3 1 {name=lC1b sig_type=std_logic lab=x1}
C {sg13g2_pr/cap_cmim.sym} 350 0 0 0 {name=C2
model=cap_cmim
w="tcleval([set ::size(ns_unit_w)]u)"
l="tcleval([set ::size(ns_unit_w)]u)"
m=1
spiceprefix=X
}
N 350 -30 350 -60 {lab=y2}
N 350 30 350 60 {lab=x2}
C {lab_pin.sym} 350 -60 1 1 {name=lC2t sig_type=std_logic lab=y2}
C {lab_pin.sym} 350 60 3 1 {name=lC2b sig_type=std_logic lab=x2}
C {switch.sym} 0 300 0 0 {name=XS1}
N -80 250 -120 250 {lab=vin}
C {lab_pin.sym} -120 250 0 0 {name=lS1a sig_type=std_logic lab=vin}
N -80 270 -120 270 {lab=x1}
C {lab_pin.sym} -120 270 0 0 {name=lS1b sig_type=std_logic lab=x1}
N -80 290 -120 290 {lab=p1}
C {lab_pin.sym} -120 290 0 0 {name=lS1clk sig_type=std_logic lab=p1}
N 80 250 120 250 {lab=p1b}
C {lab_pin.sym} 120 250 2 0 {name=lS1clkb sig_type=std_logic lab=p1b}
N 80 270 120 270 {lab=VDD}
C {lab_pin.sym} 120 270 2 0 {name=lS1VDD sig_type=std_logic lab=VDD}
N 80 290 120 290 {lab=VSS}
C {lab_pin.sym} 120 290 2 0 {name=lS1VSS sig_type=std_logic lab=VSS}
C {switch.sym} 350 300 0 0 {name=XS2}
N 270 250 230 250 {lab=vin}
C {lab_pin.sym} 230 250 0 0 {name=lS2a sig_type=std_logic lab=vin}
N 270 270 230 270 {lab=x2}
C {lab_pin.sym} 230 270 0 0 {name=lS2b sig_type=std_logic lab=x2}
N 270 290 230 290 {lab=p1}
C {lab_pin.sym} 230 290 0 0 {name=lS2clk sig_type=std_logic lab=p1}
N 430 250 470 250 {lab=p1b}
C {lab_pin.sym} 470 250 2 0 {name=lS2clkb sig_type=std_logic lab=p1b}
N 430 270 470 270 {lab=VDD}
C {lab_pin.sym} 470 270 2 0 {name=lS2VDD sig_type=std_logic lab=VDD}
N 430 290 470 290 {lab=VSS}
C {lab_pin.sym} 470 290 2 0 {name=lS2VSS sig_type=std_logic lab=VSS}
C {switch.sym} 700 300 0 0 {name=XS3}
N 620 250 580 250 {lab=vdac}
C {lab_pin.sym} 580 250 0 0 {name=lS3a sig_type=std_logic lab=vdac}
N 620 270 580 270 {lab=y1}
C {lab_pin.sym} 580 270 0 0 {name=lS3b sig_type=std_logic lab=y1}
N 620 290 580 290 {lab=p1d}
C {lab_pin.sym} 580 290 0 0 {name=lS3clk sig_type=std_logic lab=p1d}
N 780 250 820 250 {lab=p1db}
C {lab_pin.sym} 820 250 2 0 {name=lS3clkb sig_type=std_logic lab=p1db}
N 780 270 820 270 {lab=VDD}
C {lab_pin.sym} 820 270 2 0 {name=lS3VDD sig_type=std_logic lab=VDD}
N 780 290 820 290 {lab=VSS}
C {lab_pin.sym} 820 290 2 0 {name=lS3VSS sig_type=std_logic lab=VSS}
C {switch.sym} 1050 300 0 0 {name=XS4}
N 970 250 930 250 {lab=vdac}
C {lab_pin.sym} 930 250 0 0 {name=lS4a sig_type=std_logic lab=vdac}
N 970 270 930 270 {lab=y2}
C {lab_pin.sym} 930 270 0 0 {name=lS4b sig_type=std_logic lab=y2}
N 970 290 930 290 {lab=p1d}
C {lab_pin.sym} 930 290 0 0 {name=lS4clk sig_type=std_logic lab=p1d}
N 1130 250 1170 250 {lab=p1db}
C {lab_pin.sym} 1170 250 2 0 {name=lS4clkb sig_type=std_logic lab=p1db}
N 1130 270 1170 270 {lab=VDD}
C {lab_pin.sym} 1170 270 2 0 {name=lS4VDD sig_type=std_logic lab=VDD}
N 1130 290 1170 290 {lab=VSS}
C {lab_pin.sym} 1170 290 2 0 {name=lS4VSS sig_type=std_logic lab=VSS}
C {switch.sym} 0 550 0 0 {name=XS5}
N -80 500 -120 500 {lab=vcm}
C {lab_pin.sym} -120 500 0 0 {name=lS5a sig_type=std_logic lab=vcm}
N -80 520 -120 520 {lab=x1}
C {lab_pin.sym} -120 520 0 0 {name=lS5b sig_type=std_logic lab=x1}
N -80 540 -120 540 {lab=p2d}
C {lab_pin.sym} -120 540 0 0 {name=lS5clk sig_type=std_logic lab=p2d}
N 80 500 120 500 {lab=p2db}
C {lab_pin.sym} 120 500 2 0 {name=lS5clkb sig_type=std_logic lab=p2db}
N 80 520 120 520 {lab=VDD}
C {lab_pin.sym} 120 520 2 0 {name=lS5VDD sig_type=std_logic lab=VDD}
N 80 540 120 540 {lab=VSS}
C {lab_pin.sym} 120 540 2 0 {name=lS5VSS sig_type=std_logic lab=VSS}
C {switch.sym} 350 550 0 0 {name=XS6}
N 270 500 230 500 {lab=y1}
C {lab_pin.sym} 230 500 0 0 {name=lS6a sig_type=std_logic lab=y1}
N 270 520 230 520 {lab=x2}
C {lab_pin.sym} 230 520 0 0 {name=lS6b sig_type=std_logic lab=x2}
N 270 540 230 540 {lab=p2d}
C {lab_pin.sym} 230 540 0 0 {name=lS6clk sig_type=std_logic lab=p2d}
N 430 500 470 500 {lab=p2db}
C {lab_pin.sym} 470 500 2 0 {name=lS6clkb sig_type=std_logic lab=p2db}
N 430 520 470 520 {lab=VDD}
C {lab_pin.sym} 470 520 2 0 {name=lS6VDD sig_type=std_logic lab=VDD}
N 430 540 470 540 {lab=VSS}
C {lab_pin.sym} 470 540 2 0 {name=lS6VSS sig_type=std_logic lab=VSS}
C {switch.sym} 700 550 0 0 {name=XS7}
N 620 500 580 500 {lab=y2}
C {lab_pin.sym} 580 500 0 0 {name=lS7a sig_type=std_logic lab=y2}
N 620 520 580 520 {lab=out}
C {lab_pin.sym} 580 520 0 0 {name=lS7b sig_type=std_logic lab=out}
N 620 540 580 540 {lab=p2}
C {lab_pin.sym} 580 540 0 0 {name=lS7clk sig_type=std_logic lab=p2}
N 780 500 820 500 {lab=p2b}
C {lab_pin.sym} 820 500 2 0 {name=lS7clkb sig_type=std_logic lab=p2b}
N 780 520 820 520 {lab=VDD}
C {lab_pin.sym} 820 520 2 0 {name=lS7VDD sig_type=std_logic lab=VDD}
N 780 540 820 540 {lab=VSS}
C {lab_pin.sym} 820 540 2 0 {name=lS7VSS sig_type=std_logic lab=VSS}
