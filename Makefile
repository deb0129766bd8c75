# Firkick cold-start charge pump

PYTHON := build/venv/bin/python
BOOT_PYTHON ?= /usr/bin/python3
CONFIG := signoff/firkick.toml
SIM := build/signoff/firkick.sim

.PHONY: all venv layout pictures startup test pytest signoff cpu-table settle clock-states budget crossings clock-window startup-mismatch model-params model-sweeps pce-transistor datasheet-table datasheet-plots clean

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := firkick_booster firkick_pump

all: startup

venv: $(PYTHON)

$(PYTHON): pyproject.toml
	$(BOOT_PYTHON) -m venv build/venv
	build/venv/bin/pip install --no-cache-dir --quiet numpy scipy matplotlib pytest
	touch $@

# drawn cells, from their scripts
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd output=$@

# pictures of the drawn cells for the documents
pictures: $(DRAWN:%=doc/%.png)

doc/%.png: build/gds/%.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@ -rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp

# start-up at typical, with its plot
startup: venv layout
	signoff sim $(CONFIG) startup --corner typical --at temp=27 --at vdd=0.3 --out build/startup
	$(PYTHON) -m firkick.plot build/startup/spec/startup/typical*/startup.txt build/startup_typical.png \
	    --title "Start-up into 50 pF, Vin 0.30 V, typical, 27 C (extracted booster and pump)"

# every test: measurement code, then the whole sign-off
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q

# every configuration, all started at once. The whole circuit's rows and faults take the 8
# cores, and the self-clocked circuit's configurations run beside them on 3, its 1 ms start-up
# first, so that no long run starts late. The two drawn cells, whose DRC and LVS must not
# wait, run one after the other on 1. The clock driver's rows, the skewed corners, the
# detector's crossing and its near-DC threshold run at the lowest priority on 3, so the kernel
# gives them only the cores that the others leave idle at their end. The schedule follows from
# these counts and priorities alone, and reads nothing that signoff writes.
PROJECT := signoff/firkick_project.toml
DRAWN_CONFIGS := $(DRAWN:%=signoff/%.toml)
SELF_CLOCKED_CONFIGS := signoff/firkick_self_clocked_startup.toml signoff/firkick_self_clocked.toml \
    signoff/firkick_self_clocked_skew.toml
IDLE_CONFIGS = $(filter-out $(CONFIG) $(DRAWN_CONFIGS) $(SELF_CLOCKED_CONFIGS) %.limits.toml,$(wildcard signoff/firkick*.toml))

signoff: venv layout
	mkdir -p build
	signoff run $(CONFIG) > build/signoff_firkick.log 2>&1 & main=$$!; \
	( status=0; for config in $(SELF_CLOCKED_CONFIGS); do \
	    echo "signoff: $$config"; signoff run -j 3 $$config || status=1; \
	  done; exit $$status ) > build/signoff_self_clocked.log 2>&1 & self_clocked=$$!; \
	( status=0; for config in $(IDLE_CONFIGS); do \
	    echo "signoff: $$config"; nice -n 19 signoff run -j 3 $$config || status=1; \
	  done; exit $$status ) > build/signoff_idle.log 2>&1 & idle=$$!; \
	status=0; for config in $(DRAWN_CONFIGS); do \
	    echo "signoff: $$config"; signoff run -j 1 $$config || status=1; \
	done; \
	wait $$self_clocked || status=1; cat build/signoff_self_clocked.log; \
	wait $$idle || status=1; cat build/signoff_idle.log; \
	echo "signoff: $(CONFIG)"; wait $$main || status=1; \
	cat build/signoff_firkick.log; exit $$status

# CPU minutes of each testbench in the last sign-off run, from the cpu_seconds of every run
cpu-table: venv
	$(PYTHON) -m firkick.cpu_table --runs build/signoff

# settled node voltages for the spread testbench, from a nominal typical run
settle: venv layout
	signoff sim $(CONFIG) settle --corner typical
	$(PYTHON) -m firkick.settle $(SIM).settle/spec/settle/typical/settled_run.txt \
	    --edge 60 --vdd 0.30 --output benches/settled_typical.ic

# the clock testbench's state at each of its corners, 95 us into a start-up
CLOCK_STATES := $(PROJECT):typical $(PROJECT):slow_cold $(PROJECT):fast_hot \
    signoff/firkick_skew.toml:sf_cold signoff/firkick_skew.toml:sf_hot \
    signoff/firkick_skew.toml:fs_cold signoff/firkick_skew.toml:fs_hot

clock-states: venv layout
	rm -rf build/clock_states
	for state in $(CLOCK_STATES); do \
	    config=$${state%:*}; corner=$${state#*:}; \
	    signoff sim $$config clock_settle --corner $$corner --out build/clock_states/$$corner || exit 1; \
	done
	args=; for state in $(CLOCK_STATES); do corner=$${state#*:}; \
	    args="$$args $$corner=$$(echo build/clock_states/$$corner/spec/clock_settle/*/clock_state.txt)"; \
	done; \
	$(PYTHON) -m firkick.settle --edge 9 --output benches/clock_states.ic $$args

# terms of the output equation at the three corners, Vin 0.30 V
budget: venv layout
	for corner in typical slow_cold fast_hot; do \
	    signoff sim $(CONFIG) settle --corner $$corner --at vdd=0.3 --out build/budget/$$corner && \
	    $(PYTHON) -m firkick.budget build/budget/$$corner/spec/settle/*/settled_run.txt || exit 1; \
	done

# crossings of the corners and start-up under mismatch, outside CI
crossings: venv layout
	signoff run crossings/firkick_crossings.toml

# whole circuit at five clock periods and seven points, outside CI
# Some rows fail by design at the edges of the window, so the verdict of the run is not used:
# the table script judges every run from its log and fails on a run that is missing or garbled.
clock-window: venv layout
	nice -n 10 signoff run -j 3 crossings/firkick_clock_window.toml --out build/clock_window \
	    > build/clock_window.log 2>&1 || true
	$(PYTHON) -m firkick.clock_window build/clock_window/spec/clock_window > build/clock_window.rst
	cat build/clock_window.rst

startup-mismatch: venv layout
	signoff run crossings/firkick_startup_mismatch.toml

# the model bench at the three corners, Vin 0.30 V, leaving each corner's fitted parameters
MODEL_CORNERS := typical slow_cold fast_hot
MODEL_PARAMS = $(foreach corner,$(MODEL_CORNERS),$(corner)=$(wildcard build/model/$(corner)/spec/model/*/model_params.txt))

model-params: venv layout
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --at vdd=0.3 --out build/model/$$corner || exit 1; \
	done

# long sweeps on the model, outside CI; the CSV and PNG files in doc/model are committed
model-sweeps: venv
	$(PYTHON) -m firkick.model_run load $(MODEL_PARAMS) --output doc/model --build build/model/vvp
	$(PYTHON) -m firkick.model_run vin $(MODEL_PARAMS) --output doc/model --build build/model/vvp
	$(PYTHON) -m firkick.model_run time $(MODEL_PARAMS) --output doc/model --build build/model/vvp

# the whole circuit settled into the model's best load at typical, outside CI
# (the model's best load at typical, r_best_mohm of the model testbench); its figures are
# copied into doc/model/transistor_pce.txt, which the datasheet plots read
PCE_LOAD ?= 5.12e6
PCE_FIGURES := pce_pct|p_in_nw|p_out_nw|vout_v|r_load_ohm|out_drift_mv
pce-transistor: venv layout
	signoff sim $(CONFIG) pce --corner typical --at vdd=0.3 --at rload=$(PCE_LOAD) --out build/pce
	{ echo "# Generated by make pce-transistor from the pce testbench at typical, 27 C, Vin 0.30 V,"; \
	  echo "# load $(PCE_LOAD) Ohm (extracted booster and pump); do not edit"; \
	  grep -rhE '^($(PCE_FIGURES)) = ' build/pce/spec/pce | sort -u; } > build/transistor_pce.txt
	test $$(grep -c ' = ' build/transistor_pce.txt) -eq 6 || { echo "pce-transistor: figures missing"; exit 1; }
	mv build/transistor_pce.txt doc/model/transistor_pce.txt

# the datasheet's electrical table from the last whole sign-off run
datasheet-table: venv
	$(PYTHON) -m firkick.datasheet_table --runs build/signoff --output doc/datasheet_table.rst

# plots of the datasheet from the last whole sign-off run and the model sweeps
datasheet-plots: venv
	$(PYTHON) -m firkick.datasheet_plots --runs build/signoff --out doc \
	    --model-sweep doc/model/load_sweep.csv --transistor-pce doc/model/transistor_pce.txt

clean:
	rm -rf build

# the oscillator under mismatch at typical and fast_hot, outside CI; slow_cold is in CI
.PHONY: oscillator-mismatch
oscillator-mismatch: venv layout
	signoff run -j 2 crossings/firkick_oscillator_mismatch.toml

# Self-clocked mode
# The start-up and idle rows at typical run in CI from signoff/firkick_self_clocked_startup.toml.
# The runs at slow_cold and fast_hot and the slow ramps are records outside CI.
SELF_CLOCKED := signoff/firkick_self_clocked_startup.toml
SELF_CLOCKED_RECORDS := crossings/firkick_self_clocked_records.toml
SELF_CLOCKED_JOBS ?= 3

.PHONY: startup-self-clocked self-clocked-records self-clocked-ramps-1ms self-clocked-ramps-10ms self-clocked-plots

# self-clocked start-up at typical, about 12 CPU-minutes
startup-self-clocked: venv layout
	signoff sim $(SELF_CLOCKED) startup_self_clocked --corner typical --at temp=27 --at vdd=0.3 \
	    --out build/startup_self_clocked

# self-clocked start-up at slow_cold, 0 C and fast_hot, 70 C, about 24 CPU-minutes
self-clocked-records: venv layout
	signoff sim -j $(SELF_CLOCKED_JOBS) $(SELF_CLOCKED_RECORDS) startup_self_clocked \
	    --out build/self_clocked_records

# oscillator start-up on generator ramps of 1 ms and 10 ms at the three corners
# The 1 ms ramps take about 15 CPU-minutes in all. A 10 ms run may take over an hour, so the
# two lengths are separate targets.
self-clocked-ramps-1ms: venv layout
	nice -n 10 signoff sim -j $(SELF_CLOCKED_JOBS) $(SELF_CLOCKED_RECORDS) oscillator_ramp \
	    --at ramp_time=1m --out build/self_clocked_ramp_1ms

self-clocked-ramps-10ms: venv layout
	nice -n 10 signoff sim -j $(SELF_CLOCKED_JOBS) $(SELF_CLOCKED_RECORDS) oscillator_ramp \
	    --at ramp_time=10m --out build/self_clocked_ramp_10ms

# the start-up plot from the last make test and make self-clocked-records, and the window plot
# from the oscillator's runs at the points of the window
SELF_CLOCKED_RUNS = $(wildcard build/signoff/firkick_self_clocked_startup/spec/startup_self_clocked/typical_*/startup.txt) \
    $(wildcard build/self_clocked_records/spec/startup_self_clocked/*/startup.txt)
OSCILLATOR_VALUES ?= build/signoff/firkick_self_clocked/spec/values.csv build/signoff/firkick_self_clocked_skew/spec/values.csv
OSCILLATOR_HALF_PERIOD_ROWS ?= osc_half_period skew_osc_half_period
OSCILLATOR_PERIOD_ROWS ?= osc_period skew_osc_period

self-clocked-plots: venv
	$(PYTHON) -m firkick.self_clocked_plots startup $(SELF_CLOCKED_RUNS) --output doc/self_clocked_startup.png
	$(PYTHON) -m firkick.self_clocked_plots window --values $(OSCILLATOR_VALUES) \
	    --half-period-rows $(OSCILLATOR_HALF_PERIOD_ROWS) --period-rows $(OSCILLATOR_PERIOD_ROWS) \
	    --output doc/self_clocked_window.png
