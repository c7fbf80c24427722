# ---------------------------------------------------------------------------
# Makefile -- Carlumo build, simulation and tests
# ---------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     ?= signoff
CONFIGS     := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml %.blocks.toml,$(CONFIGS))
SIM_JOBS    ?= 3
SIGNOFF_JOBS ?= $(shell nproc)
CORNERS     := tt,ss_cold,ss_hot,ff_cold,ff_hot

# a table script that fails must fail the recipe, though tee follows it
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

# Magic, run by the layout script and by signoff, crashes where HOME is unset
HOME        ?= $(CURDIR)/build/home
export HOME

# ---- Records outside CI ----
ABLATION          := build/ablation
ABLATION_COPY     := $(ABLATION)/without_mf
ABLATION_CORNERS  := tt,ss_cold,ff_hot
CROSSINGS         := signoff/crossings/carlumo_crossings.toml
CROSSINGS_OUT     := build/crossings
CROSSINGS_CORNERS := ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,ff_hot_high_rc,ff_hot_low_vin
CURVES_OUT        := build/datasheet/curves
MARGINS_OUT       := build/datasheet/margins
MARGINS_LOADS     := 1p,2.2p,4.7p,10p,22p,47p,100p,150p,220p,330p,470p,680p,1n
SIGNOFF_VALUES    := build/signoff/carlumo/spec/values.csv
BUDGET_TABLE      := build/datasheet/budget.md
STAMP             := $(PYTHON) -m carlumo.datasheet stamp

# ---- Runs that the datasheet names, each recorded as it is run ----
SIGNOFF_RUN       := $(SIGNOFF) run signoff/carlumo.toml -j $(SIM_JOBS)
CURVES_RUN        := $(SIGNOFF) sim signoff/carlumo.toml curves --corner $(CORNERS) -j $(SIM_JOBS) \
                     --at range=0,1 --out $(CURVES_OUT)
MARGINS_RUN       := $(SIGNOFF) sim signoff/carlumo.toml margins --corner $(CORNERS) -j $(SIM_JOBS) \
                     --samples 0 --at range=0,1 --at iload=50u,5m --at cl=$(MARGINS_LOADS) \
                     --out $(MARGINS_OUT)
BUDGET_RUN        := $(PYTHON) -m carlumo.budget $(SIGNOFF_VALUES)

.PHONY: all venv gmid gds model png sim test pytest signoff budget ablation crossings datasheet clean

all: gmid gds model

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

# ---- Layout ----
# Magic's device generators run from the script, which writes every cell under build/gds,
# with the LVS schematic copied from spice/.
gds: build/gds/.stamp

build/gds/.stamp: layout/carlumo_layout.py $(wildcard spice/*.spice) $(VENV)/.stamp
	$(PYTHON) layout/carlumo_layout.py --out build/gds
	touch $@

# ---- Behavioural model ----
# The model bench loads the compiled model from here.
model: build/model/carlumo_ldo_model.osdi

build/model/carlumo_ldo_model.osdi: model/carlumo_ldo_model.va
	mkdir -p $(@D)
	openvaf $< -o $@

# The committed view, made from the cell just built.
png: gds
	$${PYTHON_EXE:-python3} layout/carlumo_png.py build/gds/carlumo_ldo.gds doc/carlumo_ldo.png

# ---- Main job: the regulator at the typical corner ----
sim: venv gds
	$(SIGNOFF) sim signoff/carlumo.toml reg --corner tt

# ---- Tests ----
test: gds model pytest signoff

pytest: gmid gds model
	$(PYTHON) -m pytest -q tests

# One model card serves every load of a corner, so its digest must be alike in each run.
signoff: gmid gds model
	@set -e; for config in $(RUN_CONFIGS); do \
	    echo "==== signoff run $$config"; \
	    $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS); \
	done
	$(PYTHON) -m carlumo.runs --corners $(CORNERS) digests build/signoff/carlumo

# ---- Output-error budget of the last sign-off run ----
# The table is read, never remade: a missing run fails, and make signoff writes one.
budget: venv
	$(BUDGET_RUN)

# ---- Feedforward ablation: the loop with and without Mf ----
# The copy without Mf is a record, not a planted fault: it drops the one line of XMF. Both runs
# take the schematic, because the drawn core of the copy would still hold Mf.
ablation: venv
	rm -rf $(ABLATION)
	mkdir -p $(ABLATION_COPY)/build
	cp -r spice benches carlumo signoff $(ABLATION_COPY)/
	ln -s $(CURDIR)/$(VENV) $(ABLATION_COPY)/$(VENV)
	test "$$(grep -c '^XMF ' spice/carlumo_comp.spice)" = 1
	sed -i '/^XMF /d' $(ABLATION_COPY)/spice/carlumo_comp.spice
	! grep -q '^XMF ' $(ABLATION_COPY)/spice/carlumo_comp.spice
	$(SIGNOFF) sim signoff/carlumo.toml loop --corner $(ABLATION_CORNERS) --samples 0 --schematic \
	    -j $(SIM_JOBS) --out $(ABLATION)/with_mf > $(ABLATION)/with_mf.log
	cd $(ABLATION_COPY) && $(SIGNOFF) sim signoff/carlumo.toml loop --corner $(ABLATION_CORNERS) \
	    --samples 0 --schematic -j $(SIM_JOBS) --out build/signoff/loop > ../without_mf.log
	$(PYTHON) -m carlumo.runs --corners $(ABLATION_CORNERS) compare loop pm_deg,gm_db,ugf_hz \
	    $(ABLATION)/with_mf $(ABLATION_COPY)/build/signoff/loop | tee $(ABLATION)/table.rst

# ---- Corner crossings: every bench of a row, and oppoint ----
# The benches run on the drawn cells at the conditions of their rows, the device figures of
# oppoint on the schematic.
crossings: venv gds
	rm -rf $(CROSSINGS_OUT)
	mkdir -p $(CROSSINGS_OUT)
	$(SIGNOFF) sim $(CROSSINGS) biasstart -j $(SIM_JOBS) --at tramp=10u,1m \
	    --out $(CROSSINGS_OUT)/biasstart > $(CROSSINGS_OUT)/biasstart.log
	$(SIGNOFF) sim $(CROSSINGS) reg -j $(SIM_JOBS) --at range=0,1 --at iload=50u,5m \
	    --out $(CROSSINGS_OUT)/reg > $(CROSSINGS_OUT)/reg.log
	$(SIGNOFF) sim $(CROSSINGS) oppoint -j $(SIM_JOBS) --schematic \
	    --out $(CROSSINGS_OUT)/oppoint > $(CROSSINGS_OUT)/oppoint.log
	$(SIGNOFF) sim $(CROSSINGS) loop -j $(SIM_JOBS) --at range=0,1 --at iload=50u,5m --at cl=10p,100p \
	    --out $(CROSSINGS_OUT)/loop > $(CROSSINGS_OUT)/loop.log
	$(SIGNOFF) sim $(CROSSINGS) psrr -j $(SIM_JOBS) --at range=0,1 --at iload=5m --at cl=100p \
	    --out $(CROSSINGS_OUT)/psrr > $(CROSSINGS_OUT)/psrr.log
	$(SIGNOFF) sim $(CROSSINGS) dropout -j $(SIM_JOBS) --at range=0,1 --at iload=5m \
	    --out $(CROSSINGS_OUT)/dropout > $(CROSSINGS_OUT)/dropout.log
	$(SIGNOFF) sim $(CROSSINGS) loadstep -j $(SIM_JOBS) --at range=0,1 --at cl=10p \
	    --out $(CROSSINGS_OUT)/loadstep > $(CROSSINGS_OUT)/loadstep.log
	$(SIGNOFF) sim $(CROSSINGS) startup -j $(SIM_JOBS) --at range=0,1 --at iload=50u,5m --at cl=10p,100p \
	    --out $(CROSSINGS_OUT)/startup > $(CROSSINGS_OUT)/startup.log
	$(SIGNOFF) sim $(CROSSINGS) iq -j $(SIM_JOBS) --at range=0,1 --at iload=50u \
	    --out $(CROSSINGS_OUT)/iq > $(CROSSINGS_OUT)/iq.log
	$(PYTHON) -m carlumo.runs --corners $(CROSSINGS_CORNERS) table \
	    $(CROSSINGS_OUT)/biasstart:biasstart:settle_us,i_on_ua,i_final_ua \
	    $(CROSSINGS_OUT)/reg:reg:vout \
	    $(CROSSINGS_OUT)/oppoint:oppoint:pass_share,mf_ua,gmp_us,gmf_us,gm2_us \
	    $(CROSSINGS_OUT)/loop:loop:pm_deg,gm_db,crossings,ugf_hz \
	    $(CROSSINGS_OUT)/psrr:psrr:psrr_10k_db,psrr_100k_db \
	    $(CROSSINGS_OUT)/dropout:dropout:dropout_mv,vout_nom \
	    $(CROSSINGS_OUT)/loadstep:loadstep:undershoot_mv,settle_us,overshoot_mv,fall_settle_us \
	    $(CROSSINGS_OUT)/startup:startup:settle_us,vout_peak,overshoot_pct,bias_settle_us \
	    $(CROSSINGS_OUT)/iq:iq:iq_ua \
	    | tee $(CROSSINGS_OUT)/table.rst

# ---- Datasheet ----
# Each run is recorded (command, commit, date, digest of the sources) as it starts, and marked
# finished only once it has passed, so the generator never names a run that failed.
datasheet: venv gds model
	$(STAMP) signoff -- $(SIGNOFF_RUN)
	$(SIGNOFF_RUN)
	$(STAMP) signoff --done
	$(STAMP) crossings -- make crossings
	$(MAKE) crossings
	$(STAMP) crossings --done
	$(STAMP) curves -- $(CURVES_RUN)
	$(CURVES_RUN)
	$(STAMP) curves --done
	$(STAMP) margins -- $(MARGINS_RUN)
	$(MARGINS_RUN)
	$(STAMP) margins --done
	$(STAMP) budget -- $(BUDGET_RUN)
	$(BUDGET_RUN) > $(BUDGET_TABLE)
	$(STAMP) budget --done
	$(PYTHON) -m carlumo.datasheet write

clean:
	rm -rf build
