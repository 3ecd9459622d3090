PYTHON ?= build/venv/bin/python
CONFIG ?= signoff/adc_driver.toml
CHECK_JOBS ?= 4
RUN_CORNER := $(PYTHON) benches/run_corner.py --config $(CONFIG)

# The 1.2 V driver's results stay in build/checks, and another configuration's
# go in a folder of its name (make headroom CONFIG=signoff/adc_driver_hv.toml).
VARIANT := $(basename $(notdir $(CONFIG)))
CHECKS_DIR := build/checks$(if $(filter adc_driver,$(VARIANT)),,/$(VARIANT))

.PHONY: stage2-hd3 headroom crossings

# DESIGN CHECKS WITHOUT ROWS
# The corners and crossings come from simulate/corners.py, which reads the
# locked ones from the limits file that CONFIG includes. Runs go up to CHECK_JOBS at a time, one
# ngspice thread each, and print in a fixed order. Every run is tried, and a
# target fails at its end if any run failed. Results collect in a partial
# file that is renamed only once every run has passed, so that a failed
# target never leaves a table that looks complete.
stage2-hd3:
	@mkdir -p $(CHECKS_DIR)
	@rm -f $(CHECKS_DIR)/stage2_hd3.txt $(CHECKS_DIR)/stage2_hd3.part
	@status=0; \
	$(RUN_CORNER) benches/stage2_hd3.sp --locked --jobs $(CHECK_JOBS) \
	  --post measure.stage2_hd3 > $(CHECKS_DIR)/stage2_hd3.part || status=1; \
	cat $(CHECKS_DIR)/stage2_hd3.part; \
	[ $$status -eq 0 ] && mv $(CHECKS_DIR)/stage2_hd3.part $(CHECKS_DIR)/stage2_hd3.txt

# headroom runs with vocm open (vocm_end 0), then driven at the bottom (-1)
# and the top (1) of its range.
headroom:
	@mkdir -p $(CHECKS_DIR)
	@rm -f $(CHECKS_DIR)/headroom.txt $(CHECKS_DIR)/headroom.part
	@status=0; \
	for end in 0 -1 1; do \
	  $(RUN_CORNER) benches/headroom.sp --locked --crossings --param vocm_end=$$end \
	    --jobs $(CHECK_JOBS) --post measure.headroom >> $(CHECKS_DIR)/headroom.part || status=1; \
	done; \
	$(PYTHON) -m measure.headroom --summary $(CHECKS_DIR)/headroom.part \
	  > $(CHECKS_DIR)/headroom.summary || status=1; \
	cat $(CHECKS_DIR)/headroom.summary >> $(CHECKS_DIR)/headroom.part; \
	rm -f $(CHECKS_DIR)/headroom.summary; \
	cat $(CHECKS_DIR)/headroom.part; \
	[ $$status -eq 0 ] && mv $(CHECKS_DIR)/headroom.part $(CHECKS_DIR)/headroom.txt

# Outside CI. A missed limit is printed for the designer, and only a run
# that failed fails the target.
crossings:
	@$(PYTHON) -m simulate.crossings --config $(CONFIG) --out $(CHECKS_DIR)/crossings.txt \
	  --jobs $(CHECK_JOBS)
