PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := cells/sram_array.sp cells/row_decoder.sp benches/macro_stimulus.inc benches/retention_stimulus.inc \
	benches/power_stimulus.inc benches/standby_stimulus.inc benches/checkerboard_ic.inc \
	benches/array_checkerboard_ic.inc

.PHONY: all setup netlists check-generated pytest signoff test macro partition clean

all: netlists

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# NETLISTS
netlists:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_row_decoder.py
	$(PYTHON) scripts/gen_stimulus.py

# The committed netlists must be what the scripts type out now.
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: check-generated pytest signoff partition

# MAIN JOB
macro: setup netlists
	signoff sim signoff/sram32x4.toml macro --corner tt

partition: setup
	$(PYTHON) -m model.partition

clean:
	rm -rf build
