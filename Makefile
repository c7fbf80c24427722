# ---------------------------------------------------------------------------
# Makefile -- Carlumo build, simulation and tests
# ---------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     ?= signoff
CONFIGS     := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv gmid sim test pytest signoff clean

all: gmid

# ---- Python environment ----
venv: $(VENV)/.stamp

$(VENV)/.stamp: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- gm/ID tables ----
gmid: build/gmid/.stamp

build/gmid/.stamp: carlumo/gmid.py $(VENV)/.stamp
	$(PYTHON) -m carlumo.gmid build --out build/gmid
	touch $@

# ---- Main job: the regulator at the typical corner ----
sim: venv
	$(SIGNOFF) sim signoff/carlumo.toml reg --corner tt

# ---- Tests ----
test: pytest signoff

pytest: gmid
	$(PYTHON) -m pytest -q tests

signoff: gmid
	@set -e; for config in $(RUN_CONFIGS); do \
	    echo "==== signoff run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build
