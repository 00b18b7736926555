OTA noise in the integration-phase network
* ------------------------------------------------------------------
* ota_noise.sp   OTA input-referred noise, white floor and flicker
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
Lp outn vgp 1e12
Ln outp vgn 1e12

* Common-mode loop
* The loop's resistor is kept noiseless, so every noise source left is
* the OTA's own.
Berr err 0   V = v(cmbias) + 1000 * ((v(outp) + v(outn)) / 2 - vcm)
Rcm  err cmc 1e9 noisy=0
Ccm  cmc 0   1n

* Differential input source in series with the OTA inputs
* The output noise over the gain from Vprobe is the OTA's own
* differential input-referred noise, whatever the loop does. Note that
* it is referred to the pins. Noise that sits behind an input
* capacitance Cin reads Ctot / (Ctot - Cin) high, Ctot being all the
* capacitance on a virtual ground, about 8 % for 100 fF.
Vprobe probe 0   dc 0 ac 1
Eprobp inp   vgp probe 0 0.5
Eprobn vgn   inn probe 0 0.5

Xdut inp inn outp outn cmc cmbias ibias vdd vss ota

* Stack order for the control section
.csparam order = {ns}

.control
* Placeholders
let thermal = -1
let flicker_sq = -1

* Spectrum, 10 points a decade from 1 Hz
noise v(outp,outn) Vprobe dec 10 1 100meg
setplot noise1
let density = inoise_spectrum ^ 2

* White floor
* It is read at 1 MHz, a decade above a 100 kHz flicker corner and a
* decade under a closed-loop bandwidth of 10 MHz or more. The flicker
* left there is taken off with a power law fitted through 100 Hz, 1 kHz
* and 1 MHz, so an exponent away from 1 does not bias it. Flicker under
* 0.1 % of the floor at 1 kHz is left alone.
if length(density) = 81
  if abs(frequency[60] / 1e6 - 1) < 1e-6
    let low = density[20]
    let mid = density[30]
    let high = density[60]
    let thermal = high
    if low - mid > 0
      if mid - high > 1e-3 * high
        let ratio = (low - mid) / (mid - high)
        let slope = log10(1 + ratio)
        let slope = log10(1 + ratio * (1 - 10 ^ (-3 * slope)))
        let thermal = high - (mid - high) / (10 ^ (3 * slope) - 1)
      end
    end
  end
end

* Flicker in band, the white floor taken off the band's total
noise v(outp,outn) Vprobe dec 20 20 20k
setplot noise4
if thermal > 0
  let flicker_sq = inoise_total ^ 2 - thermal * (20k - 20)
  if flicker_sq < 0
    if flicker_sq > -1e-3 * thermal * (20k - 20)
      let flicker_sq = 0
    end
  end
end

if thermal > 0
  if flicker_sq >= 0
    let ota_density_nv = 1e9 * sqrt(thermal)
    let ota_flicker_uv = 1e6 * sqrt(flicker_sq)
    let density_nv = ota_density_nv / order
    let flicker_uv = ota_flicker_uv / order
    print ota_density_nv
    print ota_flicker_uv
    print density_nv
    print flicker_uv
  end
end
.endc

.end
