pair drain capacitance from the charge of a drain step
* ------------------------------------------------------------------
* drain_charge.sp   pair drain capacitance by step charge
* ------------------------------------------------------------------

* Supplies, tail and inputs as in benches/pair.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Itail s vss 10u
Chold s 0 1
Vcm ga 0 1.65
Vgb gb 0 1.65

* Drain db held, drain da raised by 10 mV in 1 ns at 5 ns. The source's
* current flows into da.
Vda vdd da pwl(0 {vdd - 2.5} 5n {vdd - 2.5} 6n {vdd - 2.51})
Vdb vdd db {vdd - 2.5}

Xdut ga gb da db s vss diffpair

.option reltol=1e-6 abstol=1e-15 chgtol=1e-20

.control
tran 5p 40n
let drawn = i(Vda)
meas tran before find drawn at=4n
meas tran after find drawn at=40n
meas tran total integ drawn from=4n to=40n

* The output conductance draws a step of current that stays, taken off
* from the middle of the ramp
let step_charge = total - before * 36n - (after - before) * 34.5n
let charge_da_ff = 1e15 * step_charge / 0.01
print charge_da_ff
.endc

.end
