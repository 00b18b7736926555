* ------------------------------------------------------------------
* nscell_cubic_standin.sp   ideal Ns = 2 cell with a cubic input
* ------------------------------------------------------------------
* This is a test stand-in of ideal capacitors and switches, not a
* design. It loads no kit model. tests/test_nscell_linearity.py reads
* and replaces the parameters below.

.subckt ns_cap vin vdac vcm out p1 p1b p1d p1db p2 p2b p2d p2db VDD VSS

* Two equal capacitors of the 18.2 um unit at cap_typ
.param unit = 499.772e-15

C1 y1 x1 {unit}
C2 x2 y2 {unit}

* Input ahead of the vin switches, bent about vcm by a square and a cubic
* term in volts per volt squared and cubed. The powers are written as
* products because ngspice takes the power of a negative base's
* magnitude, which would turn the cubic into an even term.
.param square = 0
.param cubic  = 0
Bin vin_in VSS V = v(vcm) + v(swing) + square * v(swing) * v(swing) + cubic * v(swing) * v(swing) * v(swing)
Eswing swing VSS vin vcm 1

* Switches close with their clock above VDD/2
S1 vin_in x1  p1d VSS closed
S2 vin_in x2  p1d VSS closed
S3 vdac   y1  p1  VSS closed
S4 vdac   y2  p1  VSS closed
S5 vcm    x1  p2d VSS closed
S6 y1     x2  p2d VSS closed
S7 y2     out p2  VSS closed
.model closed sw vt=1.65 vh=0.1 ron=100 roff=1e12

.ends ns_cap
