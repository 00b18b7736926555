Ns cell charge transfer into an ideal virtual ground
* ------------------------------------------------------------------
* nscell.sp   Ns = 2 cell: charge moved, input and DAC path gains
* ------------------------------------------------------------------

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Inputs at the common mode; the control block steps one of them
Vcm   vcm  0 1.65
Vin   vin  0 1.65
Vdac  vdac 0 1.65

* Ideal virtual ground
* out is held at 1.65 V by Vground, whose current is the charge that the
* stack draws from the integrator's summing node.
Vground out 0 1.65

* Clocks at 2.56 MHz (390.625 ns), 1 ns edges
* Phase 1 is high from the start to 180 ns of the first period and from
* 5 ns to 180 ns of the next, and phase 2 from 200 ns to 375 ns. The
* delayed copies fall 5 ns later. Each complement is the exact inverse of
* its phase. The run starts in phase 1, so the operating point has every
* node of the cell driven.
Vp1   p1   0 pulse({vdd} 0 180n 1n 1n 214.625n 390.625n)
Vp1b  p1b  0 pulse(0 {vdd} 180n 1n 1n 214.625n 390.625n)
Vp1d  p1d  0 pulse({vdd} 0 185n 1n 1n 209.625n 390.625n)
Vp1db p1db 0 pulse(0 {vdd} 185n 1n 1n 209.625n 390.625n)
Vp2   p2   0 pulse(0 {vdd} 200n 1n 1n 174n 390.625n)
Vp2b  p2b  0 pulse({vdd} 0 200n 1n 1n 174n 390.625n)
Vp2d  p2d  0 pulse(0 {vdd} 200n 1n 1n 179n 390.625n)
Vp2db p2db 0 pulse({vdd} 0 200n 1n 1n 179n 390.625n)

Xdut vin vdac vcm out p1 p1b p1d p1db p2 p2b p2d p2db vdd vss ns_cap

* Reference unit
* One cap_cmim of the cell's drawn size (ns_unit_w of frontend/sizing.py)
* as a bench element, so the corner's spread of the MIM is taken out of
* the transfer error.
Vunit_top unit_top 0 dc 1.65 ac 1
Vunit_bot unit_bot 0 dc 1.65
Xunit unit_top unit_bot cap_cmim w=18.2u l=18.2u m=1

* Solver settings
* The default chgtol of 1e-14 C is 4 % of the charge moved. With 1e-17 C
* and reltol 1e-4, q_fc of the schematic at the typical corner lies
* within 0.01 % of runs at a 50 ps step and at reltol 1e-5 down to 20 ps.
* The default chgtol moved it by 0.11 % and reltol 1e-3 by 0.26 %.
.option reltol=1e-4 chgtol=1e-17

.control
* Runs: first the combined step of the sign-off row, vin 0.25 V above and
* vdac 0.25 V below the common mode, then each path on its own. Full
* scale is Vrefp = 2.05 V and Vrefn = 1.25 V per side. The input path is
* stepped to both references with vdac at Vcm, and vdac is set to the 15
* DAC levels with vin at Vcm. The two ends of the DAC levels are the
* references.
let inputs = vector(2)
let inputs[0] = 2.05
let inputs[1] = 1.25
let levels = 1.25 + vector(15) * 0.8 / 14

* Results, made before the first analysis so that every plot sees them.
* A failed measure leaves its placeholder, and nothing is printed.
let unit = 0
let q_step = 1e9
let ideal_step = 0
let q_in = vector(2) * 0 + 1e9
let ideal_in = vector(2) * 0
let q_dac = vector(15) * 0 + 1e9
let ideal_dac = vector(15) * 0

* Reference unit, one AC point
ac lin 1 1meg 1meg
let unit = imag(i(Vunit_bot)) / (2 * pi * 1e6)

* Each run: two full periods, the second phase 2 measured. The window
* runs from 10 ns after p1d of the second period falls to 5 ns after p2d
* falls, so it holds both edges of p2 and p2d and the charge that the
* out switch injects when it opens. The sampled swing vin - vdac is read
* when p1 opens the vdac switches of the second period. The ideal charge
* is Ns (vin - vdac) Cs / Ns^2 with Ns = 2 and Cs = 2 Cunit.
set index = 0
while $index < 18
  if $index = 0
    alter @Vin[dc] = 1.9
    alter @Vdac[dc] = 1.4
  end
  if $index > 0
    if $index < 3
      let offset = $index - 1
      set path = $&offset
      alter @Vin[dc] = inputs[$path]
      alter @Vdac[dc] = 1.65
    else
      let offset = $index - 3
      set level = $&offset
      alter @Vin[dc] = 1.65
      alter @Vdac[dc] = levels[$level]
    end
  end
  let charge = 1e9
  let swing = 1e9
  tran 100p 781.25n
  let drawn = -i(Vground)
  let across = v(vin) - v(vdac)
  meas tran charge integ drawn from=585.625n to=775.625n
  meas tran swing find across at=570.625n
  if abs(charge) < 1
    if abs(swing) < 1
      let ideal = 2 * swing * (2 * unit) / 4
      if $index = 0
        let q_step = charge
        let ideal_step = ideal
      end
      if $index > 0
        if $index < 3
          let q_in[$path] = charge
          let ideal_in[$path] = ideal
        else
          let q_dac[$level] = charge
          let ideal_dac[$level] = ideal
        end
      end
    end
  end
  let next = $index + 1
  set index = $&next
end

* Charge is positive when it leaves the virtual ground into the stack,
* which it does for vin above vdac.
if abs(q_step) < 1
  if vecmax(abs(q_in)) < 1
    if vecmax(abs(q_dac)) < 1
      if unit > 0
        let q_fc = 1e15 * q_step
        let cunit_ff = 1e15 * unit
        let error_pct = 100 * abs(q_step - ideal_step) / abs(ideal_step)
        print q_fc
        print cunit_ff
        print error_pct

        * Each path's gain is the charge moved between the two references
        * over the ideal, so a charge that does not follow the signal
        * cancels
        let gain_input = (q_in[0] - q_in[1]) / (ideal_in[0] - ideal_in[1])
        let gain_dac = (q_dac[14] - q_dac[0]) / (ideal_dac[14] - ideal_dac[0])
        let path_ratio = gain_input / gain_dac
        let ratio_pct = 100 * abs(path_ratio - 1)
        let input_error_pct = 100 * abs(gain_input - 1)
        let dac_error_pct = 100 * abs(gain_dac - 1)
        print gain_input
        print gain_dac
        print path_ratio
        print ratio_pct
        print input_error_pct
        print dac_error_pct

        * For information on this cell only: the DAC path's charge error at
        * each of the 15 levels through its single vdac switch, in percent
        * of the charge at Vrefn
        let scale = abs(ideal_dac[0])
        let dac_level_pct = 100 * (q_dac - ideal_dac) / scale
        let step = 0
        while step < 15
          let info_dac_level_pct = dac_level_pct[step]
          print info_dac_level_pct
          let step = step + 1
        end
      end
    end
  end
end
.endc

.end
