PYTHON := build/venv/bin/python
CONFIG := signoff/adc_driver.toml
BLOCKS := bias gain_network ota_core

.PHONY: setup sizing layout model dynamic-range typical test signoff clean

# PYTHON ENVIRONMENT
setup: build/venv/.stamp

build/venv/.stamp: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# STOCHASTIC TABLES AND SIZING
include tiledlut/lut.mk

$(LUT_DIR)/sweep.stamp $(LUT_HV_DIR)/sweep.stamp: build/venv/.stamp

sizing: lut
	$(PYTHON) -m tiledlut size
	$(PYTHON) -m tiledlut size --family hv

# LAYOUT
# Always redrawn, because a planted fault patches a script in a copy whose
# GDS may look newer than the patch. The top reads the blocks' GDS, so it
# follows them, and it also writes the LEF abstract. The hv blocks come after
# the lv ones.
layout: build/venv/.stamp
	@for block in $(BLOCKS) adc_driver bias_hv ota_core_hv; do $(PYTHON) layout/$$block.py || exit 1; done

# BEHAVIOURAL MODEL
model: build/model/adc_driver.osdi

build/model/adc_driver.osdi: model/adc_driver.va
	@mkdir -p build/model
	openvaf $< -o $@

# DYNAMIC RANGE
# The model is fitted and the output noise read at tt and ss_hot, each run in
# its own folder, and the amplitude sweep then runs through the model. sim's
# exit status is not used, because --corner moves the tt-only rows to ss_hot;
# the sweep fails on any run folder that is missing or lacks its figures.
RANGE_RUNS := build/dynamic_range

dynamic-range: lut layout model
	@for corner in tt ss_hot; do for run in model noise; do \
	  rm -rf $(RANGE_RUNS)/$$run.$$corner; \
	  signoff sim $(CONFIG) $$run --corner $$corner --out $(RANGE_RUNS)/$$run.$$corner > /dev/null || true; \
	done; done
	$(PYTHON) model/dynamic_range.py --runs $(RANGE_RUNS) --out doc/dynamic_range.png

# DESIGN CHECKS WITHOUT ROWS
# make stage2-hd3 (open-loop HD3 of stage 2 at the five locked corners),
# make headroom (|Vds| - Vdsat of every device but the power-down switches,
# at the five corners and the four crossings, with vocm open and at both ends
# of its range) and make crossings (the shortest bench of each block at the
# crossings, outside CI)
include benches/checks.mk

# DATASHEET CURVES
# make plots runs the benches behind the datasheet's curves on the extracted
# core, one at a time, and draws them.
include doc/plots.mk

# TYPICAL BENCHES
# Every bench of the configuration runs once at tt (the offset bench over its
# 30 mismatch samples), TYPICAL_JOBS at a time on one core each, each into its
# own log, and the rows are then printed as one table. CONFIG picks the
# variant: make typical CONFIG=signoff/adc_driver_hv.toml.
TYPICAL_JOBS ?= $(shell nproc)
TYPICAL_DIR = build/typical/$(VARIANT)
CONFIG_BENCHES = $(shell $(PYTHON) -c "import sys, tomllib; print(' '.join(bench['name'] for bench in tomllib.load(open(sys.argv[1], 'rb'))['bench']))" $(CONFIG))

typical: lut layout model
	@rm -rf $(TYPICAL_DIR) && mkdir -p $(TYPICAL_DIR)
	@echo $(CONFIG_BENCHES) | tr ' ' '\n' | xargs -P $(TYPICAL_JOBS) -I {} sh -c \
	  'signoff sim $(CONFIG) {} --corner tt -j 1 --out $(TYPICAL_DIR)/{} > $(TYPICAL_DIR)/{}.log 2>&1 || { cat $(TYPICAL_DIR)/{}.log; exit 1; }'
	@echo
	@head -n 2 $(TYPICAL_DIR)/op/spec/table.md
	@for bench in $(CONFIG_BENCHES); do tail -n +3 $(TYPICAL_DIR)/$$bench/spec/table.md; done

# TESTS
test: lut model
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: lut layout model
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
