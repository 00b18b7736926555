Ns cell input-path charge over full scale
* ------------------------------------------------------------------
* nscell_linearity.sp   Ns = 2 cell: input-path charge at 17 levels
* ------------------------------------------------------------------

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Inputs
* vdac stays at the common mode, and the control block sets vin to each
* level through vin_level.
.param vin_level = 1.65
Vcm   vcm  0 1.65
Vin   vin  0 {vin_level}
Vdac  vdac 0 1.65

* Ideal virtual ground
Vground out 0 1.65

* Clocks at 2.56 MHz (390.625 ns), 1 ns edges, as in benches/nscell.sp
Vp1   p1   0 pulse({vdd} 0 180n 1n 1n 214.625n 390.625n)
Vp1b  p1b  0 pulse(0 {vdd} 180n 1n 1n 214.625n 390.625n)
Vp1d  p1d  0 pulse({vdd} 0 185n 1n 1n 209.625n 390.625n)
Vp1db p1db 0 pulse(0 {vdd} 185n 1n 1n 209.625n 390.625n)
Vp2   p2   0 pulse(0 {vdd} 200n 1n 1n 174n 390.625n)
Vp2b  p2b  0 pulse({vdd} 0 200n 1n 1n 174n 390.625n)
Vp2d  p2d  0 pulse(0 {vdd} 200n 1n 1n 179n 390.625n)
Vp2db p2db 0 pulse({vdd} 0 200n 1n 1n 179n 390.625n)

Xdut vin vdac vcm out p1 p1b p1d p1db p2 p2b p2d p2db vdd vss ns_cap

* Charge counter
* The current drawn from the virtual ground in the window of
* benches/nscell.sp (585.625 ns to 775.625 ns) is integrated on 1 F by
* the solver itself, so v(count) in volts is the charge in coulombs.
* meas integ keeps six digits, and on the extracted cell it read 2 aC
* off the counter, against a third harmonic near 8 aC at -4.2 dBFS.
Bcount 0 count I = -i(Vground) * u(time - 585.625n) * u(775.625n - time)
Ccount count 0 1
Rcount count 0 1e15

* Solver settings
* The third harmonic is a few parts in 1e5 of the charge. At reltol 1e-5
* with a 1 ns largest step the figure moved by under 0.01 dB against a
* 100 ps largest step. reltol 1e-4 read it 0.4 dB high.
.option reltol=1e-5 chgtol=1e-17

.control
set numdgt=15

* Levels: 1.25 V to 2.05 V per side in 50 mV steps
let level_count = 17
print level_count

set index = 0
while $index < 17
  let level = 1.25 + 0.05 * $index
  alterparam vin_level = $&level
  reset
  tran 100p 781.25n 0 1n

  * A level whose run or vin is off prints nothing, so the post script
  * counts it missing.
  let last = length(time) - 1
  if time[last] > 781e-9
    let level_vin = v(vin)[0]
    let level_fc = 1e15 * v(count)[last]
    if abs(level_vin - level) < 1e-9
      print level_vin level_fc
    end
  end
  destroy
  let next = $index + 1
  set index = $&next
end
.endc

.end
