# annpred build and tests

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON   ?= python3
BUILD    := build

.PHONY: all setup predictor logic stimulus array test signoff image crossings clean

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

# the benches' generated includes, typed out from the case files by tb/stimulus/stimulus.py (committed beside them)
STIM_DIR ?= tb/stimulus
STIM     := $(PYTHON) tb/stimulus/stimulus.py
stimulus:
	$(STIM) tests/cases/image.case $(STIM_DIR)/image.inc --pins macro --reset-edge --array xcore.xarray --core xcore
	$(STIM) tests/cases/power.case $(STIM_DIR)/power.inc --pins macro --array xdut.xcore.xarray --card .ic --core xdut.xcore
	$(STIM) tests/cases/access.case $(STIM_DIR)/access.inc --pins core --array xdut.xarray --card .ic --core xdut
	$(STIM) tests/cases/energy.case $(STIM_DIR)/energy.inc --pins core --array xdut.xarray --card .ic --core xdut
	$(STIM) tests/cases/predictor_gates_n1.case $(STIM_DIR)/predictor_gates_n1.inc --pins predictor
	$(STIM) tests/cases/predictor_gates_n0.case $(STIM_DIR)/predictor_gates_n0.inc --pins predictor
	$(STIM) tests/cases/leakage_zeros.case $(STIM_DIR)/leakage_array0.inc --ic-only --array xarray0
	$(STIM) tests/cases/leakage_ones.case $(STIM_DIR)/leakage_array1.inc --ic-only --array xarray1
	$(STIM) tests/cases/leakage_zeros.case $(STIM_DIR)/leakage_core0.inc --ic-only --array xcore0.xarray --card .ic --core xcore0
	$(STIM) tests/cases/leakage_ones.case $(STIM_DIR)/leakage_core1.inc --ic-only --array xcore1.xarray --card .ic --core xcore1
	$(STIM) --loads $(STIM_DIR)/output_loads.inc --pins macro
	$(STIM) --loads $(STIM_DIR)/core_loads.inc --pins core
	$(STIM) --loads $(STIM_DIR)/predictor_loads.inc --pins predictor

# the array netlist, typed out by cells/array.py (committed beside it)
array:
	$(PYTHON) cells/array.py cells/array.sp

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

# Each block's shortest bench at the crossings of the supply and temperature ranges; run once by hand, not in CI.
# A point is CORNER:VDD:TEMP. snm runs 20 samples a point (its rows name 100) and column_mc two (signoff takes
# no single sample), plus 20 at ff 0.9 V 85 C. Every run goes on after a failed one; the list of failed runs comes last.
CROSS_OUT     ?= $(BUILD)/crossings
CROSS_POINTS  ?= ss:0.9:0 ff:0.9:85 ss:0.9:85 ff:1.32:0
CROSS_BENCHES ?= predictor_gates_n1 predictor_gates_n0 snm leakage write_release column_mc
CROSS_JOBS    ?= 2
crossings: predictor
	@failed=""; \
	for b in $(CROSS_BENCHES); do \
	  case $$b in snm) n="--samples 20";; column_mc) n="--samples 2";; *) n="";; esac; \
	  for p in $(CROSS_POINTS); do \
	    c=$${p%%:*}; r=$${p#*:}; v=$${r%%:*}; t=$${r#*:}; \
	    signoff sim signoff/annpred.toml $$b --corner $$c --at vdd=$$v --at temp=$$t $$n -j $(CROSS_JOBS) \
	      --out $(CROSS_OUT)/$$b/$$c-$${v}V-$${t}C || failed="$$failed $$b/$$c-$${v}V-$${t}C"; \
	  done; \
	  if [ $$b = column_mc ]; then \
	    signoff sim signoff/annpred.toml column_mc --corner ff --at vdd=0.9 --at temp=85 --samples 20 \
	      -j $(CROSS_JOBS) --out $(CROSS_OUT)/column_mc/ff-0.9V-85C-20 || failed="$$failed column_mc/ff-0.9V-85C-20"; \
	  fi; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: failed:$$failed"; exit 1; fi

clean:
	rm -rf $(BUILD)
