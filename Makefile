# annpred build and tests

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON   ?= python3
BUILD    := build

.PHONY: all setup predictor logic stimulus test signoff image clean

all: predictor

# Python packages of the tests
setup:
	$(PYTHON) -m pip install --quiet pytest

# predictor generator: gates from the RTL, then SPICE on the kit's cells
predictor: $(BUILD)/predictor/predictor.sp $(BUILD)/logic/predictor_cosim.vvp

$(BUILD)/predictor/predictor.json: rtl/predictor.sv rtl/synth.tcl
	mkdir -p $(BUILD)/predictor
	LIBERTY=$(LIBERTY) OUT=$(BUILD)/predictor TMPDIR=/tmp yosys -q -l $(BUILD)/predictor/synth.log -c rtl/synth.tcl

$(BUILD)/predictor/predictor.sp: $(BUILD)/predictor/predictor.json rtl/netlist_to_spice.py
	$(PYTHON) rtl/netlist_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# the RTL for d_cosim in the image bench
$(BUILD)/logic/predictor_cosim.vvp: tb/predictor_cosim.sv rtl/predictor.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $@ $^

# the benches' generated includes, typed out from the case files by tb/stimulus.py (committed beside it)
STIM_DIR ?= tb
STIM     := $(PYTHON) tb/stimulus.py
stimulus:
	$(STIM) tests/cases/image.case $(STIM_DIR)/image_stimulus.inc --pins macro --reset-edge --array xcore.xarray
	$(STIM) tests/cases/power.case $(STIM_DIR)/power_stimulus.inc --pins macro --array xdut.xcore.xarray --card .ic
	$(STIM) tests/cases/access.case $(STIM_DIR)/access_stimulus.inc --pins core --array xdut.xarray
	$(STIM) tests/cases/energy.case $(STIM_DIR)/energy_stimulus.inc --pins core --array xdut.xarray
	$(STIM) tests/cases/power.case $(STIM_DIR)/predictor_power_stimulus.inc --pins predictor
	$(STIM) tests/cases/image.case $(STIM_DIR)/predictor_gates_stimulus.inc --pins predictor
	$(STIM) tests/cases/leakage_zeros.case $(STIM_DIR)/leakage_array0.inc --ic-only --array xarray0
	$(STIM) tests/cases/leakage_ones.case $(STIM_DIR)/leakage_array1.inc --ic-only --array xarray1
	$(STIM) --loads $(STIM_DIR)/output_loads.inc --pins macro
	$(STIM) --loads $(STIM_DIR)/core_loads.inc --pins core
	$(STIM) --loads $(STIM_DIR)/predictor_loads.inc --pins predictor

# predictor RTL bench in Icarus
logic:
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/predictor_tb.vvp tb/predictor_tb.sv rtl/predictor.sv
	vvp -n $(BUILD)/logic/predictor_tb.vvp

test: predictor
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic

# the main job: the image bench at typical
image: predictor
	signoff sim signoff/annpred.toml image --corner tt

signoff: predictor
	signoff run signoff/annpred.toml

clean:
	rm -rf $(BUILD)
