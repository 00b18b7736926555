unit-capacitor array capacitance ratios
* ------------------------------------------------------------------
* array.sp   unit-capacitor array: capacitance ratio error
* ------------------------------------------------------------------

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Plates at the common mode
* Each top plate has a source of its own, which carries the AC drive
* in its capacitor's run only. Each bottom plate is held by a source
* that reads the current reaching it. Strays to vss and coupling from
* another capacitor's top plate therefore never reach the reading.
Vcs1_top cs1_top 0 dc 1.65 ac 0
Vcs1_bot cs1_bot 0 dc 1.65
Vcs2_top cs2_top 0 dc 1.65 ac 0
Vcs2_bot cs2_bot 0 dc 1.65
Vci_top  ci_top  0 dc 1.65 ac 0
Vci_bot  ci_bot  0 dc 1.65

Xdut cs1_top cs1_bot cs2_top cs2_bot ci_top ci_bot vss cap_array

.control
* Drawn unit counts of cs1, cs2 and ci, as in CAP_ARRAY of
* frontend/sizing.py for the test cell
compose units values 4 4 8
let farads = vector(3) * 0
let omega = 2 * pi * 1e6

* One AC point per capacitor, 1 V on its top plate alone
* C = Im(I) / omega. At 1 MHz the wire and plate resistance of the
* extracted cell moves the reading by under 1e-4 of itself.
alter Vcs1_top acmag = 1
ac lin 1 1meg 1meg
let farads[0] = imag(i(Vcs1_bot)) / omega
alter Vcs1_top acmag = 0

alter Vcs2_top acmag = 1
ac lin 1 1meg 1meg
let farads[1] = imag(i(Vcs2_bot)) / omega
alter Vcs2_top acmag = 0

alter Vci_top acmag = 1
ac lin 1 1meg 1meg
let farads[2] = imag(i(Vci_bot)) / omega
alter Vci_top acmag = 0

* Worst pair
* Over all pairs i, j, the largest |u_i / u_j - 1| of the capacitances
* per unit u is the largest u over the smallest, less one.
if vecmin(farads) > 0
  let per_unit = farads / units
  let error_pct = 100 * (vecmax(per_unit) / vecmin(per_unit) - 1)
  let cs1_ff = 1e15 * farads[0]
  let cs2_ff = 1e15 * farads[1]
  let ci_ff  = 1e15 * farads[2]
  print error_pct
  print cs1_ff
  print cs2_ff
  print ci_ff
end
.endc

.end
