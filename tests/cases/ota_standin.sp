* ------------------------------------------------------------------
* ota_standin.sp   ideal fully differential OTA with known noise
* ------------------------------------------------------------------
* This is a test stand-in of ideal sources, resistors and capacitors,
* not a design. It loads no kit model. tests/test_ota_benches.py reads
* and replaces the parameters below.

.subckt ota inp inn outp outn cmc cmbias ibias vdd vss

* Transconductance of each side, output resistance, pin capacitance
.param gm        = 100e-6
.param rout      = 10e6
.param cin       = 100e-15

* Noise added to each input: the thermal noise of rin, and the flicker
* noise of 1 mA in 1 ohm, falling as 1/f^eflicker
.param rin       = 10e3
.param kflicker  = 2e-5
.param eflicker  = 1
.param iflicker  = 1e-3
.param rflicker  = 1

* Output common mode, lowered by cmc, and the nominal cmc
.param cm_top    = 3.0
.param cmbias    = 1.0

* Fixed supply current from vdd
.param isupply   = 20e-6

* Faults: ripple current into outp, and half mode
.param ripple    = 0
.param half      = 0
.param hold      = 1.65

* Inputs
* The noise is added in series with each pin, ahead of the input
* capacitance, so a series source at the pins reads it exactly. It comes
* from resistors off the signal path, which adds no pole.
Bnp  inp ips V = v(thp) + v(flp, flicker_dc)
Bnn  inn ins V = v(thn) + v(fln, flicker_dc)
Cinp ips vss {cin}
Cinn ins vss {cin}

* Thermal generators
Rthp thp vss {rin}
Rthn thn vss {rin}

* Flicker generators
* Resistor flicker noise needs a DC current, so each 1 ohm resistor
* carries its own, and its DC drop is taken off by Vflicker. ngspice
* takes a model resistor's value only as r= when it is an expression.
Iflp      vss flp {iflicker}
Ifln      vss fln {iflicker}
Rflp      flp vss pink r={rflicker}
Rfln      fln vss pink r={rflicker}
Vflicker  flicker_dc vss {iflicker * rflicker}
.model pink r (kf={kflicker} af=2 ef={eflicker})

* Output currents
* Each output is driven by the opposite input about the input common
* mode. In half mode outn is held at the output common mode and outp is
* driven about a fixed level, so the inp side moves no charge.
Bop vss outp I = gm * ((1 - half) * (v(ips) + v(ins)) / 2 + half * hold - v(ins))
Bon vss outn I = (1 - half) * gm * ((v(ips) + v(ins)) / 2 - v(ips))

* Output resistance to the common mode
Bcm   ocm  vss V = cm_top - v(cmc)
Routp outp ocm {rout} noisy=0
Routn outn ocm {(1 - half) * rout + half} noisy=0

* Ripple that never settles
Iripple vss outp sin(0 {ripple} 100meg)

* Supply and bias
Isupply vdd   vss {isupply}
Rbias   ibias vss 400e3 noisy=0
Vcmbias cmbias vss {cmbias}

.ends ota
