# baton-tune build, benches and tests

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all netlists check-netlists rtl logic chip-clock cases cal bench crossings refcal cap-corners noise-attempts plots sweep flow test pytest signoff clean

all: netlists rtl

# array netlists come from their generator
netlists:
	$(PYTHON) scripts/carray_netlist.py --out ip

check-netlists:
	$(PYTHON) scripts/carray_netlist.py --out ip --check

# controller for d_cosim
rtl: build/rtl/baton_ctrl.vvp build/rtl/cal_monitor.vvp

build/rtl/baton_ctrl.vvp: rtl/baton_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/baton_ctrl.sv

build/rtl/cal_monitor.vvp: rtl/baton_ctrl.sv benches/cal_monitor.sv
	mkdir -p build/rtl
	iverilog -g2012 -s cal_monitor -o $@ benches/cal_monitor.sv rtl/baton_ctrl.sv

logic:
	bash rtl/run_logic.sh

# chip clock of both modes, chosen on the model bench's parameters at the typical
# corner, for example make chip-clock MODEL_SIM="--samples 0 --schematic"
MODEL_SIM ?= --samples 0
chip-clock: rtl extract logic
	signoff sim signoff/baton_tune.toml model --corner tt $(MODEL_SIM) --out build/chip_clock/params
	$(PYTHON) scripts/chip_clock.py build/chip_clock/params/spec/model/tt/model.params \
	  --include benches/chip_clock.inc

# decision tables of the model at the project's chip clock for the controller testbench
CASE_PARAMS := build/cases/params/spec/model/tt/model.params
cases: rtl extract logic
	signoff sim signoff/baton_tune.toml model --corner tt $(MODEL_SIM) --out build/cases/params
	$(PYTHON) scripts/chip_clock.py $(CASE_PARAMS) --clock-include benches/chip_clock.inc \
	  --case tests/cases/ctrl_model_chop0.txt --case-fine 0 --case-chop 0 --case-rc 1.2 --case-offset-mv=10
	$(PYTHON) scripts/chip_clock.py $(CASE_PARAMS) --clock-include benches/chip_clock.inc \
	  --case tests/cases/ctrl_model_chop1.txt --case-fine 0 --case-chop 1 --case-rc 0.9 --case-offset-mv=-15
	$(PYTHON) scripts/chip_clock.py $(CASE_PARAMS) --clock-include benches/chip_clock.inc \
	  --case tests/cases/ctrl_model_fine_chop0.txt --case-fine 1 --case-chop 0 --case-rc 0.8 --case-offset-mv=10
	$(PYTHON) scripts/chip_clock.py $(CASE_PARAMS) --clock-include benches/chip_clock.inc \
	  --case tests/cases/ctrl_model_fine_chop1.txt --case-fine 1 --case-chop 1 --case-rc 1.05 --case-offset-mv=-10

# one bench at one corner while working, for example make bench BENCH=ac CORNER=ss_cold
bench: rtl extract
	signoff sim signoff/baton_tune.toml $(BENCH) --corner $(CORNER) --samples 0

# calibrate once in the default mode at the typical corner and print the code and the cutoff
CAL_OUT := build/cal
cal: rtl extract
	@echo "calibrating at tt in the default mode, log in $(CAL_OUT).log"
	@signoff sim signoff/baton_tune.toml cal --corner tt --samples 0 --at temp=27 --at fine=1 --at chop=1 \
	  --out $(CAL_OUT) > $(CAL_OUT).log 2>&1 || { cat $(CAL_OUT).log; exit 1; }
	@grep -o -E '(final_code|oor|f3db_mhz|f3db_err_pct)=[^,]+' $(CAL_OUT).log

# every bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_hv ff_hot_lv ss_cold_low_rc ff_hot_high_rc ss_hot_high_rc_lv ff_hot_high_rc_lv
CROSSING_BENCHES ?= cal ac loop recover thd noise
JOBS ?= 2
crossings: rtl extract
	mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  echo "crossing $$corner"; \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    -j $(JOBS) --out build/crossings/$$corner | tee build/crossings/$$corner.log; \
	done

# calibrations at tight solver settings against CI's, outside CI, at ss_cold, at the hot
# crossing and in mismatch samples 1 to REFCAL_SAMPLE at tt (signoff draws them from 1),
# for example make refcal REFCAL_SAMPLE=3 JOBS=3
REFCAL_SAMPLE ?= 3
REFCAL_AT_tight := --at xtrtol=1 --at bypass=0 --at tmax=5n
REFCAL_AT_ci :=
REFCAL_AT_samples = --corner tt --samples $(if $(filter 1,$(REFCAL_SAMPLE)),2,$(REFCAL_SAMPLE))
REFCAL_AT_ss_cold := --corner ss_cold --samples 0
REFCAL_AT_hot := --corner ss_cold --at temp=85 --samples 0
refcal: rtl extract
	mkdir -p build/refcal
	@status=0; \
	$(foreach settings,tight ci,$(foreach point,samples ss_cold hot, \
	  echo "refcal $(settings) $(point)"; \
	  /usr/bin/time -f "$(settings) $(point): %e s elapsed, %U s user, %S s system" \
	    signoff sim benches/refcal.toml cal $(REFCAL_AT_$(point)) $(REFCAL_AT_$(settings)) -j $(JOBS) \
	    --out build/refcal/$(settings)/$(point) > build/refcal/$(settings)-$(point).log 2>&1 || status=1; \
	  tail -n 4 build/refcal/$(settings)-$(point).log;)) \
	$(PYTHON) scripts/refcal_compare.py build/refcal/tight build/refcal/ci || status=$$?; \
	exit $$status

# ac bench with only the MIM capacitors at their corners
cap-corners:
	bash scripts/cap_corners.sh

# noise bench on the channel as built and on the patches of doc/noise, outside CI
noise-attempts:
	bash scripts/noise_attempts.sh

# channel model calibrated in both modes over R and C at the typical corner's parameters, outside CI
SWEEP_JOBS ?= 3
SWEEP_RUN = make sweep, model bench parameters of signoff sim ... model --corner tt $(MODEL_SIM)
sweep: rtl extract
	signoff sim signoff/baton_tune.toml model --corner tt $(MODEL_SIM) --out build/sweep/params
	$(PYTHON) model/model_sweep.py build/sweep/params/spec/model/tt/model.params --jobs $(SWEEP_JOBS) \
	  --run "$(SWEEP_RUN)"
	$(PYTHON) model/plot_sweep.py --label "$(SWEEP_RUN)"

# controller through the stock OpenROAD flow
flow:
	bash flow/run_flow.sh

# plots of cal runs at the three corners, for example after make signoff:
# make plots LABEL="extracted biquad2, signoff run of ..."
PLOT_RUNS ?= $(addprefix build/signoff/baton_tune/spec/cal/,tt ss_cold ff_hot)
plots:
	$(PYTHON) scripts/plot_cal.py $(PLOT_RUNS) --names tt ss_cold ff_hot --supplies 1.8 1.62 1.98 \
	  --label "$(LABEL)" --out doc

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout extract
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: check-netlists pytest signoff

clean:
	rm -rf build

# drawn biquad2 core, written to build/gds/biquad2.gds
.PHONY: layout extract
layout:
	$(PYTHON) layout/biquad2.py

# Magic's extraction of the drawn core, each device's parallel fingers merged into one
# instance with m, so that the transient benches evaluate 139 devices in place of 282
extract: layout
	signoff extract signoff/biquad2.toml biquad2
	$(PYTHON) scripts/merge_fingers.py build/extracted/biquad2.spice --out build/extracted/biquad2_merged.spice
