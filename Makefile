# ---------------------------------------------------------------------------
# Makefile  Set-up, tests, benches and sign-off of beilna
# ---------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= sparam
CORNER  ?= tt

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all setup gds lef model ctrl test signoff bench margins crossings diff-margins diff-crossings sensitivity pad-count supply-sweep model-sweeps plots results results-diff clean

all: gds test signoff

# ===========================================================================
# Set-up
# ===========================================================================

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	@command -v apt-get >/dev/null && [ "$$(id -u)" = 0 ] && \
	  { dpkg -s python3-venv >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y -qq python3-venv; }; } || true
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ===========================================================================
# Layout
# ===========================================================================

GDS       := build/gds/beilna_core.gds
MACRO_GDS := build/gds/beilna_macro.gds
MACRO_LEF := build/lef/beilna_macro.lef
DRAWING   := layout/draw.py $(VENV)/.done

gds: $(GDS) $(MACRO_GDS) $(MACRO_LEF)

# the committed LEF, copied from the one just written
lef: $(MACRO_LEF)
	cp $(MACRO_LEF) lef/beilna_macro.lef

$(GDS): layout/core.py $(DRAWING)
	$(PYTHON) layout/core.py $@

$(MACRO_GDS): layout/macro.py layout/supply.py layout/gain_drv.py $(GDS) $(DRAWING)
	$(PYTHON) layout/macro.py $@ $(GDS)

# signoff compares it with the committed one
$(MACRO_LEF): layout/lef.py $(MACRO_GDS)
	@mkdir -p $(dir $@)
	$(PYTHON) layout/lef.py $(MACRO_GDS) $@

# ===========================================================================
# Verilog-A model and logic
# ===========================================================================

OSDI := build/model/beilna.osdi

model: $(OSDI)

$(OSDI): model/beilna.va
	@mkdir -p $(dir $@)
	openvaf model/beilna.va -o $@

# the model bench at tt on the extracted macro, then its curves against the
# transistors' from that run folder
MODEL_RUN := build/model/bench_tt/spec/model/tt
MODEL_RUN_NAME ?= model bench at tt, commit $(shell git rev-parse --short HEAD)

model-sweeps: setup gds model
	signoff sim signoff/beilna.toml model --corner tt --out build/model/bench_tt
	PYTHONPATH=. $(PYTHON) model/sweep.py $(MODEL_RUN) --run "$(MODEL_RUN_NAME)"

# reruns the stock flow and rewrites netlists/beilna_ctrl.spice
ctrl: setup
	python3 flow/run_flow.py --update-netlist

# ===========================================================================
# Tests and sign-off
# ===========================================================================

test: setup model
	$(PYTHON) -m pytest -q tests

signoff: setup gds model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# ===========================================================================
# While designing
# ===========================================================================

bench: setup gds model
	signoff sim signoff/beilna.toml $(BENCH) --corner $(CORNER)

margins: setup
	signoff sim design/beilna_design.toml margins --corner ss_cold --schematic --out build/margins

# one bench of each block at each crossing of the ranges, outside CI
CROSSINGS        := ff_hot_low ss_cold_bcs ff_cold_wcs sf_hot fs_cold
CROSSING_BENCHES := sparam step noise supply startup wakeup follower_step tran model

crossings: setup gds
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim design/beilna_design.toml $$bench --corner $$corner \
	      --out build/crossings/$$bench.$$corner || exit 1; \
	  done; \
	done

# beilna_diff's headroom at ss_cold and its benches at the same crossings. The
# balance and supply rows read mismatch samples, so those two run 30 of them.
# The power row is set at tt and misses at the high-supply crossings, so a
# missed row is printed and the target goes on, while a run without rows, or
# with a row not measured, stops it.
DIFF_BENCHES         := sparam noise startup wakeup
DIFF_SAMPLED_BENCHES := balance supply

diff-margins: setup
	signoff sim design/beilna_diff_design.toml margins --corner ss_cold --schematic --out build/diff_margins

define diff_crossing
	out=build/diff_crossings/$(1).$(2); mkdir -p build/diff_crossings; \
	signoff sim design/beilna_diff_design.toml $(1) --corner $(2) $(3) --out $$out > $$out.log 2>&1; \
	grep -q '^row' $$out.log && ! grep -q '^row [^,]*, not measured' $$out.log \
	  || { cat $$out.log; exit 1; }; \
	grep '^row' $$out.log
endef

diff-crossings: setup
	@for corner in $(CROSSINGS); do \
	  for bench in $(DIFF_BENCHES); do \
	    $(call diff_crossing,$$bench,$$corner,); \
	  done; \
	  for bench in $(DIFF_SAMPLED_BENCHES); do \
	    $(call diff_crossing,$$bench,$$corner,--samples 30); \
	  done; \
	done

# ===========================================================================
# Package sensitivity, outside CI
# ===========================================================================

# Each variant runs in its own copy of the project with design/package/VARIANT
# in place of the benches' package. A missed row is the figure wanted, while a
# run without rows, or with a row not measured, stops the target.
GROUND_VARIANTS := common_ground one_wire three_wires
GROUND_RUNS     := supply.tt supply.ss_cold sparam.ss_hot sparam.ff_cold step.ss_hot
WIRE_VARIANTS   := six_wires wires_shorter wires_longer vdd_shorter_vss_longer \
                   vdd_longer_vss_shorter coupled_pad_order coupled_rfin_beside_ls \
                   coupled_vdd_near_ls
WIRE_RUNS       := supply.tt supply.ss_cold supply.ss_hot supply.ff_cold sparam.ss_hot sparam.ff_cold
COUNT_VARIANTS  := three_wires four_wires five_wires six_wires
COUNT_RUNS      := supply.tt supply.ss_cold supply.ss_hot supply.ff_cold

define package_runs
	@for variant in $(1); do \
	  root=build/sensitivity/$$variant/project; rm -rf $$root; mkdir -p $$root/build; \
	  rsync -a --exclude build --exclude .git ./ $$root/; \
	  ln -s $(CURDIR)/build/gds $(CURDIR)/build/model $$root/build/; \
	  cp design/package/$$variant/*.spice $$root/benches/; \
	  for run in $(2); do \
	    out=build/sensitivity/$$variant/$$run; \
	    (cd $$root && signoff sim signoff/beilna.toml $${run%.*} --corner $${run#*.} \
	      --out $(CURDIR)/$$out) > $$out.log 2>&1; \
	    grep -q '^row' $$out.log && ! grep -q '^row [^,]*, not measured' $$out.log \
	      || { cat $$out.log; exit 1; }; \
	    grep '^row' $$out.log | sed "s/^/$$variant $$run: /"; \
	  done; \
	done
endef

sensitivity: setup gds model
	$(PYTHON) design/package/make_variants.py --check
	$(call package_runs,$(GROUND_VARIANTS),$(GROUND_RUNS))
	$(call package_runs,$(WIRE_VARIANTS),$(WIRE_RUNS))
	$(call package_runs,$(COUNT_VARIANTS),$(COUNT_RUNS))
	$(PYTHON) design/package/pad_count.py build/sensitivity $(COUNT_VARIANTS)

# the VSS wire count alone, for a rerun on a changed supply network
pad-count: setup gds model
	$(PYTHON) design/package/make_variants.py --check
	$(call package_runs,$(COUNT_VARIANTS),$(COUNT_RUNS))
	$(PYTHON) design/package/pad_count.py build/sensitivity $(COUNT_VARIANTS)

# the decap, feed and filter against peaking, rejection and drop, on the
# schematic supply around the extracted core (plates hf,bulk,f,dump, then
# Rs, R_d, Rf and Rdump in ohm), outside CI
SUPPLY_CASES ?= 13,8,6,1,2.0,4.0,5.0,5.0 2,4,5,1,2.9,8.0,4.0,5.0 2,4,5,1,2.0,8.0,4.0,5.0 \
  2,4,5,1,1.5,8.0,4.0,5.0 2,4,5,1,2.9,4.0,4.0,5.0 2,4,5,1,2.9,12.0,4.0,5.0 \
  2,4,5,1,2.9,8.0,5.0,5.0 3,5,3,1,2.9,8.0,4.0,5.0 2,2,5,1,2.9,8.0,4.0,5.0 \
  2,4,2,1,2.9,8.0,4.0,5.0 1,2,3,1,2.9,8.0,4.0,5.0

supply-sweep: setup gds
	$(PYTHON) design/supply/sweep.py $(SUPPLY_CASES)

# types doc/results.rst from the last sign-off run; RUN names that run
RUN ?= make signoff in this checkout

results: setup
	$(PYTHON) doc/make_results.py build/signoff/beilna/spec/values.csv --run "$(RUN)" --out doc/results.rst

results-diff: setup
	$(PYTHON) doc/make_results.py build/signoff/beilna_diff/spec/values.csv --config signoff/beilna_diff.toml \
	  --netlist schematic --run "$(RUN)" --out doc/results_diff.rst

plots: setup gds
	$(PYTHON) doc/plots/plot_layout.py $(GDS) doc/plots/core_layout.png beilna_core
	$(PYTHON) doc/plots/plot_macro.py $(MACRO_GDS) doc/plots/macro_layout.png netlists/beilna.spice
	signoff sim signoff/beilna.toml sparam --corner tt
	PYTHONPATH=. $(PYTHON) doc/plots/plot_sparam.py build/signoff/beilna.sim.sparam/spec/sparam/tt doc/plots/sparam_tt.png

clean:
	rm -rf build
