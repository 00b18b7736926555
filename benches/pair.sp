differential pair systematic offset
* ------------------------------------------------------------------
* pair.sp   differential pair: systematic input offset
* ------------------------------------------------------------------

* Supplies and tail
Vdd vdd 0 {vdd}
Vss vss 0 0
Itail s vss 10u

* Inputs: the swept difference split about a 1.65 V common mode
Vcm   cm   0 1.65
Vdiff diff 0 0
Ega ga cm diff 0  0.5
Egb gb cm diff 0 -0.5

* Drains held at 2.5 V, each source carrying its drain current
Vda vdd da {vdd - 2.5}
Vdb vdd db {vdd - 2.5}

Xdut ga gb da db s vss diffpair

* A 1 uV offset unbalances the 5 uA drain currents by about 1e-4 uA, so
* the solution is held far below the default reltol.
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

.control
* The 25 uV step and meas's linear interpolation resolve well under
* 1 uV. meas skips a crossing in the first step of a sweep, so the
* sweep starts one step below -25 mV, and the balance is found from
* -25 mV to +25 mV. Outside that no figure is printed.
dc Vdiff -25.025m 25m 25u
let unbalance = i(Vda) - i(Vdb)
let balance = 1e9
meas dc balance when unbalance = 0

if length(unbalance) = 2002
  if abs(balance) < 1
    let offset_mv = 1000 * abs(balance)
    let offset_signed_mv = 1000 * balance
    print offset_mv
    print offset_signed_mv
  end
end
.endc

.end
