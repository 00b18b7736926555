* ------------------------------------------------------------------
* switch_standin.sp   ideal switch with figures known by hand
* ------------------------------------------------------------------
* This is a test stand-in built from ideal B sources, resistors and
* capacitors, not a design. It loads no kit model. tests/test_benches.py
* reads the parameters below to compute its figures by hand.

.subckt switch a b clk clkb VDD VSS

* On-resistance, a bump on a flat base and walls outside the sweep
.param ron_base   = 1.5e3
.param ron_bump   = 1.0e3
.param bump_at    = 1.95
.param bump_width = 0.15
.param wall       = 2.0e3
.param wall_low   = 1.245
.param wall_high  = 2.055
.param wall_rise  = 1e-3

* Gate thresholds, as fractions of VDD
.param gate_on    = 0.7
.param gate_off   = 0.3

* Capacitance at b, the coupling from a peaking at cab_at
.param cab        = 1.2e-15
.param cab_bend   = 1.0
.param cab_at     = 1.85
.param cb         = 98.8e-15

* Charge taken from b on opening
.param q_base     = 2.0e-15
.param q_bend     = 7.5e-16
.param q_at       = 1.65

* Rate sensing
.param c_sense    = 1e-12

* Conductance
* The walls rise 5 mV outside the bench's sweep, so a sweep moved by one
* step reaches one of them.
Bon a b I = (v(a) - v(b))
+ * u2((v(clk, VSS) / v(VDD, VSS) - gate_off) / (gate_on - gate_off))
+ / (ron_base + ron_bump * exp(-((v(a, VSS) - bump_at) / bump_width)**2)
+    + wall * u2((wall_low - v(a, VSS)) / wall_rise)
+    + wall * u2((v(a, VSS) - wall_high) / wall_rise))

* Charge injection
* The charge is drawn only while clk falls from gate_off to 0, after the
* conductance is zero. The rate is the current of Csense and not ddt(),
* because a B source's ddt() reads zero in every tran after the first of
* a session when no reset comes between, and the bench runs nine.
Bopen open VSS V = u2(1 - v(clk, VSS) / (gate_off * v(VDD, VSS)))
Csense open sense {c_sense}
Vsense sense VSS 0
Binj b VSS I = (q_base + q_bend * (v(a, VSS) - q_at)**2) * i(Vsense) / c_sense

* Coupling from a
Bacross across VSS V = v(a, b)
Cacross across sensed {c_sense}
Vacross sensed VSS 0
Bab a b I = cab * (1 - cab_bend * (v(b, VSS) - cab_at)**2) * i(Vacross) / c_sense

* Load
Cb b VSS {cb}

* Rleak gives b a DC path while the gate is off. Without it ngspice warned
* of a singular matrix at b2 in every analysis of the bench. It moves each figure by
* less than 1e-4.
Rleak b VSS 1e13

.ends switch
