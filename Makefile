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

layout:
	mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -t -r layout/core.py -rd output=$(BUILD)/layout/core.gds

# Magic's extraction through signoff, every set of parallel fingers then merged into m = k
extracted: layout
	signoff extract signoff/alotrack_core.toml core
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/core.spice $(BUILD)/extracted/core_merged.spice

layout-image: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -t -r layout/image.py

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

lock: deps rtl extracted
	signoff sim $(CONFIG) lock --corner $(CORNER)

bench: deps rtl extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

model: deps
	$(PYTHON) -m model.loop

# Lock bench at tt on the three worst stretches of the model scan at nominal K/Kc, the three
# side by side, each in its own folder (about an hour on 8 cores, outside CI)
model-check: deps rtl extracted
	mkdir -p $(BUILD)/model-check
	$(PYTHON) -m model.loop --check-stretches > $(BUILD)/model-check/stretches.txt
	pids=""; for stretch in $$(cat $(BUILD)/model-check/stretches.txt); do \
	    name=$$(echo $$stretch | tr ',' '_'); \
	    ALOTRACK_STRETCH=$$stretch signoff sim $(CONFIG) lock --corner tt \
	        --out $(BUILD)/model-check/sim_$$name > $(BUILD)/model-check/lock_$$name.txt 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for file in $(BUILD)/model-check/lock_*.txt; do \
	    echo "$$file:"; grep -o "lock_symbols=[^,]*\|vctrl_settle_[a-z]*_symbols=[^,]*\|phase_settle_[a-z]*_symbols=[^,]*\|slips_[a-z]*=[^,]*\|k_over_kc_forced=[^,]*" $$file | tr '\n' ' '; echo; \
	done; \
	ratio=$$(grep -ho "k_over_kc_forced=[0-9.]*" $(BUILD)/model-check/lock_*.txt | head -n 1 | cut -d= -f2); \
	if [ -z "$$ratio" ]; then echo "no K/Kc in the lock runs' output"; exit 1; fi; \
	$(PYTHON) -m model.loop --readings $$ratio $$(cat $(BUILD)/model-check/stretches.txt) || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Block benches at the corner crossings (outside CI)
# ------------------------------------------------------------------------------

CROSSINGS        := crossings/crossings.toml
CROSSING_CORNERS ?= ss_cold_low ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := transfer ota_settle ota_loop vco_vi_loop startup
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
