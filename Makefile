# annpred build and tests

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON   ?= python3
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD    := build

.PHONY: all setup predictor route layout pictures logic flow cases stimulus array kit_rules test signoff image sweep crossings plots accuracy clean

all: predictor layout

# Python packages of the tests
setup:
	$(PYTHON) -m pip install --quiet pytest
	$(PYTHON_KLAYOUT) -m pip install --quiet pytest

# predictor generator: the stock flow's routed netlist, typed out as SPICE on the kit's cells with its wire
ROUTED := $(BUILD)/flow/results/ihp-sg13g2/predictor/base
predictor: $(BUILD)/predictor/predictor.sp $(BUILD)/logic/predictor_cosim.vvp

# the stock flow, once (rtl/flow/flow.sh route); the flow bench judges this run
route: $(ROUTED)/6_final.v

$(ROUTED)/6_final.v: rtl/predictor.sv rtl/flow/config.mk rtl/flow/constraint.sdc rtl/flow/make_tracks.tcl \
    rtl/flow/fastroute.tcl
	bash rtl/flow/flow.sh route

$(BUILD)/predictor/predictor.sp: $(ROUTED)/6_final.v rtl/routed_to_spice.py rtl/spef.py
	$(PYTHON) rtl/routed_to_spice.py $(ROUTED)/6_final.v $(ROUTED)/6_final.spef \
	  $(STDCELL)/spice/sg13g2_stdcell.spice $(LIBERTY) $(BUILD)/predictor

# the RTL for d_cosim in the image bench
$(BUILD)/logic/predictor_cosim.vvp: tb/predictor_cosim.sv rtl/predictor.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $@ $^

# the power benches' streams, typed out from the generator's reference (committed beside their script)
cases:
	$(PYTHON) tests/cases/power_streams.py tests/cases

# the benches' generated includes, typed out from the case files by tb/stimulus/stimulus.py (committed beside them)
STIM_DIR ?= tb/stimulus
STIM     := $(PYTHON) tb/stimulus/stimulus.py
stimulus:
	$(STIM) tests/cases/image.case $(STIM_DIR)/image.inc --pins macro --reset-edge --array xarray --periphery xperiphery
	$(STIM) tests/cases/power.case $(STIM_DIR)/power_joint.inc --pins macro --array xarray --card .ic --periphery xdut.xperiphery
	$(STIM) tests/cases/power.case $(STIM_DIR)/power_core.inc --pins core --pred --array xarray --card .ic --periphery xdut
	$(STIM) tests/cases/power.case $(STIM_DIR)/power_predictor.inc --pins predictor --no-dout
	$(STIM) tests/cases/power_n0.case $(STIM_DIR)/power_n0_core.inc --pins core --pred --array xarray --card .ic --periphery xdut
	$(STIM) tests/cases/power_n0.case $(STIM_DIR)/power_n0_predictor.inc --pins predictor --no-dout
	$(STIM) tests/cases/access.case $(STIM_DIR)/access.inc --pins core --array xarray --card .ic --periphery xdut
	$(STIM) tests/cases/energy.case $(STIM_DIR)/energy.inc --pins core --array xarray --card .ic --periphery xdut
	$(STIM) tests/cases/model_fixed.case $(STIM_DIR)/model_fixed.inc --pins core --array xarray --card .ic --periphery xdut
	$(STIM) tests/cases/model_stream.case $(STIM_DIR)/model_stream.inc --pins core --array xarray --card .ic --periphery xdut
	$(STIM) tests/cases/predictor_gates_r0.case $(STIM_DIR)/predictor_gates_r0.inc --pins predictor
	$(STIM) tests/cases/predictor_gates_r2.case $(STIM_DIR)/predictor_gates_r2.inc --pins predictor
	$(STIM) tests/cases/predictor_gates_r6.case $(STIM_DIR)/predictor_gates_r6.inc --pins predictor
	$(STIM) tests/cases/predictor_gates_r10.case $(STIM_DIR)/predictor_gates_r10.inc --pins predictor
	$(STIM) tests/cases/predictor_gates_r14.case $(STIM_DIR)/predictor_gates_r14.inc --pins predictor
	$(STIM) tests/cases/leakage_zeros.case $(STIM_DIR)/leakage_array0.inc --ic-only --array xarray0
	$(STIM) tests/cases/leakage_ones.case $(STIM_DIR)/leakage_array1.inc --ic-only --array xarray1
	$(STIM) tests/cases/leakage_zeros.case $(STIM_DIR)/leakage_core0.inc --ic-only --array xarray0 --card .ic --periphery xperiphery0
	$(STIM) tests/cases/leakage_ones.case $(STIM_DIR)/leakage_core1.inc --ic-only --array xarray1 --card .ic --periphery xperiphery1
	$(STIM) --loads $(STIM_DIR)/output_loads.inc --pins macro
	$(STIM) --loads $(STIM_DIR)/core_loads.inc --pins core
	$(STIM) --loads $(STIM_DIR)/predictor_loads.inc --pins predictor

# the array netlist, typed out by cells/array.py (committed beside it)
array:
	$(PYTHON) cells/array.py cells/array.sp

# the drawn array (GDS in build/, never committed) and its two pictures in doc/ (committed)
layout: $(BUILD)/layout/array.gds

$(BUILD)/layout/array.gds: layout/array.py
	mkdir -p $(BUILD)/layout
	$(PYTHON_KLAYOUT) layout/array.py $@

pictures: layout/array.py
	mkdir -p $(BUILD)/layout
	$(PYTHON_KLAYOUT) layout/array.py $(BUILD)/layout/array.gds doc

# LU.b and the wide-line spacing on the drawn array
kit_rules:
	$(PYTHON_KLAYOUT) layout/kit_rules.py $(BUILD)/layout/array.gds array

# predictor RTL benches in Icarus around the core's model: the self-checking bench, then the reset test, which holds
# its list of the generator's registers to Yosys's
LOGIC_SOURCES := model/annpred_model.sv rtl/predictor.sv
logic:
	mkdir -p $(BUILD)/logic
	TMPDIR=/tmp yosys -q -p 'read_slang -U SYNTHESIS rtl/predictor.sv --top predictor; hierarchy -top predictor; proc; flatten; write_json $(BUILD)/logic/predictor_registers.json'
	$(PYTHON) tb/predictor_registers.py $(BUILD)/logic/predictor_registers.json $(BUILD)/logic/predictor_registers.txt
	iverilog -g2012 -o $(BUILD)/logic/predictor_tb.vvp tb/predictor_tb.sv $(LOGIC_SOURCES)
	vvp -n $(BUILD)/logic/predictor_tb.vvp
	iverilog -g2012 -o $(BUILD)/logic/predictor_reset_tb.vvp tb/predictor_reset_tb.sv $(LOGIC_SOURCES)
	vvp -n $(BUILD)/logic/predictor_reset_tb.vvp +registers=$(BUILD)/logic/predictor_registers.txt

# the routed predictor judged at the slow and fast corners (rtl/flow/); it does not route again
flow:
	bash rtl/flow/flow.sh judge

# the layout measures need the klayout module; the tests need no routed generator
test: $(BUILD)/logic/predictor_cosim.vvp layout
	$(PYTHON) -m pytest -q tests --ignore=tests/test_kit_rules.py
	$(PYTHON_KLAYOUT) -m pytest -q tests/test_kit_rules.py
	$(MAKE) -s logic

# the main job: the image bench at typical
image: predictor layout
	signoff sim signoff/annpred.toml image --corner tt

signoff: predictor layout
	signoff run signoff/annpred.toml

# The model's sweep, outside CI: its parameters from the block decks at tt and four supplies, then the model on
# synthetic streams against the correct-prediction rate and N, typed out as doc/model_sweep.md.
SWEEP_OUT  ?= $(BUILD)/sweep
SWEEP_JOBS ?= 4
sweep: predictor layout
	rm -rf $(SWEEP_OUT)
	signoff sim signoff/annpred.toml model_parameters --corner tt --at vdd=0.9,1.08,1.2,1.32 -j $(SWEEP_JOBS) \
	  --out $(SWEEP_OUT)
	$(PYTHON) model/sweep_table.py $(SWEEP_OUT) doc/model_sweep.md \
	  --run "make sweep on commit $$(git rev-parse --short HEAD), $$(date -u +%F)"

# Each block's shortest bench at the crossings of the supply and temperature ranges; run once by hand, not in CI.
# A point is CORNER:VDD:TEMP. snm runs 20 samples a point (its rows name 100) and column_mc two (signoff takes
# no single sample), plus 20 at ff 0.9 V 85 C. Every run goes on after a failed one; the list of failed runs comes last.
CROSS_OUT     ?= $(BUILD)/crossings
CROSS_POINTS  ?= ss:0.9:0 ff:0.9:85 ss:0.9:85 ff:1.32:0
CROSS_BENCHES ?= predictor_gates_r0 predictor_gates_r2 predictor_gates_r6 predictor_gates_r10 predictor_gates_r14 snm leakage write_release column_mc \
                 access model_access
CROSS_JOBS    ?= 2
crossings: predictor layout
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

# The datasheet's plots in doc/ (doc/datasheet_plots.py), each naming its runs: the model's sweep (doc/model_sweep.md
# names its own), a whole sign-off run's values (PLOT_VALUES), the energy bench (PLOT_ENERGY), the access bench at
# the crossings (PLOT_CROSSINGS; empty leaves them out) and the bitcell's butterfly, run here in seconds.
PLOT_VALUES        ?= $(BUILD)/signoff/annpred/spec/values.csv
PLOT_CI_RUN        ?=
PLOT_ENERGY        ?= $(BUILD)/signoff/annpred
PLOT_ENERGY_RUN    ?=
PLOT_CROSSINGS     ?= $(BUILD)/crossings
PLOT_CROSSINGS_RUN ?=
PLOT_SNM           := $(BUILD)/plots/snm_curves
plots:
	@test -n "$(PLOT_CI_RUN)" || { echo "plots: name the run of $(PLOT_VALUES) in PLOT_CI_RUN"; exit 1; }
	@test -n "$(PLOT_ENERGY_RUN)" || { echo "plots: name the run of $(PLOT_ENERGY) in PLOT_ENERGY_RUN"; exit 1; }
	@test -z "$(PLOT_CROSSINGS)" -o -n "$(PLOT_CROSSINGS_RUN)" || \
	  { echo "plots: name the runs of $(PLOT_CROSSINGS) in PLOT_CROSSINGS_RUN, or set PLOT_CROSSINGS empty"; exit 1; }
	rm -rf $(PLOT_SNM)
	signoff sim signoff/annpred.toml snm_curves --corner tt,ss,ff,sf,fs --at vdd=0.9 --out $(PLOT_SNM)
	$(PYTHON) doc/datasheet_plots.py doc --model doc/model_sweep.md \
	  --values $(PLOT_VALUES) --ci-run "$(PLOT_CI_RUN)" --energy $(PLOT_ENERGY) --energy-run "$(PLOT_ENERGY_RUN)" \
	  --snm $(PLOT_SNM) --snm-run "make plots, $$(date -u +%F)" \
	  $(if $(PLOT_CROSSINGS),--crossings $(PLOT_CROSSINGS) --crossings-run "$(PLOT_CROSSINGS_RUN)")

# Convergence of the long benches, run once by hand, not in CI: each bench at the worst corner of its rows, at the
# settings that CI took before the study (before: 0.1 ns and reltol 1e-4), a reference at half the largest time
# step and reltol 1e-5 (reference), a doubled step (step), reltol 1e-3 (reltol), and half the step, reltol 1e-5,
# 3e-5 or 3e-4 alone (halfstep, tightreltol, midreltol, modreltol). Every setting gives both the step and reltol,
# over a deck's own: reltol reaches every bench through signoff's options (-D reltol), and those whose deck or
# runner can set its own (image, power, power_n0, column_mc, energy) also through --at reltol, which wins over it. column_mc runs again the least-margin samples of the CI run of
# commit 3b81b1c, each with the sample after it, since signoff takes no single sample: the least miss and hit
# margins at ss (samples 193 and 74) and at ff (27 and 161). A run BENCH-SETTING lies in ACC_OUT/BENCH-SETTING, its
# CPU and wall time in ACC_OUT/BENCH-SETTING.time; tb/accuracy_table.py types out the tables of
# doc/simulation-accuracy.rst from them.
ACC_OUT      ?= $(BUILD)/accuracy
ACC_BENCHES  ?= image power power_n0 energy access column_mc_ss column_mc_ff
ACC_SETTINGS ?= before reference step reltol
accuracy: predictor layout
	$(MAKE) -k $(foreach b,$(ACC_BENCHES),$(foreach s,$(ACC_SETTINGS),$(ACC_OUT)/$(b)-$(s).time))

$(ACC_OUT)/%.time:
	@mkdir -p $(ACC_OUT); run=$*; setting=$${run##*-}; bench=$${run%-*}; own=yes; \
	case $$bench in \
	  image|power|power_n0) args="$$bench --corner tt";; \
	  image_fs) args="image --corner fs";; \
	  energy) args="energy --corner tt --at vdd=0.9";; \
	  access) args="access --corner ss --at vdd=0.9"; own=;; \
	  column_mc_ss) args="column_mc --corner ss --samples 2 --at first_sample=193,74";; \
	  column_mc_ff) args="column_mc --corner ff --samples 2 --at first_sample=27,161";; \
	  *) echo "accuracy: no bench $$bench"; exit 1;; \
	esac; \
	case $$setting in \
	  before) step=0.1n; reltol=1e-4;; \
	  reference) step=50p; reltol=1e-5;; \
	  step) step=0.2n; reltol=1e-4;; \
	  reltol) step=0.1n; reltol=1e-3;; \
	  halfstep) step=50p; reltol=1e-4;; \
	  tightreltol) step=0.1n; reltol=1e-5;; \
	  midreltol) step=0.1n; reltol=3e-5;; \
	  modreltol) step=0.1n; reltol=3e-4;; \
	  *) echo "accuracy: no setting $$setting"; exit 1;; \
	esac; \
	set="--at tstep=$$step -D reltol=$$reltol"; \
	[ -n "$$own" ] && set="$$set --at reltol=$$reltol"; \
	/usr/bin/time -f "cpu_s %U %S wall_s %e" -o $@.part signoff sim signoff/annpred.toml $$args $$set -j 1 \
	  --out $(ACC_OUT)/$$run > $(ACC_OUT)/$$run.log 2>&1; rc=$$?; \
	echo "rc $$rc" >> $@.part; cat $@.part >> $(ACC_OUT)/$$run.log; mv $@.part $@; \
	grep -q "^SIGNOFF\|^Not a sign-off" $(ACC_OUT)/$$run.log || { echo "accuracy: $$run did not finish"; exit 1; }

clean:
	rm -rf $(BUILD)
