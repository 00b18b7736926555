Integrator start-up from a supply ramp
* ------------------------------------------------------------------
* startup.sp   integrator power-up, common-mode settling
* ------------------------------------------------------------------
.param vcm   = 1.65
.param ibias = 1.05u
.param cnext = 0.25p
.param tper  = 390.625n
.param tramp = 1u
.param ncyc  = 60

* Supply ramp
* The 1 us ramp is faster than a regulator or pad supply will give, so
* the kick through the capacitors into the floating nodes is at its
* largest.
Vdd  vdd 0 pwl(0 0 {tramp} {vdd})
Vss  vss 0 0

* Bias and reference
* vcm and ibias stand for a divider and a PMOS mirror on the same supply,
* so both scale with VDD and reach 1.65 V and 1.05 uA with it. The mirror
* loses its current in the last 0.1 V below VDD. An ideal source would
* drive ibias far above VDD while the OTA's bias is off.
Bcm  vcm 0     V = {vcm} * v(vdd) / {vdd}
Bref vdd ibias I = {ibias} * v(vdd) / {vdd} * tanh(max(v(vdd) - v(ibias), 0) / 0.1)

* Clock shapes, 0 to 1 V, timed as in step.sp
Vu1  u1  0 pulse(1 0 180n 1n 1n 214.625n {tper})
Vu1d u1d 0 pulse(1 0 185n 1n 1n 209.625n {tper})
Vu2  u2  0 pulse(0 1 200n 1n 1n 174n {tper})
Vu2d u2d 0 pulse(0 1 200n 1n 1n 179n {tper})

* Clocks on the ramping supply
Bp1   p1   0 V = v(vdd) * v(u1)
Bp1b  p1b  0 V = v(vdd) * (1 - v(u1))
Bp1d  p1d  0 V = v(vdd) * v(u1d)
Bp1db p1db 0 V = v(vdd) * (1 - v(u1d))
Bp2   p2   0 V = v(vdd) * v(u2)
Bp2b  p2b  0 V = v(vdd) * (1 - v(u2))
Bp2d  p2d  0 V = v(vdd) * v(u2d)
Bp2db p2db 0 V = v(vdd) * (1 - v(u2d))

* Inputs at vcm
Xdut vcm vcm vcm vcm vcm outp outn p1 p1b p1d p1db p2 p2b p2d p2db ibias vdd vss integrator

* Next stage
Snextp outp  nextp p2 0 nextswitch
Snextn outn  nextn p2 0 nextswitch
Sresp  nextp vcm   p1 0 nextswitch
Sresn  nextn vcm   p1 0 nextswitch
Cnextp nextp 0     {cnext}
Cnextn nextn 0     {cnext}
.model nextswitch sw vt=1.65 vh=0.1 ron=100 roff=1e12

.option reltol=1e-4 chgtol=1e-17

* Values for the control section
.csparam tper = {tper}
.csparam ncyc = {ncyc}
.csparam vcm  = {vcm}

.control
* Placeholders
let ocm = 1e9
let vg_end = 1e9
let drawn = 0

* Bands
* The output common mode must hold within 10 mV of vcm and the virtual
* grounds' common mode within 1 mV of its value in the last cycle.
let ocm_band = 10e-3
let vg_band = 1e-3
let stop = ncyc * tper
let last = stop - tper
let k = ncyc - 1

* Run from 0 V on every node
save outp outn xdut.vgp xdut.vgn i(Vdd)
tran 0.2n $&stop 0 2n uic
let ocm_t = (v(outp) + v(outn)) / 2
let vgcm_t = (v(xdut.vgp) + v(xdut.vgn)) / 2
let idd = -i(Vdd)

* Last cycle
* The virtual grounds are read 1 ns before phase 2 ends, here and in
* every cycle below.
let read = last + 374e-9
meas tran ocm avg ocm_t from=$&last to=$&stop
meas tran vg_end find vgcm_t at=$&read
meas tran drawn avg idd from=$&last to=$&stop

* Cycles back from the end
* The walk stops at the last cycle outside either band. The count
* includes the first cycle of the settled run.
while k >= 0
  let start = k * tper
  let finish = start + tper
  let read = start + 374e-9
  let cycle_ocm = 1e9
  let cycle_vg = 1e9
  meas tran cycle_ocm avg ocm_t from=$&start to=$&finish
  meas tran cycle_vg find vgcm_t at=$&read
  if abs(cycle_ocm - vcm) > ocm_band
    break
  end
  if abs(cycle_vg - vg_end) > vg_band
    break
  end
  let k = k - 1
end
let startup_cycles = k + 2

* Figures
* A dead bias also ends with the outputs near vcm, because the next
* stage returns them to vcm every cycle, so the last cycle must draw at
* least 10 uA (the OTA takes about 18 uA). Both bands must hold for the
* last 10 cycles.
if abs(ocm - vcm) < ocm_band
  if drawn > 10e-6
    if startup_cycles <= ncyc - 10
      let ocm_v = ocm
      let vgcm_v = vg_end
      print startup_cycles
      print ocm_v
      print vgcm_v
    end
  end
end
.endc

.end
