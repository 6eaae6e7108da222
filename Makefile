# tayra-front 2.4 GHz LNA

PYTHON ?= /usr/bin/python3
VENV := build/venv
PACKAGES := numpy scikit-rf matplotlib pytest
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff venv layout kitrules layout-plot crossings clean

all: signoff

venv: $(VENV)/.installed

# A fresh Debian machine may lack ensurepip, which venv needs.
$(VENV)/.installed:
	$(PYTHON) -c 'import ensurepip' 2>/dev/null || { apt-get update -qq && apt-get install -y -qq python3-venv; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(PACKAGES)
	touch $@

# lna_core's GDS from its Magic script, with the rhigh layers that Magic leaves out.
# Magic exits 0 when its script fails, so the old GDS goes first.
GDS := build/layout/lna_core.gds
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (a Python with the klayout module) is not set" >&2; exit 1; }
	rm -f $(GDS)
	mkdir -p build/layout
	cd build && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../layout/lna_core.tcl </dev/null
	$(PYTHON_EXE) layout/fix_gds.py $(GDS)

# the two kit rules that the sign-off deck does not hold: LU.b and spacing beside wide lines
kitrules: layout
	$(PYTHON_EXE) layout/kitrules.py $(GDS)

# the README's picture of the drawn core
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py $(GDS) doc/lna_core_layout.png

# every configuration, whole; SIGNOFF OPEN exits 0, FAIL and ERROR stop the job
signoff: venv layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: venv
	$(VENV)/bin/python -m pytest tests

check: test kitrules signoff

# Crossings of the specification's ranges beyond the sign-off corners; not part of CI.
CROSSINGS := ss_cold,ff_hot_low,ss_cold_bcs,ss_hot_bcs,ff_hot_wcs,ff_cold_wcs
crossings: venv
	signoff sim crossings/lna_core.toml core_bias --corner $(CROSSINGS) --samples 0 --out build/crossings/lna_core
	signoff sim crossings/lna.toml noise sparam wake pdown --corner $(CROSSINGS) --samples 0 --out build/crossings/lna

clean:
	rm -rf build
