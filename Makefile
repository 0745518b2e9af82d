# ----------------------------------------------------------------------------
# Makefile  Lyntap builds, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
CONFIG  := signoff/lyntap.toml
JOBS    ?= $(shell nproc)
export TMPDIR := /tmp

.PHONY: all ctrl model model-bench ctrl-bench ctrl-flow datasheet layout layout-png gmid sizing sim optable crossings pytest signoff test pending clean

all: ctrl

# ============================================================================
# Control netlist
# ============================================================================
# The gate netlists of four and eight channels are committed as
# cells/lyntap_ctrl.spice and cells/lyntap_ctrl8.spice; this rebuilds both.

build/ctrl/lyntap_ctrl.json: rtl/lyntap_ctrl.sv scripts/ctrl_synth.ys
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -s scripts/ctrl_synth.ys

build/ctrl/lyntap_ctrl8.json: rtl/lyntap_ctrl.sv scripts/ctrl_synth.ys scripts/ctrl_synth8.ys
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth8.log -s scripts/ctrl_synth8.ys

ctrl: build/ctrl/lyntap_ctrl.json build/ctrl/lyntap_ctrl8.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py build/ctrl/lyntap_ctrl.json cells/lyntap_ctrl.spice
	$(PYTHON) scripts/ctrl_spice.py build/ctrl/lyntap_ctrl8.json cells/lyntap_ctrl8.spice

# ============================================================================
# Model
# ============================================================================
# The behavioural model is compiled, never committed; signoff loads the .osdi.

build/model/lyntap.osdi: model/lyntap.va
	mkdir -p build/model
	openvaf $< -o $@

model: build/model/lyntap.osdi

# ============================================================================
# Layout
# ============================================================================
# Each drawn block has one script, layout/CELL.py, and its GDS is built,
# never committed. The kit's PCells need the klayout module, which the Python
# named by PYTHON_EXE carries.

# The mux's script takes the channel count after the GDS path, so it also
# draws lyntap_mux8, and given a .inc path it writes the well junctions
# that the change bench adds.

DRAWN := $(patsubst layout/%.py,%,$(wildcard layout/lyntap_*.py))

layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE to a Python with the klayout and gdstk modules" >&2; exit 1; }
	@for cell in $(DRAWN); do \
		echo "$(KLAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds"; \
		$(KLAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done
	$(KLAYOUT_PYTHON) layout/lyntap_mux.py build/gds/lyntap_mux8.gds 8
	$(KLAYOUT_PYTHON) layout/lyntap_mux.py benches/wells.inc 4
	$(KLAYOUT_PYTHON) layout/lyntap_mux.py benches/eight/wells.inc 8

# The picture shows the drawn blocks side by side in the order of the signal.
PICTURE_ORDER := lyntap_mux lyntap_bias lyntap_core lyntap_iso

layout-png: layout
	$(KLAYOUT_PYTHON) layout/picture.py doc/lyntap_blocks.png $(patsubst %,build/gds/%.gds,$(filter $(DRAWN),$(PICTURE_ORDER)))

# ============================================================================
# Sizing
# ============================================================================

gmid:
	$(PYTHON) sizing/gmid_sweep.py

sizing: gmid
	$(PYTHON) sizing/first_cut.py

# ============================================================================
# Simulation and sign-off
# ============================================================================

# The main function, the step, the loop and the boost at typical, a few
# minutes on 8 cores. The wake-up, the supply current and every other row
# are run by make test.
sim: layout model
	$(SIGNOFF) sim $(CONFIG) route settle stability boost --corner typical -j $(JOBS) --out build/sim
	@cat build/sim/spec/table.md

optable: layout
	$(SIGNOFF) sim $(CONFIG) operating -j $(JOBS) --out build/optable

# Crossings of the specification's ranges, outside CI. CROSSINGS_FLAGS=--schematic
# runs them on the schematic where the core is drawn. Only dc_error takes
# mismatch samples, because --samples would give every bench that many.
CROSSING_CORNERS := cross_ss_cold_high,cross_ff_hot_low,cross_ss_bcs_hot_low,cross_ff_wcs_hot_high,cross_sf_hot_low,cross_fs_hot_low
CROSSINGS_FLAGS  ?=
CROSSINGS_OUT    ?= build/crossings

crossings: layout
	$(SIGNOFF) sim doc/crossings.toml route settle stability wakeup boost operating \
		--corner $(CROSSING_CORNERS) -j $(JOBS) --out $(CROSSINGS_OUT) $(CROSSINGS_FLAGS)
	$(SIGNOFF) sim doc/crossings.toml dc_error \
		--corner $(CROSSING_CORNERS) --samples 50 -j $(JOBS) --out $(CROSSINGS_OUT)/dc_error $(CROSSINGS_FLAGS)

# The control's Icarus bench and its OpenROAD flow on their own.
ctrl-bench:
	$(SIGNOFF) sim $(CONFIG) ctrl_bench --out build/ctrl_bench

ctrl-flow:
	$(SIGNOFF) sim $(CONFIG) ctrl_flow --out build/ctrl_flow

# Model fit and settling comparison at one corner (MODEL_CORNER).
MODEL_CORNER ?= typical
model-bench: model layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER) --out build/model_bench/$(MODEL_CORNER)

# The datasheet and its plots from fresh runs at every corner, outside CI.
datasheet: layout model
	$(PYTHON) scripts/datasheet.py --cores $(JOBS)

pytest:
	$(PYTHON) -m pytest -q tests

# Each drawn block's own configuration first, then the tap's for four and
# for eight channels.
CONFIG8       := signoff/lyntap8.toml
BLOCK_CONFIGS := $(filter-out $(CONFIG) $(CONFIG8) signoff/lyntap.limits.toml,$(wildcard signoff/*.toml))

# The two taps run side by side, each with every core, so that the cores
# stay busy while the other's longest runs finish; each one's report is
# printed when both have ended.
signoff: layout model
	@for config in $(BLOCK_CONFIGS); do \
		echo "$(SIGNOFF) run $$config -j $(JOBS)"; \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done
	@mkdir -p build/logs
	@echo "$(SIGNOFF) run $(CONFIG) -j $(JOBS) and $(SIGNOFF) run $(CONFIG8) -j $(JOBS), side by side"
	@$(SIGNOFF) run $(CONFIG) -j $(JOBS) > build/logs/lyntap.log 2>&1 & four=$$!; \
	$(SIGNOFF) run $(CONFIG8) -j $(JOBS) > build/logs/lyntap8.log 2>&1; eight=$$?; \
	wait $$four; four=$$?; \
	cat build/logs/lyntap.log build/logs/lyntap8.log; \
	test $$four -eq 0 && test $$eight -eq 0

test: pytest signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build
