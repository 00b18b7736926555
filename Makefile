# ------------------------------------------------------------------
# Makefile   netlists, layouts, sign-off and tests
# ------------------------------------------------------------------
HOST_PYTHON ?= python3
VENV         = build/venv
PYTHON       = $(VENV)/bin/python
KIT          = $(PDK_ROOT)/ihp-sg13g2
KIT_FILES    = libs.tech/magic/ihp-sg13g2.magicrc libs.tech/xschem/xschemrc
KIT_FOLDERS  = libs.tech/ngspice/models
CELLS       ?= switch guard_ptap guard_nwell diffpair mirror cap_array ns_cap
SCHEMATICS  ?= $(CELLS) ota integrator
RING_CELLS  ?= switch guard_ptap guard_nwell diffpair mirror ns_cap
CONFIGS     ?= $(wildcard signoff/*.toml)
SIGNOFF      = $(filter-out %.limits.toml,$(CONFIGS))
STUDY        = build/study

.PHONY: all setup tools sizes netlist layout rings signoff test study-switch study-dummies study-benches study-capacitors study-devices study-ota study-noise study-drains study-order study-sine study-integrator-ns clean

all: signoff

# Set-up
# The packages go into a venv inside the clone. Installed into the
# machine's Python, they would be the last clone's code for every clone.
setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml | tools
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

tools:
	@test -n "$$HOME" || { echo "HOME is not set; Magic crashes without a home folder" >&2; exit 1; }
	@test -d "$$HOME" || { echo "HOME ($$HOME) is not a folder" >&2; exit 1; }
	@for tool in magic netgen klayout xschem ngspice signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool on PATH: $$tool" >&2; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(KIT)" || { echo "ihp-sg13g2 not found under PDK_ROOT ($$PDK_ROOT)" >&2; exit 1; }
	@for file in $(KIT_FILES); do \
	    test -f "$(KIT)/$$file" || { echo "kit file missing: $(KIT)/$$file" >&2; exit 1; }; \
	done
	@for folder in $(KIT_FOLDERS); do \
	    test -d "$(KIT)/$$folder" || { echo "kit folder missing: $(KIT)/$$folder" >&2; exit 1; }; \
	done

# Views
sizes: setup
	$(PYTHON) -m frontend.sizing build/sizes.tcl

netlist: sizes
	$(PYTHON) -m frontend.netlist $(SCHEMATICS)

layout: setup
	$(PYTHON) -m frontend.layout $(CELLS)

# Guard-ring rule on every cell that declares a ring
rings: layout
	$(PYTHON) -m sg13hv.ringcheck $(RING_CELLS:%=build/gds/%.gds)

# Sign-off: every configuration, each run whole
signoff: netlist layout rings
	@status=0; for config in $(SIGNOFF); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# Tests
test: setup
	$(PYTHON) -m pytest -q

# Studies: plain ngspice on the kit's typical models
study-switch: tools
	rm -rf $(STUDY)
	mkdir -p $(STUDY)
	cp "$(KIT)/libs.tech/ngspice/.spiceinit" $(STUDY)/.spiceinit
	echo "set num_threads=1" >> $(STUDY)/.spiceinit
	cp studies/switch_hand.sp $(STUDY)/
	cd $(STUDY) && PDK=ihp-sg13g2 ngspice -b switch_hand.sp > switch_hand.out 2>&1 \
	    || { cat switch_hand.out >&2; exit 1; }
	@for name in vgsn vtn gdsn_us kn_ua_v2 vsgp vtp gdsp_us kp_ua_v2 ron_ohm; do \
	    grep "^$$name = " $(STUDY)/switch_hand.out || { echo "study-switch: no $$name in $(STUDY)/switch_hand.out" >&2; exit 1; }; \
	done

# Hold step with and without the dummies; needs a finished make signoff
study-dummies: setup
	$(PYTHON) studies/switch_dummies.py

# Pair and mirror benches and the mirror's saturation window, on the
# schematics at the three corners
study-benches: setup
	$(PYTHON) -m frontend.netlist diffpair mirror
	$(PYTHON) studies/primitive_benches.py

# Pair drain capacitance by the bench's AC run and by a step charge, on
# the schematic and the extracted cell; needs a finished make signoff
study-drains: setup
	$(PYTHON) -m frontend.netlist diffpair
	$(PYTHON) studies/drain_capacitance.py

# Ns cell's input-path third harmonic in both phase-1 orders at the three
# corners, and against a sine with its DFT at typical; each needs the
# layout of make layout
study-order: setup
	$(PYTHON) studies/nscell_switch_order.py

study-sine: setup
	$(PYTHON) studies/nscell_sine.py

# Integrator step bench on its schematic with the extracted Ns cell, with
# the drawn CI and with 18.31 um CI units; needs a finished make signoff
study-integrator-ns: setup
	$(PYTHON) -m frontend.netlist integrator
	$(PYTHON) studies/integrator_extracted_ns.py
	$(PYTHON) studies/integrator_extracted_ns.py --ci-side 18.31

# Array and Ns cell benches on the schematics at the three corners, and
# the Ns cell bench under other solver settings
study-capacitors: setup
	$(PYTHON) -m frontend.netlist cap_array ns_cap
	$(PYTHON) studies/capacitor_benches.py

# hv MOS gm/ID, gate capacitance and flicker table at the three corners
study-devices: setup
	$(PYTHON) studies/gmid.py

# OTA benches on the schematic at the three corners, the half-width pair
# at slow-hot, and the sizing code's predictions beside them
study-ota: setup
	$(PYTHON) -m frontend.netlist ota
	$(PYTHON) -m frontend.sizing --report
	$(PYTHON) studies/ota_benches.py

# Noise bench at typical: three runs for its scatter, and one with the
# OTA's source off against kT/C by hand; about 33 minutes on four cores
study-noise: setup
	$(PYTHON) -m frontend.netlist integrator
	$(PYTHON) studies/noise_scatter.py

clean:
	rm -rf build
