differential pair systematic offset and drain capacitance
* ------------------------------------------------------------------
* pair.sp   differential pair: input offset, drain capacitance
* ------------------------------------------------------------------

* Supplies and tail
Vdd vdd 0 {vdd}
Vss vss 0 0
Itail s vss 10u

* Holds s for the AC runs only; open at DC, so the sweep is unchanged
Chold s 0 1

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
* -25 mV to +25 mV. Outside that no offset is printed.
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

* Drain capacitance
* Each drain in turn is driven by 1 V AC through its holding source, with
* every other net held, and the imaginary part of the current that it
* draws gives its capacitance to all of them. The source's current leaves
* into the drain while the drain swings to -1 V, hence the sign. 1 MHz
* lies far below the corner of any series resistance, and far above that
* of the devices' output conductance. Vectors end with their plot, so
* the first figure is carried over in a variable.
alter @Vda[acmag] = 1
ac lin 1 1meg 1meg
let cap = -imag(i(Vda)) / (2 * pi * 1e6)
set drain_da = $&cap
alter @Vda[acmag] = 0
alter @Vdb[acmag] = 1
ac lin 1 1meg 1meg
let cap_da = $drain_da
let cap_db = -imag(i(Vdb)) / (2 * pi * 1e6)

if cap_da > 0
  if cap_db > 0
    if cap_da < 1e-9
      if cap_db < 1e-9
        let drain_da_ff = 1e15 * cap_da
        let drain_db_ff = 1e15 * cap_db
        let drain_balance_ff = abs(drain_da_ff - drain_db_ff)
        print drain_da_ff
        print drain_db_ff
        print drain_balance_ff
      end
    end
  end
end
.endc

.end
