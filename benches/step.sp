Integrator step on the input path and on the DAC path
* ------------------------------------------------------------------
* step.sp   low-power integrator, 0.5 V integration step
* ------------------------------------------------------------------
.param vcm   = 1.65
.param ibias = 1.05u
.param cnext = 0.25p
.param tper  = 390.625n
.param nstep = 30
.param ton   = {nstep * tper - 4n}
.param toff  = {nstep * tper + 190n}

* Path of the step: 1 steps vin, 0 steps vdac
.param path  = 1

* Supplies and bias
Vdd  vdd 0     {vdd}
Vss  vss 0     0
Vcm  vcm 0     {vcm}
Iref vdd ibias {ibias}

* Clocks at 2.56 MHz, 1 ns edges
* Phase 1 is high from 6 ns to 180 ns of each period and phase 2 from
* 201 ns to 375 ns. The delayed copies fall 5 ns later. The run starts
* in phase 1.
Vp1   p1   0 pulse({vdd} 0 180n 1n 1n 214.625n {tper})
Vp1b  p1b  0 pulse(0 {vdd} 180n 1n 1n 214.625n {tper})
Vp1d  p1d  0 pulse({vdd} 0 185n 1n 1n 209.625n {tper})
Vp1db p1db 0 pulse(0 {vdd} 185n 1n 1n 209.625n {tper})
Vp2   p2   0 pulse(0 {vdd} 200n 1n 1n 174n {tper})
Vp2b  p2b  0 pulse({vdd} 0 200n 1n 1n 174n {tper})
Vp2d  p2d  0 pulse(0 {vdd} 200n 1n 1n 179n {tper})
Vp2db p2db 0 pulse({vdd} 0 200n 1n 1n 179n {tper})

* Inputs
* One cycle carries 1 V differential on the chosen path, 0.5 V a side,
* from before phase 1 rises until phase 1 has sampled it.
.param vstep = {0.5 * path}
.param dstep = {0.5 * (1 - path)}
Vinp  vinp  0 pwl(0 {vcm} {ton} {vcm} {ton + 1n} {vcm + vstep} {toff} {vcm + vstep} {toff + 1n} {vcm})
Vinn  vinn  0 pwl(0 {vcm} {ton} {vcm} {ton + 1n} {vcm - vstep} {toff} {vcm - vstep} {toff + 1n} {vcm})
Vdacp vdacp 0 pwl(0 {vcm} {ton} {vcm} {ton + 1n} {vcm - dstep} {toff} {vcm - dstep} {toff + 1n} {vcm})
Vdacn vdacn 0 pwl(0 {vcm} {ton} {vcm} {ton + 1n} {vcm + dstep} {toff} {vcm + dstep} {toff + 1n} {vcm})

Xdut vinp vinn vdacp vdacn vcm outp outn p1 p1b p1d p1db p2 p2b p2d p2db ibias vdd vss integrator

* Next stage
* Each output charges Cnext during phase 2, and the next stage returns it
* to vcm during phase 1.
Snextp outp  nextp p2 0 nextswitch
Snextn outn  nextn p2 0 nextswitch
Sresp  nextp vcm   p1 0 nextswitch
Sresn  nextn vcm   p1 0 nextswitch
Cnextp nextp 0     {cnext}
Cnextn nextn 0     {cnext}
.model nextswitch sw vt=1.65 vh=0.1 ron=100 roff=1e12

* Loop bench's operating point
* The loop bench's DC network with the same OTA: an inductor from each
* output to its virtual ground and the ideal common-mode loop. Its own
* supply keeps its current out of supply_ua.
Vddl  vddl 0      {vdd}
Irefl vddl ibiasl {ibias}
Lpl   loutn lgp   1e12
Lnl   loutp lgn   1e12
Berrl lerr 0      V = v(lcmbias) + 1000 * ((v(loutp) + v(loutn)) / 2 - vcm)
Rcml  lerr lcmc   1e9 noisy=0
Ccml  lcmc 0      1n
Xloop lgp lgn loutp loutn lcmc lcmbias ibiasl vddl vss ota

* Floating nodes at the start
* The virtual grounds and the CMFB's control node have no DC path. They
* start near their working levels, and the 30 settling-in cycles finish
* them.
.ic v(xdut.vgp)={vcm} v(xdut.vgn)={vcm} v(xdut.cmc)=2.35

.option reltol=1e-4 chgtol=1e-17

.csparam tper = {tper}
.csparam nstep = {nstep}

.control
* Placeholders
let before = 1e9
let final = 1e9
let tail_high = 1e9
let tail_low = -1e9
let tail_start = 1e9
let leaves = 1e9
let drawn = 1e9
let ocm = 1e9
let sampled = 1e9

* Step cycle
* Phase 2 of cycle nstep runs from t2 to its end; the output is read
* 1 ns before p2 starts to fall.
let start = nstep * tper
let stop = start + tper
let held = start - tper
let read = start + 150e-9
let t2 = start + 200e-9
let t2end = start + 374e-9
let tailstart = t2end - 10e-9

* One run for each path, the input path first
save outp outn vinp vinn vdacp vdacn i(Vdd) loutp loutn
foreach path 1 0
  alterparam path = $path
  reset
  tran 0.2n $&stop 0 2n
  let vod = v(outp) - v(outn)
  let ocm_t = (v(outp) + v(outn)) / 2
  let across = v(vinp) - v(vinn) - v(vdacp) + v(vdacn)
  let idd = -i(Vdd)
  meas tran sampled find across at=$&read
  meas tran before find vod at=$&t2
  meas tran final find vod at=$&t2end
  meas tran tail_high max vod from=$&tailstart to=$&t2end
  meas tran tail_low min vod from=$&tailstart to=$&t2end
  meas tran tail_start find vod at=$&tailstart
  meas tran drawn avg idd from=$&start to=$&stop
  meas tran ocm avg ocm_t from=$&held to=$&start

  * Band of 0.5 mV about the value at the phase end
  let err = abs(vod - final)
  meas tran leaves when err = 0.5m cross=last from=$&t2 to=$&t2end

  * Output common mode of the loop bench's network, at its operating point
  let lcm = (v(loutp)[0] + v(loutn)[0]) / 2

  * The value at the phase end is final only when the output moves by
  * less than the band over the last 10 ns. A step that misses 0.5 V by
  * over 5 % is unsettled and reads the phase length. The common mode is
  * the mean over the cycle before the step.
  * max and min see only the stored points, so the window's ends are
  * added to them.
  if tail_start > tail_high
    let tail_high = tail_start
  end
  if tail_start < tail_low
    let tail_low = tail_start
  end
  if final > tail_high
    let tail_high = final
  end
  if final < tail_low
    let tail_low = final
  end
  if abs(final) < 10
    if tail_high - tail_low < 0.5m
      if abs(before) < 10
        if abs(sampled) > 0.5
          let step_v = final - before
          let gain = step_v / sampled
          let settle_ns = 1e9 * (leaves - t2)
          if abs(step_v - 0.5) > 0.025
            let settle_ns = 175
          end
          let supply_ua = 1e6 * drawn
          let ocm_v = ocm
          let cm_gap_mv = 1000 * abs(ocm - lcm)
          print settle_ns
          print gain
          if $path = 1
            let gain_input = gain
            print gain_input
          else
            let gain_dac = gain
            print gain_dac
          end
          print step_v
          print supply_ua
          print ocm_v
          print cm_gap_mv
        end
      end
    end
  end
end
.endc

.end
