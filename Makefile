# ------------------------------------------------------------------
# Makefile   netlists, layouts, sign-off and tests
# ------------------------------------------------------------------
PYTHON  ?= python3
CELLS   ?= switch guard_ptap guard_nwell
CONFIGS ?= $(wildcard signoff/*.toml)
SIGNOFF  = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tools sizes netlist layout signoff test clean

all: signoff

# Set-up
setup: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

tools:
	@for tool in magic netgen klayout xschem ngspice signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool on PATH: $$tool" >&2; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "ihp-sg13g2 not found under PDK_ROOT" >&2; exit 1; }

# Views
sizes: setup
	$(PYTHON) -m frontend.sizing build/sizes.tcl

netlist: sizes
	$(PYTHON) -m frontend.netlist $(CELLS)

layout: setup
	$(PYTHON) -m frontend.layout $(CELLS)

# Sign-off: every configuration, each run whole
signoff: netlist layout
	@status=0; for config in $(SIGNOFF); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# Tests
test: setup
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
