* ------------------------------------------------------------------
* nscell_standin.sp   ideal Ns = 2 cell and reference unit
* ------------------------------------------------------------------
* This is a test stand-in of ideal capacitors and switches, not a
* design. It loads no kit model. tests/test_benches.py reads and
* replaces the parameters below.

* Reference unit with the kit's cap_typ values, 1.5 fF/um^2 and
* 0.04 fF/um of perimeter
.subckt cap_cmim PLUS MINUS w=7u l=7u
C1 PLUS MINUS {1.5e-3 * w * l + 4e-11 * 2 * (w + l)}
.ends cap_cmim

.subckt ns_cap vin vdac vcm out p1 p1b p1d p1db p2 p2b p2d p2db VDD VSS

* Each capacitor as a multiple of the 18.2 um unit
.param unit     = 499.772e-15
.param scale_c1 = 1
.param scale_c2 = 1

C1 y1 x1 {scale_c1 * unit}
C2 x2 y2 {scale_c2 * unit}

* Switches close with their clock above VDD/2
S1 vin  x1  p1d VSS closed
S2 vin  x2  p1d VSS closed
S3 vdac y1  p1  VSS closed
S4 vdac y2  p1  VSS closed
S5 vcm  x1  p2d VSS closed
S6 y1   x2  p2d VSS closed
S7 y2   out p2  VSS closed
.model closed sw vt=1.65 vh=0.1 ron=100 roff=1e12

.ends ns_cap
