* ------------------------------------------------------------------
* pair_standin.sp   ideal pair with a built-in input offset
* ------------------------------------------------------------------
* This is a test stand-in built from square-law B sources, not a
* design. It loads no kit model. tests/test_benches.py reads and
* replaces the parameters below.

.subckt diffpair ga gb da db s VSS

* Input offset, carried by device a's gate
.param offset = 0.30e-3

* Square law with channel-length modulation
.param k      = 1.0e-4
.param vt     = 0.5
.param lambda = 0.05

* The drain voltage enters both devices, so a bench that holds the two
* drains apart moves the balance away from the offset.
Ba da s I = k * pow(max(v(ga, s) - offset - vt, 0), 2) * (1 + lambda * v(da, s))
Bb db s I = k * pow(max(v(gb, s) - vt, 0), 2) * (1 + lambda * v(db, s))

* Drain capacitances to ground and between the drains
.param cap_da    = 13.0e-15
.param cap_db    = 12.6e-15
.param cap_cross = 2.0e-15
Cda da 0  {cap_da}
Cdb db 0  {cap_db}
Cx  da db {cap_cross}

.ends diffpair
