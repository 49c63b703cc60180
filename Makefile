PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := cells/sram_array.sp cells/row_decoder.sp benches/macro_stimulus.inc benches/retention_stimulus.inc \
	benches/power_stimulus.inc benches/standby_stimulus.inc benches/trim_read_stimulus.inc benches/checkerboard_ic.inc \
	benches/array_checkerboard_ic.inc

.PHONY: all setup netlists gds kit-lvs array_lvs layout_png check-generated pytest rules signoff test macro partition crossings clean logic flow model-params plots spread production

all: netlists

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# NETLISTS
netlists:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_row_decoder.py
	$(PYTHON) scripts/gen_stimulus.py

# LAYOUT
# One klayout.db script a drawn leaf, layout/LEAF.py, writing build/gds/LEAF.gds.
DRAWN := sram_array precharge column_mux write_driver sense_amp output_buffer row_decoder sae_delay control
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs

gds:
	@for leaf in $(DRAWN); do $(PYTHON) layout/$$leaf.py || exit 1; done

# The kit's own LVS deck reads neither '$$' comments nor MOSFETs called as X, so the
# netlist it is given has the comments cut and the kit devices as M lines. Deep mode keeps
# the bitcell as a cell, because the flat compare of the 128 cells did not finish in 10
# minutes. The script exits 0 on a mismatch, so its summary line is checked.
LVS_NETLIST_sram_array := cells/bitcell.sp cells/sram_array.sp
kit-lvs-%: gds
	rm -rf build/klayout_lvs/$*
	mkdir -p build/klayout_lvs/$*
	{ echo "* $* for the kit's LVS deck"; cat $(or $(LVS_NETLIST_$*),cells/$*.sp) \
		| sed -E 's/ *\$$ .*//; s/^X([^ ]+( [^ ]+){4} sg13_)/M\1/'; } > build/klayout_lvs/$*/$*.cdl
	$(PYTHON) $(KIT_LVS)/run_lvs.py --layout=build/gds/$*.gds --netlist=build/klayout_lvs/$*/$*.cdl \
		--topcell=$* --run_mode=deep --run_dir=build/klayout_lvs/$* > build/klayout_lvs/$*/run.log 2>&1 || true
	@grep -E '\| (Status|Outcome) ' build/klayout_lvs/$*/run.log
	@grep -qE '\| Status +\| PASS ' build/klayout_lvs/$*/run.log

# Every drawn leaf through the kit's deck; the result of each is printed, failures too.
kit-lvs:
	@status=0; for leaf in $(DRAWN); do echo "kit LVS: $$leaf"; $(MAKE) -s kit-lvs-$$leaf || status=1; done; exit $$status

array_lvs: kit-lvs-sram_array

# Layout pictures: the array, the nine leaves placed on the floorplan with the column periphery
# under the array, and the sense amplifier's quads
layout_png: gds
	$(PYTHON) layout/sram_array.py --png doc/array_layout.png
	$(PYTHON) layout/floorplan.py --png doc/floorplan.png --periphery-png doc/column_periphery.png
	$(PYTHON) layout/sense_amp.py --png doc/sense_amp_quad.png

# The committed netlists must be what the scripts type out now.
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration is run, so one that fails does not hide the verdicts of the rest.
signoff: netlists gds
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# The kit's latch-up tie distance and wide-metal spacing, measured on every drawn leaf
rules: gds
	@status=0; for leaf in $(DRAWN); do echo "$$leaf:"; $(PYTHON) layout/kit_rules.py build/gds/$$leaf.gds || status=1; done; exit $$status

test: check-generated pytest rules signoff partition

# MAIN JOB
macro: setup netlists
	signoff sim signoff/sram32x4.toml macro --corner tt

partition: setup
	$(PYTHON) -m model.partition

# TRIM SEARCH
# The logic bench's typical case reads the model parameters of one typical model bench run.
model-params: setup netlists gds
	signoff sim signoff/sram32x4.toml model --corner tt -j 1 --out build/runs/model-params
	mkdir -p model/params
	{ echo "# typed out by make model-params from the model bench at tt (build/runs/model-params); do not edit"; \
		cat build/runs/model-params/spec/model/tt/model.params; } > model/params/tt.params

logic:
	$(PYTHON) tb/run_logic.py

flow:
	sh flow/trim_search/run.sh

# DATASHEET
# Plots and the chosen-code spread are made from named runs, and the production sweep runs its own;
# none of them is run by CI. MODEL_RUNS are model bench runs, one a corner.
MODEL_RUNS ?= $(foreach corner,tt ss ff sf fs,build/runs/sheet-model-$(corner))
SNM_RUN ?= build/runs/sheet-snm-fs
OFFSET_RUN ?= build/runs/sheet-offset-tt

plots: setup
	$(PYTHON) scripts/plot_trim.py $(MODEL_RUNS)
	$(PYTHON) scripts/plot_butterfly.py $(SNM_RUN)
	$(PYTHON) scripts/plot_offset.py $(OFFSET_RUN)

spread: setup
	$(PYTHON) scripts/spread.py -j 3 $(MODEL_RUNS)

production: setup netlists gds
	$(PYTHON) scripts/production_sweep.py -j 3

# CROSSINGS
# Run by hand once before the corners close, never from CI. JOBS runs share the cores, one
# ngspice thread each, and SKIP leaves benches out (for example SKIP="decoder sae_delay").
JOBS ?= 1
SKIP ?=
crossings: setup netlists
	$(PYTHON) scripts/crossings.py -j $(JOBS) --skip $(SKIP)

clean:
	rm -rf build
