# patch-rectifier

PYTHON ?= python3
CONFIG := signoff/patch_rectifier.toml
STARTUP_RUN := build/signoff/patch_rectifier.sim.startup/spec/startup/tt

.PHONY: all deps tables plots sim layout extracted layout-png test unit signoff crossings limiter-grid power-up-high model-run bursts yield curves hold-case clean

all: tables sim

# Install the Python packages that the scripts import
deps:
	@$(PYTHON) -c "import numpy, matplotlib, pytest, gdstk, klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

# Sizing tables from ngspice sweeps
tables: deps
	$(PYTHON) -m sizing.mos_tables --out build/sizing
	$(PYTHON) -m sizing.active_diode_delay --out build/sizing

# Committed plots of the tables and of the start-up run
plots: tables sim
	$(PYTHON) -m sizing.plot_tables --tables build/sizing --out doc
	cp build/startup_tt.png doc/startup_tt.png

# Start-up of both ranges at the typical corner
# The plot is drawn even when a row misses (gate_stress_startup is listed), and the recipe then exits
# with signoff's status. Each stage is timed, and the times are printed last.
sim:
	@begin=$$(date +%s); \
	$(MAKE) --no-print-directory deps || exit $$?; installed=$$(date +%s); \
	$(MAKE) --no-print-directory extracted || exit $$?; extracted=$$(date +%s); \
	status=0; signoff sim $(CONFIG) startup --corner tt || status=$$?; simulated=$$(date +%s); \
	$(PYTHON) bench/plot_startup.py $(STARTUP_RUN) build/startup_tt.png || exit $$?; plotted=$$(date +%s); \
	echo "make sim: install $$((installed - begin)) s, layout and extraction $$((extracted - installed)) s," \
	  "simulation $$((simulated - extracted)) s, plot $$((plotted - simulated)) s, $$((plotted - begin)) s in all"; \
	exit $$status

# Power-good detector layout from the kit's PCells, and its committed picture
layout: deps
	$(PYTHON) layout/pgood.py --out build/layout/pgood.gds

# Detector netlist of the whole-circuit benches, from the extraction that LVS matched
extracted: layout
	signoff extract signoff/pgood.toml pgood
	$(PYTHON) layout/ground_couplings.py build/extracted/pgood.spice build/extracted/pgood_grounded.spice

layout-png: layout
	$(PYTHON) layout/snapshot.py build/layout/pgood.gds doc/pgood_layout.png

# Tables, unit tests, then the whole sign-off
test: tables extracted unit signoff

unit: deps layout
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py build/layout/pgood.gds

signoff:
	cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/pgood.toml

# Runs outside CI, recorded in doc/
# A miss is written into the record, so the simulations' exit status does not stop the recipe.
RECORDS ?= build/records
CROSSINGS := bench/crossings.toml
SUPPLY_CROSSINGS := slow_cold,slow_cold_low,fast_hot_low,fast_wcs_cold,fast_wcs_hot,slow_bcs_cold,slow_bcs_hot
FIXED_CROSSINGS := slow_cold,fast_hot,fast_wcs_cold,fast_wcs_hot,slow_bcs_cold,slow_bcs_hot
PROCESS_TEMPERATURE_CROSSINGS := slow_cold,fast_hot,fast_cold,slow_hot
LIMITER_CROSSINGS := $(FIXED_CROSSINGS),fast_cold,slow_hot
CLAMP_CROSSINGS := fast_wcs_hot,fast_wcs_cold,fast_cold
SWEEP_CORNERS := tt,fast_cold

crossings: extracted
	mkdir -p $(RECORDS)
	$(PYTHON) bench/crossings_record.py state $(RECORDS)/crossings.state
	signoff sim $(CROSSINGS) bias_startup load_switch_block --corner $(SUPPLY_CROSSINGS) --samples 0 -j 2 --out $(RECORDS)/crossings_supply 2>&1 | tee $(RECORDS)/crossings_supply.log
	signoff sim $(CROSSINGS) pgood rectifier_block limiter_block iq --corner $(FIXED_CROSSINGS) --samples 0 -j 2 --out $(RECORDS)/crossings_fixed 2>&1 | tee $(RECORDS)/crossings_fixed.log
	signoff sim $(CROSSINGS) limiter_loop limiter_step --corner $(LIMITER_CROSSINGS) --samples 0 -j 4 --out $(RECORDS)/crossings_limiter 2>&1 | tee $(RECORDS)/crossings_limiter.log
	signoff sim $(CROSSINGS) power_up rf_removal --corner $(PROCESS_TEMPERATURE_CROSSINGS) -j 4 --out $(RECORDS)/crossings_power_up 2>&1 | tee $(RECORDS)/crossings_power_up.log
	signoff sim $(CROSSINGS) limit clamp_light clamp_trip --corner $(CLAMP_CROSSINGS) -j 2 --out $(RECORDS)/crossings_clamp 2>&1 | tee $(RECORDS)/crossings_clamp.log
	signoff sim $(CROSSINGS) clamp_sweep --corner $(SWEEP_CORNERS) -j 1 --out $(RECORDS)/crossings_sweep 2>&1 | tee $(RECORDS)/crossings_sweep.log
	$(PYTHON) bench/crossings_record.py crossings --config $(CROSSINGS) --state $(RECORDS)/crossings.state --run $(RECORDS)/crossings_supply --run $(RECORDS)/crossings_fixed --run $(RECORDS)/crossings_limiter --run $(RECORDS)/crossings_power_up --run $(RECORDS)/crossings_clamp --run $(RECORDS)/crossings_sweep --output doc/crossings.rst

# The limiter's loop and stepped clamp at every combination of process, passives and temperature
LIMITER_GRID := bench/limiter_grid.toml
GRID_CORNERS := tt,slow_cold,fast_hot,fast_wcs_cold,fast_wcs_hot,slow_bcs_cold,slow_bcs_hot,fast_cold,slow_hot,typical_bcs_cold,typical_bcs,typical_bcs_hot,typical_cold,typical_hot,typical_wcs_cold,typical_wcs,typical_wcs_hot,slow_bcs,slow_typical_cold,slow_typical,slow_typical_hot,slow,fast,fast_typical_cold,fast_typical,fast_typical_hot,fast_wcs

limiter-grid: deps
	mkdir -p $(RECORDS)
	$(PYTHON) bench/crossings_record.py state $(RECORDS)/limiter_grid.state
	signoff sim $(LIMITER_GRID) limiter_loop limiter_step --corner $(GRID_CORNERS) --samples 0 -j 8 --out $(RECORDS)/limiter_grid 2>&1 | tee $(RECORDS)/limiter_grid.log
	$(PYTHON) bench/crossings_record.py grid --config $(LIMITER_GRID) --state $(RECORDS)/limiter_grid.state --run $(RECORDS)/limiter_grid --output doc/limiter_grid.rst

power-up-high: extracted
	mkdir -p $(RECORDS)
	$(PYTHON) bench/crossings_record.py state $(RECORDS)/power_up_high.state
	signoff sim $(CROSSINGS) power_up_high --corner tt,slow_cold,fast_hot --at amplitude=3.0,3.3 -j 2 --out $(RECORDS)/power_up_high 2>&1 | tee $(RECORDS)/power_up_high.log
	$(PYTHON) bench/crossings_record.py power-up-high --config $(CROSSINGS) --state $(RECORDS)/power_up_high.state --run $(RECORDS)/power_up_high --output doc/power_up_high.rst

# Model records, on the block runs of the model bench at three corners, with the active switches tabulated
MODEL_RUN := $(RECORDS)/model

model-run: extracted
	mkdir -p $(RECORDS)
	$(PYTHON) bench/crossings_record.py state $(RECORDS)/model.state
	signoff sim $(CROSSINGS) model_records --corner tt,slow_cold,fast_hot -j 3 --out $(MODEL_RUN) 2>&1 | tee $(RECORDS)/model.log

bursts: model-run yield
	$(PYTHON) -m model.records bursts --parameters $(MODEL_RUN)/spec/model_records/tt --mismatch $(RECORDS)/yield/spec/threshold_yield/tt/detector.json --state $(RECORDS)/model.state --output doc/bursts.rst --plot doc/bursts.png

yield: extracted
	mkdir -p $(RECORDS)
	$(PYTHON) bench/crossings_record.py state $(RECORDS)/yield.state
	signoff sim $(CROSSINGS) threshold_yield --corner tt,slow_cold,fast_hot -j 1 --out $(RECORDS)/yield 2>&1 | tee $(RECORDS)/yield.log
	$(PYTHON) -m model.records yield --log $(RECORDS)/yield.log --run $(RECORDS)/yield --state $(RECORDS)/yield.state --output doc/yield.rst --plot doc/yield.png

# Case of the model's hold test, written into tests/cases by its generator
hold-case: extracted
	mkdir -p $(RECORDS)
	signoff sim $(CROSSINGS) hold_case --corner tt --out $(RECORDS)/hold_case 2>&1 | tee $(RECORDS)/hold_case.log

# Datasheet curves: the model's start-up and efficiency, the extracted detector over temperature
curves: model-run
	$(PYTHON) -m model.records curves --parameters $(MODEL_RUN)/spec/model_records/tt --state $(RECORDS)/model.state --output doc/model_curves.png
	signoff sim $(CONFIG) pgood --corner tt,slow_cold,fast_hot --at temp=-20,0,27,55,85 --samples 0 -j 3 --out $(RECORDS)/thresholds 2>&1 | tee $(RECORDS)/thresholds.log
	$(PYTHON) -m model.records thresholds --log $(RECORDS)/thresholds.log --state $(RECORDS)/model.state --output doc/thresholds_temperature.png

clean:
	rm -rf build
