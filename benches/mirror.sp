cascoded mirror output current against 4 Iref
* ------------------------------------------------------------------
* mirror.sp   cascoded mirror 1:4: output current against 4 Iref
* ------------------------------------------------------------------

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Reference current, read through Vref
Iref vdd refin 5u
Vref refin ref 0

* Cascode bias
* The figures are from studies/mirror_window.sp on the schematic, over
* the three corners. On the reference side the mirror device has Vgs
* 0.80 to 0.84 V and Vdsat 0.19 to 0.24 V, and the cascode Vgs 0.85 to
* 0.89 V and Vdsat 0.14 to 0.19 V. The mirror device is saturated for a
* bias above 1.09 V (ss, 85 C) and the cascode below 1.55 V (ff, -40 C).
* The estimates from these values, the cascode's Vgs plus the mirror
* device's Vdsat and the two Vgs less the cascode's Vdsat, lie within
* 0.07 V of both edges. The bias is the middle of the window common to
* the corners, 1.09 V to 1.55 V. There each device keeps at least 0.18 V
* over its Vdsat at every corner, and mr sits at 0.43 to 0.47 V.
Vcasc casc 0 1.32

* Output, swept
Vout out vss 0.8

Xdut ref out casc vss mirror

* With the default reltol of 1e-3 the output current may settle 0.1 %
* off, a twentieth of the row. The stand-in of tests/test_benches.py
* read 0.04 % high that way.
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

.control
* The output cascode leaves saturation at 0.61 to 0.62 V and the output
* mirror device below 0.28 V, so the range starts at 0.8 V, about one
* Vdsat above the cascode's edge, and ends at the supply.
dc Vout 0.8 3.3 10m
let error = abs(-i(Vout) - 4 * i(Vref)) / (4 * i(Vref))

if length(error) = 251
  let error_pct = 100 * vecmax(error)
  print error_pct
end
.endc

.end
