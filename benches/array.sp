unit-capacitor array capacitance ratios and coupling
* ------------------------------------------------------------------
* array.sp   unit-capacitor array: ratio error and coupling
* ------------------------------------------------------------------

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Plates at the common mode
* Each plate has a source of its own, which carries AC drive only in
* its capacitor's runs and otherwise reads the current reaching it.
* Strays to vss never reach a reading.
Vcs1_top cs1_top 0 dc 1.65 ac 0
Vcs1_bot cs1_bot 0 dc 1.65 ac 0
Vcs2_top cs2_top 0 dc 1.65 ac 0
Vcs2_bot cs2_bot 0 dc 1.65 ac 0
Vci_top  ci_top  0 dc 1.65 ac 0
Vci_bot  ci_bot  0 dc 1.65 ac 0

Xdut cs1_top cs1_bot cs2_top cs2_bot ci_top ci_bot vss cap_array

.control
* Drawn unit counts of cs1, cs2 and ci, as in CAP_ARRAY of
* frontend/sizing.py for the test cell
compose units values 4 4 8
let farads = vector(3) * 0
let reached_cs1 = vector(3) * 0
let reached_cs2 = vector(3) * 0
let reached_ci  = vector(3) * 0
let omega = 2 * pi * 1e6

* Two AC points per capacitor
* With 1 V on its top plate alone, the current into its bottom plate's
* source gives C = Im(I) / omega, and coupling from another top plate
* does not count. With 1 V on both plates, its own capacitance carries
* nothing, and the current into the two sources of each other
* capacitor is their coupling. At 1 MHz the wire and plate resistance
* of the extracted cell moves a reading by under 1e-4 of itself.
alter Vcs1_top acmag = 1
ac lin 1 1meg 1meg
let farads[0] = imag(i(Vcs1_bot)) / omega
alter Vcs1_bot acmag = 1
ac lin 1 1meg 1meg
let reached_cs1[1] = imag(i(Vcs2_top) + i(Vcs2_bot)) / omega
let reached_cs1[2] = imag(i(Vci_top) + i(Vci_bot)) / omega
alter Vcs1_bot acmag = 0
alter Vcs1_top acmag = 0

alter Vcs2_top acmag = 1
ac lin 1 1meg 1meg
let farads[1] = imag(i(Vcs2_bot)) / omega
alter Vcs2_bot acmag = 1
ac lin 1 1meg 1meg
let reached_cs2[0] = imag(i(Vcs1_top) + i(Vcs1_bot)) / omega
let reached_cs2[2] = imag(i(Vci_top) + i(Vci_bot)) / omega
alter Vcs2_bot acmag = 0
alter Vcs2_top acmag = 0

alter Vci_top acmag = 1
ac lin 1 1meg 1meg
let farads[2] = imag(i(Vci_bot)) / omega
alter Vci_bot acmag = 1
ac lin 1 1meg 1meg
let reached_ci[0] = imag(i(Vcs1_top) + i(Vcs1_bot)) / omega
let reached_ci[1] = imag(i(Vcs2_top) + i(Vcs2_bot)) / omega
alter Vci_bot acmag = 0
alter Vci_top acmag = 0

* Worst pair and worst coupling
* Over all pairs i, j, the largest |u_i / u_j - 1| of the capacitances
* per unit u is the largest u over the smallest, less one. Each
* capacitor's readings are divided by its own capacitance and by those
* of the others, so the largest share is the larger reading of a pair,
* in either direction, over the smaller capacitance.
if vecmin(farads) > 0
  let per_unit = farads / units
  let error_pct = 100 * (vecmax(per_unit) / vecmin(per_unit) - 1)
  let cs1_ff = 1e15 * farads[0]
  let cs2_ff = 1e15 * farads[1]
  let ci_ff  = 1e15 * farads[2]
  let shares = vector(6) * 0
  let shares[0] = vecmax(reached_cs1) / farads[0]
  let shares[1] = vecmax(reached_cs1 / farads)
  let shares[2] = vecmax(reached_cs2) / farads[1]
  let shares[3] = vecmax(reached_cs2 / farads)
  let shares[4] = vecmax(reached_ci) / farads[2]
  let shares[5] = vecmax(reached_ci / farads)
  let coupling_pct = 100 * vecmax(shares)
  print error_pct
  print cs1_ff
  print cs2_ff
  print ci_ff
  print coupling_pct
end
.endc

.end
