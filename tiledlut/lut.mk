# STOCHASTIC TABLES
LUT_PYTHON ?= build/venv/bin/python
LUT_DIR ?= build/lut
LUT_JOBS ?=
LUT_CONDITIONS := tt_27 ss_m40 ss_105 tt_m40 tt_105 ff_m40 ff_105
LUT_TABLES := $(foreach device,nmos pmos,$(foreach condition,$(LUT_CONDITIONS),$(LUT_DIR)/$(device)_$(condition).json))
LUT_FLAGS := --lut-dir $(LUT_DIR)
# The hv family's tables, apart from the lv ones
LUT_HV_DIR ?= $(LUT_DIR)/hv
LUT_HV_TABLES := $(foreach device,nmos pmos,$(foreach condition,$(LUT_CONDITIONS),$(LUT_HV_DIR)/$(device)_$(condition).json))
LUT_HV_FLAGS := --family hv --lut-dir $(LUT_HV_DIR)

.PHONY: lut lut-lv lut-hv lut-spread-check

lut: lut-lv lut-hv
lut-lv: $(LUT_TABLES)
lut-hv: $(LUT_HV_TABLES)

# Each deck also keeps a done marker with its own hash, so a rerun after an edit
# repeats only the decks whose text changed.
$(LUT_DIR)/sweep.stamp: tiledlut/sweep.py
	$(LUT_PYTHON) -m tiledlut sweep $(LUT_FLAGS) $(if $(LUT_JOBS),-j $(LUT_JOBS))
	touch $@

$(LUT_TABLES) &: $(LUT_DIR)/sweep.stamp tiledlut/fit.py
	$(LUT_PYTHON) -m tiledlut fit $(LUT_FLAGS)

$(LUT_HV_DIR)/sweep.stamp: tiledlut/sweep.py
	$(LUT_PYTHON) -m tiledlut sweep $(LUT_HV_FLAGS) $(if $(LUT_JOBS),-j $(LUT_JOBS))
	touch $@

$(LUT_HV_TABLES) &: $(LUT_HV_DIR)/sweep.stamp tiledlut/fit.py
	$(LUT_PYTHON) -m tiledlut fit $(LUT_HV_FLAGS)

lut-spread-check: $(LUT_TABLES)
	$(LUT_PYTHON) -m tiledlut spread-check $(LUT_FLAGS) $(if $(LUT_JOBS),-j $(LUT_JOBS))
