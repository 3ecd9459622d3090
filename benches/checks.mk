PYTHON ?= build/venv/bin/python
CHECKS_DIR := build/checks
STAGE2_HD3_CORNERS := tt ss_cold ss_hot
HEADROOM_CORNERS := tt ss_cold ff_hot

.PHONY: stage2-hd3 headroom

# DESIGN CHECKS WITHOUT ROWS
# Corners run one after the other, one ngspice thread each. Results collect in
# a partial file that is renamed only once every corner has passed, so that a
# failed run never leaves a table that looks complete.
stage2-hd3:
	@mkdir -p $(CHECKS_DIR)
	@rm -f $(CHECKS_DIR)/stage2_hd3.txt $(CHECKS_DIR)/stage2_hd3.part
	@for corner in $(STAGE2_HD3_CORNERS); do \
	  echo "corner = $$corner" >> $(CHECKS_DIR)/stage2_hd3.part; \
	  $(PYTHON) benches/run_corner.py benches/stage2_hd3.sp --corner $$corner \
	    --post measure.stage2_hd3 >> $(CHECKS_DIR)/stage2_hd3.part || exit 1; \
	  echo >> $(CHECKS_DIR)/stage2_hd3.part; \
	done
	@mv $(CHECKS_DIR)/stage2_hd3.part $(CHECKS_DIR)/stage2_hd3.txt
	@cat $(CHECKS_DIR)/stage2_hd3.txt

headroom:
	@mkdir -p $(CHECKS_DIR)
	@rm -f $(CHECKS_DIR)/headroom.txt $(CHECKS_DIR)/headroom.part
	@for corner in $(HEADROOM_CORNERS); do \
	  $(PYTHON) benches/run_corner.py benches/headroom.sp --corner $$corner \
	    --post measure.headroom --post-option=--label=$$corner \
	    >> $(CHECKS_DIR)/headroom.part || exit 1; \
	  echo >> $(CHECKS_DIR)/headroom.part; \
	done
	@mv $(CHECKS_DIR)/headroom.part $(CHECKS_DIR)/headroom.txt
	@cat $(CHECKS_DIR)/headroom.txt
