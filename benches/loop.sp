OTA loop gain in the integration-phase network
* ------------------------------------------------------------------
* loop.sp   OTA differential loop gain by double injection
* ------------------------------------------------------------------
.param ci    = 1p
.param cst   = 0.25p
.param cnext = 0.25p
.param cwx   = 20f
.param cwo   = 30f
.param vcm   = 1.65
.param ns    = 2
.param ibias = 1.05u

* Supplies and bias
Vdd  vdd 0     {vdd}
Vss  vss 0     0
Iref vdd ibias {ibias}

* Phase-2 network of each side
Cintp  vgp  outn {ci}
Cintn  vgn  outp {ci}
Cstp   vgp  far  {cst}
Cstn   vgn  far  {cst}
Cwxp   vgp  0    {cwx}
Cwxn   vgn  0    {cwx}
Cloadp outp 0    {cnext + cwo}
Cloadn outn 0    {cnext + cwo}
Vfar   far  0    {vcm}

* DC feedback
* At 10 Hz each inductor is 63 Tohm against 16 Gohm of CI, so it moves
* the loop gain by under 0.01 dB.
Lp outn vgp 1e12
Ln outp vgn 1e12

* Common-mode loop
* The 1 s time constant holds cmc through the AC runs, and the operating
* point is exact. The output common mode lies (cmc - cmbias) / 1000 above
* vcm.
Berr err 0   V = v(cmbias) + 1000 * ((v(outp) + v(outn)) / 2 - vcm)
Rcm  err cmc 1e9 noisy=0
Ccm  cmc 0   1n

* Loop probe at the OTA inputs
* Each half of the voltage injection is 0.5 V, with vgn's source turned
* round. The current injection pushes 0.5 A into vgp and pulls it from
* vgn.
Vinjp inp vgp dc 0 ac 0.5
Vinjn vgn inn dc 0 ac 0.5
Iinjp 0   vgp dc 0 ac 0
Iinjn vgn 0   dc 0 ac 0

Xdut inp inn outp outn cmc cmbias ibias vdd vss ota

.control
* Placeholders
let ocm = 0
let returned = 0
let into_ota = 0

* Operating point
op
let ocm = (v(outp) + v(outn)) / 2

* Voltage injection
ac lin 1 10 10
let returned = -(v(vgp) - v(vgn)) / (v(inp) - v(inn))

* Current injection
* i(Vinjp) runs from the OTA pin to vgp and i(Vinjn) from vgn to the
* pin, so the differential current into the OTA is their negated sum.
alter Vinjp acmag = 0
alter Vinjn acmag = 0
alter Iinjp acmag = 0.5
alter Iinjn acmag = 0.5
ac lin 1 10 10
let into_ota = -i(Vinjp) - i(Vinjn)

* Middlebrook's combination of the two
* tv is the voltage returned over the voltage sent, negated, and ti the
* current into the network over the current into the OTA. With these
* senses the combination gives the ideal stand-in's gm rout beta.
if ocm > 0
  if abs(returned) > 0
    if abs(into_ota) > 0
      let tv = returned
      let ti = (1 - into_ota) / into_ota
      let loop = (tv * ti - 1) / (tv + ti + 2)
      let gain_db = db(loop)
      let gain_v_db = db(tv)
      let ocm_v = ocm
      print gain_db
      print gain_v_db
      print ocm_v
    end
  end
end
.endc

.end
