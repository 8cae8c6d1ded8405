# patch-rectifier

PYTHON ?= python3
CONFIG := signoff/patch_rectifier.toml
STARTUP_RUN := build/signoff/patch_rectifier.sim.startup/spec/startup/tt

.PHONY: all deps tables plots sim test unit signoff clean

all: tables sim

# Install the Python packages that the scripts import
deps:
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

# Sizing tables from ngspice sweeps
tables: deps
	$(PYTHON) -m sizing.mos_tables --out build/sizing
	$(PYTHON) -m sizing.active_diode_delay --out build/sizing

# Committed plots of the tables and of the start-up run
plots: tables sim
	$(PYTHON) -m sizing.plot_tables --tables build/sizing --out doc
	cp build/startup_tt.png doc/startup_tt.png

# Start-up of both ranges at the typical corner
sim: deps
	signoff sim $(CONFIG) startup --corner tt
	$(PYTHON) bench/plot_startup.py $(STARTUP_RUN)/startup.dat build/startup_tt.png

# Tables, unit tests, then the whole sign-off
test: tables unit signoff

unit: deps
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
