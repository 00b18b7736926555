Ns cell input-path charge for a sine on vin
* ------------------------------------------------------------------
* nscell_sine.sp   Ns = 2 cell: charge per cycle under a sine
* ------------------------------------------------------------------

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Inputs
* The sine makes periods whole periods in 32 clock periods after 4
* settling periods. vdac stays at the common mode.
.param amplitude = 0.4
.param periods   = 3
Vcm   vcm  0 1.65
Vin   vin  0 sin(1.65 {amplitude} {periods * 2.56e6 / 32} 0 0 30)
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
* The window of benches/nscell_linearity.sp, 195 ns to 385 ns of every
* period, gates the current into 1 F, so v(count) steps once a cycle and
* is flat from the end of one window to the start of the next.
Vwindow window 0 pulse(0 1 195n 10p 10p 190n 390.625n)
Bcount 0 count I = -i(Vground) * v(window)
Ccount count 0 1
Rcount count 0 1e15

* Solver settings of benches/nscell_linearity.sp
.option reltol=1e-5 chgtol=1e-17

.control
set numdgt=15
tran 100p 14062.5n 0 1n

* Each cycle's charge is the step of the counter between the flat
* stretches after its window and after the one before. The counter is
* read as the mean of the stored points of a flat stretch, which keeps
* every digit.
let period = 390.625e-9
let before = 0
set cycle = 0
while $cycle < 36
  let start = $cycle * period + 386e-9
  let flat = (time gt start) and (time lt start + 198e-9)
  if mean(flat) > 0
    let after = mean(v(count) * flat) / mean(flat)
    let cycle_fc = 1e15 * (after - before)
    print cycle_fc
    let before = after
  end
  let next = $cycle + 1
  set cycle = $&next
end
.endc

.end
