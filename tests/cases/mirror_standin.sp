* ------------------------------------------------------------------
* mirror_standin.sp   ideal 1:4 mirror with an error known by hand
* ------------------------------------------------------------------
* This is a test stand-in built from a resistor and a B source, not a
* design. It loads no kit model. tests/test_benches.py reads and
* replaces the parameters below.

.subckt mirror ref out casc VSS

* Error of the output, linear from err_low at v_low to err_high at
* v_high, plus a gaussian peak
.param err_low    = 0.012
.param err_high   = -0.008
.param v_low      = 0.8
.param v_high     = 3.3
.param peak       = 0
.param peak_at    = 2.0
.param peak_width = 0.02

* Reference input, 0.5 V at 5 uA
Vsense ref refin 0
Rref refin VSS 100k

* Output, 4 Iref times the error factor
Bout out VSS I = 4 * i(Vsense)
+ * (1 + err_low + (err_high - err_low) * (v(out, VSS) - v_low) / (v_high - v_low)
+    + peak * exp(-((v(out, VSS) - peak_at) / peak_width)**2))

.ends mirror
