Integrator in-band noise from .noise and trnoise sources
* ------------------------------------------------------------------
* noise.sp   low-power integrator, input-referred in-band noise
* ------------------------------------------------------------------
.param vcm    = 1.65
.param ibias  = 1.05u
.param cnext  = 0.25p
.param ci     = 1p
.param cst    = 0.25p
.param ccm    = 50f
.param ns     = 2
.param k      = 0.5
.param osr    = 64
.param tper   = 390.625n
.param settle = 30
.param cycles = 4000

* Set by the control section: the source amplitudes from the .noise
* run, and the integrator's supply, which stays off until the transient
.param ktc_amp = 0
.param ota_amp = 0
.param on      = 0

* Supplies and bias
Vdd  vdd 0     {vdd * on}
Vss  vss 0     0
Vcm  vcm 0     {vcm * on}
Iref vdd ibias {ibias * on}

* Clocks at 2.56 MHz, 1 ns edges
* The edges are placed so that the sampling instants fall on the points
* of the trnoise sources, which lie every half period from 0. Phase 1
* ends with p1's falling edge centred on each whole period, and phase 2
* with p2's centred half a period later. The delayed copies fall 5 ns
* later. The run starts in phase 1.
Vp1   p1   0 pulse({vdd * on} 0 390.125n 1n 1n 209.3125n {tper})
Vp1b  p1b  0 pulse(0 {vdd * on} 390.125n 1n 1n 209.3125n {tper})
Vp1d  p1d  0 pulse({vdd * on} 0 395.125n 1n 1n 204.3125n {tper})
Vp1db p1db 0 pulse(0 {vdd * on} 395.125n 1n 1n 204.3125n {tper})
Vp2   p2   0 pulse(0 {vdd * on} 410.125n 1n 1n 174.3125n {tper})
Vp2b  p2b  0 pulse({vdd * on} 0 410.125n 1n 1n 174.3125n {tper})
Vp2d  p2d  0 pulse(0 {vdd * on} 410.125n 1n 1n 179.3125n {tper})
Vp2db p2db 0 pulse({vdd * on} 0 410.125n 1n 1n 179.3125n {tper})

* kT/C sources
* Each side's vin source carries the sampling phase's kT/Cs and its vdac
* source the transfer phase's, both referred to the input. The vdac
* switches open first, so both are sampled on p1's falling edge.
Vnip  vinp  vcm trnoise({ktc_amp} {tper / 2} 0 0)
Vnin  vinn  vcm trnoise({ktc_amp} {tper / 2} 0 0)
Vndp  vdacp vcm trnoise({ktc_amp} {tper / 2} 0 0)
Vndn  vdacn vcm trnoise({ktc_amp} {tper / 2} 0 0)

* OTA thermal noise
* A differential current across the outputs, on during phase 2 only. It
* is still on when p2 opens the stack, and the virtual grounds then
* follow it by 1/Gm. In phase 1 it would move the outputs without moving
* the charge on CI, and the outputs are read there.
Vnota ota_unit 0 trnoise({ota_amp} {tper / 2} 0 0)
Bota  outp outn  I = v(ota_unit) * v(p2d) / {vdd}

Xdut vinp vinn vdacp vdacn vcm outp outn p1 p1b p1d p1db p2 p2b p2d p2db ibias vdd vss integrator

* Next stage, as in the step bench
Snextp outp  nextp p2 0 nextswitch
Snextn outn  nextn p2 0 nextswitch
Sresp  nextp vcm   p1 0 nextswitch
Sresn  nextn vcm   p1 0 nextswitch
Cnextp nextp 0     {cnext}
Cnextn nextn 0     {cnext}
.model nextswitch sw vt=1.65 vh=0.1 ron=100 roff=1e12

* OTA's phase-2 network for .noise
* CI, the stack's Cs/Ns^2 and the output load of Cnext and the CMFB's
* coupling capacitor, around an OTA of its own with a DC path from each
* output to its virtual ground and an ideal common-mode loop. Vprobe
* sits in series with the OTA's inputs, and Iprobe drives a current
* across its outputs.
Vddn   vddn  0     {vdd}
Irefn  vddn  ibiasn {ibias}
Cintpn ngp   noutn {ci}
Cintnn ngn   noutp {ci}
Cstpn  ngp   0     {cst}
Cstnn  ngn   0     {cst}
Cldpn  noutp 0     {cnext + ccm}
Cldnn  noutn 0     {cnext + ccm}
Lpn    noutn ngp   1e12
Lnn    noutp ngn   1e12
Berrn  nerr  0     V = v(ncmbias) + 1000 * ((v(noutp) + v(noutn)) / 2 - vcm)
Rcmn   nerr  ncmc  1e9 noisy=0
Ccmn   ncmc  0     1n
Vprobe probe 0     dc 0 ac 1
Eprobp ninp  ngp   probe 0 0.5
Eprobn ngn   ninn  probe 0 0.5
Iprobe noutn noutp dc 0 ac 0
Xnet ninp ninn noutp noutn ncmc ncmbias ibiasn vddn vss ota

* Reference unit and temperature
Vunit_top unit_top 0 dc 1.65 ac 1
Vunit_bot unit_bot 0 dc 1.65
Xunit unit_top unit_bot cap_cmim w=18.2u l=18.2u m=1
Btemp kelvin 0 V = temper + 273.15

* Floating nodes at the start
.ic v(xdut.vgp)={vcm} v(xdut.vgn)={vcm} v(xdut.cmc)=2.35

* Solver settings
* With every noise source off, reltol 1e-3 and trtol 20 left 0.3 nVrms
* in band from the solver, and ran the transient three times faster than
* reltol 1e-4.
.option reltol=1e-3 trtol=20 chgtol=1e-17

.csparam order = {ns}
.csparam gain = {k}
.csparam ratio = {osr}
.csparam period = {tper}
.csparam first = {settle}
.csparam count = {cycles}

.control
* Values carried from one analysis to the next are kept as variables,
* because a vector belongs to the plot that made it.
set thermal = -1
set flicker_sq = -1

* Capacitance and temperature
op
let kelvin_op = v(kelvin)
set kelvin_op = $&kelvin_op
ac lin 1 1meg 1meg
let unit = imag(i(Vunit_bot)) / (2 * pi * 1e6)
set unit = $&unit

* OTA spectrum, 10 points a decade from 1 Hz
* White floor and flicker as in the OTA's own noise bench.
noise v(noutp,noutn) Vprobe dec 10 1 100meg
setplot noise1
let density = inoise_spectrum ^ 2
let thermal = -1
if length(density) = 81
  if abs(frequency[60] / 1e6 - 1) < 1e-6
    let low = density[20]
    let mid = density[30]
    let high = density[60]
    let thermal = high
    if low - mid > 0
      if mid - high > 1e-3 * high
        let rate = (low - mid) / (mid - high)
        let slope = log10(1 + rate)
        let slope = log10(1 + rate * (1 - 10 ^ (-3 * slope)))
        let thermal = high - (mid - high) / (10 ^ (3 * slope) - 1)
      end
    end
  end
end
set thermal = $&thermal
noise v(noutp,noutn) Vprobe dec 20 20 20k
setplot noise4
let flicker_sq = -1
if $thermal > 0
  let flicker_sq = inoise_total ^ 2 - $thermal * (20k - 20)
  if flicker_sq < 0
    if flicker_sq > -1e-3 * $thermal * (20k - 20)
      let flicker_sq = 0
    end
  end
end
set flicker_sq = $&flicker_sq

* OTA thermal noise at the virtual grounds
* The virtual grounds' own spectrum is integrated from 1 kHz, where the
* thermal part dominates, to 10 GHz. The flicker that it holds up to
* 1 MHz is taken off as the input's excess over the floor there, the
* loop following the probe with unit gain up to 1 MHz. Referring the
* whole band through the probe instead would count the input
* capacitance's feedthrough above the loop's bandwidth as noise.
noise v(ngp,ngn) Vprobe dec 20 1k 10g
let vg_total = onoise_total ^ 2
set vg_total = $&vg_total
noise v(noutp,noutn) Vprobe dec 20 1k 1meg
let excess = inoise_total ^ 2 - $thermal * (1meg - 1k)
set excess = $&excess

* Transimpedance from the outputs to the virtual grounds, in band
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac lin 1 10k 10k
let transimpedance = mag(v(ngp) - v(ngn))
set transimpedance = $&transimpedance

* Source amplitudes
* Each kT/C source carries kT/Cs, Cs being two drawn units. The OTA's
* current gives the virtual grounds the variance of their thermal noise.
let boltzmann = 1.380649e-23
let cs = 2 * $unit
let ktc_amp = sqrt(boltzmann * $kelvin_op / cs)
let vg_thermal = $vg_total - $excess
let ota_amp = -1
if $thermal > 0
  if vg_thermal > 0
    if $transimpedance > 0
      let ota_amp = sqrt(vg_thermal) / $transimpedance
    end
  end
end
let ktc_uv = 1e6 * sqrt(4 * boltzmann * $kelvin_op / (ratio * cs))
set ktc_uv = $&ktc_uv

* Transient
* It runs only with both amplitudes found, so a spectrum that was not
* read leaves every figure unprinted.
if ota_amp > 0
print ktc_amp
print ota_amp
alterparam ktc_amp = $&ktc_amp
alterparam ota_amp = $&ota_amp
alterparam on = 1
reset
let stop = (first + count + 1) * period
save outp outn
let grid = period / 8
tran $&grid $&stop 0 10n

* Per-cycle change of the output
* On a grid of an eighth of a period one point of each cycle falls
* 48.8 ns before p1 opens, where phase 1 holds the output. Each point is
* differenced with the one a period later, and a mask keeps those
* points of the cycles after the settling-in ones.
linearize outp outn
let vod = v(outp) - v(outn)
let last = length(vod) - 1
let change = vod[8,last] - vod[0,last - 8]
let at = time[0,last - 8] / period
let place = at - floor(at)
let mask = (place gt 0.85) and (place lt 0.9) and (at gt first) and (at lt first + count)
let cycles_read = mean(mask) * length(mask)
let mean_sq = mean(mask * change ^ 2) / mean(mask)
let mean_d = mean(mask * change) / mean(mask)

* In-band noise at the input
* The white part is the per-cycle variance over OSR, referred to the
* input by the gain k. The flicker part is referred by Ns.
if abs(cycles_read - count) < 0.5
  if abs(mean_d) < 1
    if $flicker_sq >= 0
      let variance = (mean_sq - mean_d ^ 2) / gain ^ 2
      let white_sq = variance / ratio
      let white_uv = 1e6 * sqrt(white_sq)
      let flicker_uv = 1e6 * sqrt($flicker_sq) / order
      let inband_uv = 1e6 * sqrt(white_sq + $flicker_sq / order ^ 2)
      let ktc_uv = $ktc_uv
      print inband_uv
      print white_uv
      print flicker_uv
      print ktc_uv
    end
  end
end
end
.endc

.end
