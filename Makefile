# tayra-front 2.4 GHz LNA

PYTHON ?= /usr/bin/python3
VENV := build/venv
PACKAGES := numpy scikit-rf matplotlib pytest
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff venv clean

all: signoff

venv: $(VENV)/.installed

# A fresh Debian machine may lack ensurepip, which venv needs.
$(VENV)/.installed:
	$(PYTHON) -c 'import ensurepip' 2>/dev/null || { apt-get update -qq && apt-get install -y -qq python3-venv; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(PACKAGES)
	touch $@

# every configuration, whole; SIGNOFF OPEN exits 0, FAIL and ERROR stop the job
signoff: venv
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: venv
	$(VENV)/bin/python -m pytest tests

check: test signoff

clean:
	rm -rf build
