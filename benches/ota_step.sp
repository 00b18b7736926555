OTA step settling in the integration-phase network
* ------------------------------------------------------------------
* ota_step.sp   OTA settling of a 0.5 V integration step
* ------------------------------------------------------------------
.param ci    = 1p
.param cst   = 0.25p
.param cnext = 0.25p
.param cwx   = 20f
.param cwo   = 30f
.param vcm   = 1.65
.param ns    = 2
.param ibias = 1.05u

* Far-plate step of each stack
* Stepping the far plate by CI x 0.25 V / cst (1.0 V, Ns x 0.5 V) moves
* the charge of a 0.25 V step on each output.
.param lift  = {0.25 * ci / cst}

* Supplies and bias
Vdd  vdd 0     {vdd}
Vss  vss 0     0
Iref vdd ibias {ibias}

* Phase-2 network of each side
Cintp  vgp  outn {ci}
Cintn  vgn  outp {ci}
Cstp   vgp  farp {cst}
Cstn   vgn  farn {cst}
Cwxp   vgp  0    {cwx}
Cwxn   vgn  0    {cwx}
Cloadp outp 0    {cnext + cwo}
Cloadn outn 0    {cnext + cwo}

* Stack far plates
* Bench sources stand for the stack's switches. Phase 2 starts at 20 ns
* with a 1 ns edge and ends at 195 ns. farp rises, so outp rises.
Vfarp farp 0 pwl(0 {vcm} 20n {vcm} 21n {vcm + lift})
Vfarn farn 0 pwl(0 {vcm} 20n {vcm} 21n {vcm - lift})

* DC feedback
* Over the 195 ns run each inductor passes under 1e-25 C, against the
* 0.25 pC that the stack moves.
Lp outn vgp 1e12
Ln outp vgn 1e12

* Common-mode loop, frozen over the run by its 1 s time constant
Berr err 0   V = v(cmbias) + 1000 * ((v(outp) + v(outn)) / 2 - vcm)
Rcm  err cmc 1e9 noisy=0
Ccm  cmc 0   1n

Xdut vgp vgn outp outn cmc cmbias ibias vdd vss ota

.control
* Placeholders
let before = 1e9
let final = 1e9
let tail_high = 1e9
let tail_low = -1e9
let drawn = 1e9
let leaves = 1e9

* Phase 2, from 20 ns to 195 ns
* The 0.1 ns step resolves the band's last crossing to about 0.01 ns.
tran 0.1n 195n 0 0.1n
let vod = v(outp) - v(outn)
let idd = -i(Vdd)
meas tran before find vod at=20n
meas tran final find vod at=195n
meas tran tail_high max vod from=185n to=195n
meas tran tail_low min vod from=185n to=195n
meas tran drawn avg idd from=20n to=195n

* Band of 0.5 mV about the value at the phase end
let err = abs(vod - final)
meas tran leaves when err = 0.5m cross=last from=20n to=195n

* The value at the phase end is final only when the output moves by
* less than the band over the last 10 ns. An output still moving there
* has no settling time, and nothing is printed. A step that misses
* 0.5 V by over 5 % is unsettled and reads the phase length.
if abs(final) < 10
  if tail_high - tail_low < 0.5m
    if leaves > 20n
      if leaves < 195n
        if abs(before) < 10
          if abs(drawn) < 1
            let step_v = final - before
            let settle_ns = 1e9 * (leaves - 20n)
            if abs(step_v - 0.5) > 0.025
              let settle_ns = 175
            end
            let supply_ua = 1e6 * drawn
            print settle_ns
            print step_v
            print supply_ua
          end
        end
      end
    end
  end
end
.endc

.end
