# Firkick cold-start charge pump

PYTHON := build/venv/bin/python
BOOT_PYTHON ?= /usr/bin/python3
CONFIG := signoff/firkick.toml
SIM := build/signoff/firkick.sim

.PHONY: all venv layout pictures startup test pytest signoff settle budget crossings startup-mismatch clean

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

# every configuration; the small ones run beside the whole circuit's, whose log follows theirs
signoff: venv layout
	mkdir -p build
	signoff run $(CONFIG) > build/signoff_firkick.log 2>&1 & main=$$!; \
	status=0; for config in signoff/firkick_*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff: $$config"; signoff run -j 2 $$config || status=1; \
	done; \
	echo "signoff: $(CONFIG)"; wait $$main || status=1; \
	cat build/signoff_firkick.log; exit $$status

# settled node voltages for the spread testbench, from a nominal typical run
settle: venv layout
	signoff sim $(CONFIG) settle --corner typical
	$(PYTHON) -m firkick.settle $(SIM).settle/spec/settle/typical/settled_run.txt \
	    --edge 60 --vdd 0.30 --output benches/settled_typical.ic

# terms of the output equation at the three corners, Vin 0.30 V
budget: venv layout
	for corner in typical slow_cold fast_hot; do \
	    signoff sim $(CONFIG) settle --corner $$corner --at vdd=0.3 --out build/budget/$$corner && \
	    $(PYTHON) -m firkick.budget build/budget/$$corner/spec/settle/*/settled_run.txt || exit 1; \
	done

# crossings of the corners and start-up under mismatch, outside CI
crossings: venv layout
	signoff run crossings/firkick_crossings.toml

startup-mismatch: venv layout
	signoff run crossings/firkick_startup_mismatch.toml

clean:
	rm -rf build
