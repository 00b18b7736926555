* ------------------------------------------------------------------
* integrator_standin.sp   ideal switched-capacitor integrator, one pole
* ------------------------------------------------------------------
* This is a test stand-in of ideal switches, capacitors and behavioural
* sources, not a design. It loads no kit model. The OTA stand-in beside
* it serves the bench's loop network. tests/test_integrator_benches.py
* reads and replaces the parameters below.

.include ota_standin.sp

.subckt integrator vinp vinn vdacp vdacn vcm outp outn p1 p1b p1d p1db p2 p2b p2d p2db ibias vdd vss

* Gain of the input path, gain of the DAC path relative to it
.param k          = 0.5
.param dac_scale  = 1

* Time constant of the transfer, sampling capacitance
.param tau        = 20e-9
.param csample    = 1e-12

* Output common mode above vcm
.param cm_offset  = 0

* Fixed supply current from vdd
.param isupply    = 40e-6

* Faults: half the charge moved, ripple on outp, leak of the
* integrating capacitors
.param half       = 0
.param ripple     = 0
.param rleak      = 1e12

* Sampling on phase 1
* Each side samples its input less its DAC level, both about vcm.
Bap ap vss V = v(vinp) - dac_scale * (v(vdacp) - v(vcm))
Ban an vss V = v(vinn) - dac_scale * (v(vdacn) - v(vcm))
S1p ap sp p1 vss sampling
S1n an sn p1 vss sampling
Csp sp vcm {csample}
Csn sn vcm {csample}

* Transfer on phase 2
* Each sampling capacitor empties through tau / csample into its virtual
* ground, held at vcm. The charge is sensed in series with the switch
* and not at the virtual ground, because the bench's .ic forces that
* node and its sensing source would carry the forcing current.
S2p sp tp  p2 vss sampling
S2n sn tn  p2 vss sampling
Vsp tp rtp 0
Vsn tn rtn 0
Rtp rtp vgp {tau / csample}
Rtn rtn vgn {tau / csample}
Vgp vgp vcm 0
Vgn vgn vcm 0

* Integration
* The leak resistors give the integrating nodes a DC level. At the
* default rleak their 1 s time constant leaves every step untouched.
Fp  vcm qp Vsp {1 - half / 2}
Fn  vcm qn Vsn {1 - half / 2}
Cqp qp  vcm {csample}
Cqn qn  vcm {csample}
Rqp qp  vcm {rleak}
Rqn qn  vcm {rleak}

* Outputs
Bop     rp   vss V = v(vcm) + cm_offset + k * (v(qp) - v(vcm))
Bon     outn vss V = v(vcm) + cm_offset + k * (v(qn) - v(vcm))
Vripple outp rp  sin(0 {ripple} 100meg)

* Common-mode control
* Nothing drives it. It is here for the bench's .ic, which sets it.
Ccmc cmc vss 1p
Rcmc cmc vss 1e12

* Supply and bias
Isupply vdd   vss {isupply}
Rbias   ibias vss 400e3

.model sampling sw vt=1.65 vh=0 ron=1 roff=1e12

.ends integrator
