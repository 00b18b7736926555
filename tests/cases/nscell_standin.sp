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

* Strays to VSS of the floating and last nodes
.param stray_y1 = 0
.param stray_x2 = 0
.param stray_y2 = 0
Cy1 y1 VSS {stray_y1}
Cx2 x2 VSS {stray_x2}
Cy2 y2 VSS {stray_y2}

* Charge that does not follow the signal: a pulse of current out of out
* in every phase 2, of 11 ns with its edges
.param offset_current = 0
Ioffset out VSS pulse(0 {offset_current} 600n 1n 1n 10n 390.625n)

* Gain of each path ahead of its switches, about vcm
.param in_gain  = 1
.param dac_gain = 1
Bin  vin_in   VSS V = v(vcm) + in_gain * (v(vin) - v(vcm))
Bdac vdac_in  VSS V = v(vcm) + dac_gain * (v(vdac) - v(vcm))

* Switches close with their clock above VDD/2
S1 vin_in  x1  p1d VSS closed
S2 vin_in  x2  p1d VSS closed
S3 vdac_in y1  p1  VSS closed
S4 vdac_in y2  p1  VSS closed
S5 vcm  x1  p2d VSS closed
S6 y1   x2  p2d VSS closed
S7 y2   out p2  VSS closed
.model closed sw vt=1.65 vh=0.1 ron=100 roff=1e12

.ends ns_cap
