# ------------------------------------------------------------------------------
# Makefile  builds, benches and checks of alotrack
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  ?= signoff/alotrack.toml
CORNER  ?= tt
BENCH   ?= lock
BUILD   := build

export PYTHONPATH := $(CURDIR)

.PHONY: all deps rtl layout extracted layout-image lock bench test model model-check transfer crossings signoff pending clean

all: rtl

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Test-mode counter for d_cosim
# ------------------------------------------------------------------------------

rtl: $(BUILD)/rtl/vco_counter

$(BUILD)/rtl/vco_counter: rtl/vco_counter.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Drawn integrator core
# ------------------------------------------------------------------------------

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The kit's PyCell library writes its preprocessed modules under one fixed name in the temp
# folder and removes them, so two layout builds at once (the planted faults) collide there;
# each checkout keeps its own temp folder.
LAYOUT_TMP := $(abspath $(BUILD))/layout/tmp

layout:
	mkdir -p $(BUILD)/layout $(LAYOUT_TMP)
	TMPDIR=$(LAYOUT_TMP) KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -t -r layout/core.py -rd output=$(BUILD)/layout/core.gds

# Magic's extraction through signoff, every set of parallel fingers then merged into m = k
extracted: layout
	signoff extract signoff/alotrack_core.toml core
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/core.spice $(BUILD)/extracted/core_merged.spice

layout-image: layout
	TMPDIR=$(LAYOUT_TMP) KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -t -r layout/image.py

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

lock: deps rtl extracted
	signoff sim $(CONFIG) lock --corner $(CORNER)

bench: deps rtl extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# MODEL_OPTIONS takes the scan's own options, for example --aid bound (python3 -m model.loop -h).
# Only the default scan rewrites model/stretches.csv.
MODEL_OPTIONS ?=

model: deps
	$(PYTHON) -m model.loop $(MODEL_OPTIONS)

# Lock bench on the three worst stretches of the model scan, side by side, each at the corner
# whose K/Kc lies nearest the one that found it (about an hour on 8 cores, outside CI). The
# corners' K/Kc come from the model's last record of k_over_kc_forced unless CORNER_RATIOS gives
# them, for example CORNER_RATIOS="tt=0.16 ss_cold=0.18 ff_hot=0.155".
CORNER_RATIOS ?=

model-check: deps rtl extracted
	mkdir -p $(BUILD)/model-check
	$(PYTHON) -m model.loop --check-stretches $(CORNER_RATIOS) > $(BUILD)/model-check/stretches.txt
	pids=""; while read corner stretch found; do \
	    name=$${corner}_$$(echo $$stretch | tr ',' '_'); \
	    ALOTRACK_STRETCH=$$stretch signoff sim $(CONFIG) lock --corner $$corner \
	        --out $(BUILD)/model-check/sim_$$name > $(BUILD)/model-check/lock_$$name.txt 2>&1 & \
	    pids="$$pids $$!"; \
	done < $(BUILD)/model-check/stretches.txt; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	while read corner stretch found; do \
	    file=$(BUILD)/model-check/lock_$${corner}_$$(echo $$stretch | tr ',' '_').txt; \
	    echo "$$corner, stretch $$stretch, found at K/Kc $$found:"; \
	    grep -o "\(lock_symbols\|[a-z]*_settle_[a-z]*_symbols\|slips_[a-z]*\|release_phase[a-z_]*\|decision_errors\|k_over_kc_forced\) *= *[^, ]*" $$file | tr -d ' ' | tr '\n' ' '; echo; \
	    ratio=$$(grep -o "k_over_kc_forced *= *[0-9.]*" $$file | head -n 1 | tr -d ' ' | cut -d= -f2); \
	    if [ -z "$$ratio" ]; then echo "no K/Kc in $$file"; status=1; continue; fi; \
	    $(PYTHON) -m model.loop --readings $$ratio $$stretch || status=1; \
	done < $(BUILD)/model-check/stretches.txt; \
	exit $$status

# ------------------------------------------------------------------------------
# Block benches at the corner crossings (outside CI)
# ------------------------------------------------------------------------------

CROSSINGS        := crossings/crossings.toml
CROSSING_CORNERS ?= ss_cold_low ff_hot_low ss_bcs ff_wcs ff_wcs_high ss_bcs_low tt_hot_low tt_hot_high \
                    ss_hot_low ss_hot_high ss_cold_high tt_cold_high ff_cold_high
CROSSING_BENCHES := transfer ota_settle ota_loop vco_vi_loop vco_gain startup
AT_startup       := ramp=1u ramp=10u ramp=100u

# Two simulations at a time: two benches, each through its corners in turn. Runs of one
# bench share signoff's run folder, so they must never overlap, and each 'at' value is run
# on its own because signoff would start them all at once. The testmode bench is left out,
# at about 15 min a run.
crossings:
	mkdir -p $(BUILD)/crossings
	$(MAKE) -k -j2 $(CROSSING_BENCHES:%=crossings-%); \
	status=$$?; \
	cat $(BUILD)/crossings/*/*.txt > $(BUILD)/crossings/summary.txt; \
	exit $$status

crossings-%:
	mkdir -p $(BUILD)/crossings/$*
	status=0; \
	for corner in $(CROSSING_CORNERS); do \
	    for at in $(or $(AT_$*),none); do \
	        if [ $$at = none ]; then option=; run=$$corner; \
	        else option="--at $$at"; run=$${corner}_$$(echo $$at | tr = _); fi; \
	        start=$$(date +%s); \
	        signoff sim $(CROSSINGS) $* --corner $$corner $$option \
	            > $(BUILD)/crossings/$*/$$run.txt 2>&1 || status=1; \
	        echo "$* $$run: $$(( $$(date +%s) - start )) s" >> $(BUILD)/crossings/$*/$$run.txt; \
	        cp -r $(BUILD)/signoff/crossings.sim.$*/spec/$*/. $(BUILD)/crossings/$*/; \
	    done; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps rtl extracted
	status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
