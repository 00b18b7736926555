switch on-resistance
* ------------------------------------------------------------------
* switch.sp   transmission-gate on-resistance over the signal range
* ------------------------------------------------------------------

* Supplies and clocks
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 {vdd}
Vclkb clkb 0 0

* Switch under test
Xdut a b clk clkb vdd vss switch

* Input and 1 mV drop
Vin a 0 1.25
Vdrop a b 1m

.control
dc Vin 1.25 2.05 10m
let ron = 1m / abs(i(vdrop))
* Print nothing unless all 81 sweep points converged.
if length(ron) = 81
  let ron_ohm = vecmax(ron)
  print ron_ohm
end
.endc

.end
