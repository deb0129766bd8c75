# Firkick cold-start charge pump

PYTHON := build/venv/bin/python
BOOT_PYTHON ?= /usr/bin/python3
CONFIG := signoff/firkick.toml
SIM := build/signoff/firkick.sim

.PHONY: all venv layout startup test pytest signoff settle crossings clean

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

# start-up at typical, with its plot
startup: venv
	signoff sim $(CONFIG) startup --corner typical
	$(PYTHON) -m firkick.plot $(SIM).startup/spec/startup/typical/startup.txt build/startup_typical.png

# every test: measurement code, then the whole sign-off
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q

signoff: venv
	signoff run $(CONFIG)

# settled node voltages for the spread testbench, from a nominal typical run
settle: venv
	signoff sim $(CONFIG) settle --corner typical
	$(PYTHON) -m firkick.settle $(SIM).settle/spec/settle/typical/settled_run.txt \
	    --edge 60 --vdd 0.30 --output benches/settled_typical.ic

clean:
	rm -rf build
