* ------------------------------------------------------------------
* array_standin.sp   ideal capacitor array, known errors and coupling
* ------------------------------------------------------------------
* This is a test stand-in of ideal capacitors, not a design. It loads
* no kit model. tests/test_benches.py and tests/test_array_coupling.py
* read and replace the parameters below.

.subckt cap_array cs1_top cs1_bot cs2_top cs2_bot ci_top ci_bot VSS

* Unit and the relative error of each capacitor's units
.param unit      = 125e-15
.param error_cs1 = 0
.param error_cs2 = 0
.param error_ci  = 0

* Plate strays to VSS, and coupling from each top plate to another
* capacitor's bottom plate. Neither is part of a capacitance.
.param stray = 20e-15
.param cross = 5e-15

* Further coupling between each pair of capacitors, one plate to another
.param couple_cs1_cs2 = 1e-15
.param couple_cs1_ci  = 0.5e-15
.param couple_cs2_ci  = 0.25e-15

Ccs1 cs1_top cs1_bot {4 * unit * (1 + error_cs1)}
Ccs2 cs2_top cs2_bot {4 * unit * (1 + error_cs2)}
Cci  ci_top  ci_bot  {8 * unit * (1 + error_ci)}

Ccs1_top cs1_top VSS {stray}
Ccs1_bot cs1_bot VSS {stray}
Ccs2_top cs2_top VSS {stray}
Ccs2_bot cs2_bot VSS {stray}
Cci_top  ci_top  VSS {stray}
Cci_bot  ci_bot  VSS {stray}

Ccross1 cs1_top ci_bot  {cross}
Ccross2 cs2_top cs1_bot {cross}
Ccross3 ci_top  cs2_bot {cross}

Ccouple1 cs1_bot cs2_bot {couple_cs1_cs2}
Ccouple2 cs1_top ci_top  {couple_cs1_ci}
Ccouple3 cs2_bot ci_top  {couple_cs2_ci}

.ends cap_array
