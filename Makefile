# Komtra PLL: checks, sign-off and plots
PYTHON ?= python3
# the layout scripts need KLayout's Python module
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/komtra.toml
TYPICAL := tt_027C_1v80

.PHONY: check test gds flow signoff lock tuning sweep-corners em clean

check: test gds em signoff

test:
	$(PYTHON) -m pytest -q tests

gds:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/vco_core.py build/gds/vco_core.gds

# the logic through the stock OpenROAD flow, results in build/flow
flow:
	$(PYTHON) flow/flow.py

signoff:
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/vco_core.toml

# Typical closed loop on transistors and its lock transient. signoff sim exits 1 while any
# row of the loop bench is still pending, so plot_lock.py judges the run instead: it fails
# when the run printed no lock figure or did not lock.
lock: gds
	-$(SIGNOFF) sim $(CONFIG) loop --corner $(TYPICAL)
	$(PYTHON) benches/plot_lock.py build/signoff/komtra.sim.loop/spec/loop/$(TYPICAL) doc/plots/lock.png

tuning: gds
	-$(SIGNOFF) sim $(CONFIG) vco --corner $(TYPICAL)
	mkdir -p build/plots
	$(PYTHON) benches/plot_tuning.py build/plots/tuning.png build/signoff/komtra.sim.vco/spec/vco/$(TYPICAL)/tuning.csv

# the closed loop at the other corners, outside CI; each run's lock figure is in its command.log
sweep-corners: gds
	for corner in ss_125C_1v71 ff_n40C_1v89; do \
	    $(SIGNOFF) sim $(CONFIG) loop --corner $$corner --out build/sweep/$$corner; done

# the pair's wiring against the kit's current limits, with the currents held in the script
em: gds
	$(PYTHON_EXE) layout/em_check.py build/gds/vco_core.gds

clean:
	rm -rf build
