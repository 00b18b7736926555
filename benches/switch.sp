switch on-resistance, feedthrough and hold step
* ------------------------------------------------------------------
* switch.sp   transmission gate: on-resistance, isolation, hold step
* ------------------------------------------------------------------

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Clocks: closed at the start, opened at 40 ns with 1 ns edges
Vclk  clk  0 dc {vdd} pwl(0 {vdd} 40n {vdd} 41n 0)
Vclkb clkb 0 dc 0     pwl(0 0     40n 0     41n {vdd})

* On-resistance: 1 mV across the closed switch
Xron a1 b1 clk clkb vdd vss switch
Vron a1 0 1.25
Vdrop a1 b1 1m

* Hold step and feedthrough: input level, then a 1 V step on the open switch
Xhold a2 b2 clk clkb vdd vss switch
Vlevel a2x 0 dc 1.25
Vstep a2 a2x dc 0 pwl(0 0 60n 0 61n 1)
Cload b2 0 0.5p

.option reltol=1e-5 vntol=1e-8 abstol=1e-15

.control
* Vectors made before the first analysis live in the constants plot,
* where every later plot can reach them. The measures are taken against
* a2, because meas keeps six digits and the step is 1e-4 of the level.
let count = 9
let levels = 1.25 + 0.1 * vector(count)
let steps = vector(count)
let moves = vector(count)
let index = 0

while index < count
  alter Vlevel dc = levels[index]
  tran 20p 100n
  let across = v(b2) - v(a2)
  let hold_step = 1e9
  let after_step = 1e9
  meas tran hold_step  find across at=55n
  meas tran after_step find across at=95n
  let steps[index] = hold_step
  let moves[index] = abs(after_step + 1 - hold_step)
  let index = index + 1
end

dc Vron 1.25 2.05 10m
let ron = 1m / abs(i(vdrop))

* Print nothing unless all 81 sweep points converged and every measure
* replaced its 1e9 placeholder.
if length(ron) = 81
  if vecmax(abs(steps)) < 1
    if vecmax(moves) < 1
      let ron_ohm = vecmax(ron)
      let injection_mv = 1000 * (vecmax(steps) - vecmin(steps))
      let feedthrough_pct = 100 * vecmax(moves) / 1
      print ron_ohm
      print injection_mv
      print feedthrough_pct
    end
  end
end
.endc

.end
