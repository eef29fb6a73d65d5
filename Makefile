PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/weyvcseldrive.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup gmid sizing stimulus test eye model signoff crossings resistance prbs15 datasheet clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

gmid: setup
	python3 -m sizing.gmid_sweep --out build/gmid

sizing: gmid
	python3 -m sizing

stimulus: setup
	python3 -m benches.make_stimulus --out benches/stimulus

test: setup gmid
	python3 -m sizing > build/sizing.txt
	python3 -m pytest -q tests

# The driver at typical: the 16-bit pattern with its figures and the eye plot.
eye: layout
	signoff sim $(CONFIG) pattern16 --corner tt --samples 0
	python3 -m vdmeasure --wave build/signoff/weyvcseldrive.sim.pattern16/spec/pattern16/tt/wave.txt \
		--pattern pattern16 --rate 2.5e9 --plot doc/eye_pattern16_tt.png

# The drawn cores, vd_stage4 and vd_out, as build/gds/CELL.gds.
layout: setup
	python3 layout/cores.py --out build/gds

# The Verilog-A model, compiled for ngspice.
model: build/model/weyvcseldrive.osdi

build/model/weyvcseldrive.osdi: model/weyvcseldrive.va
	mkdir -p build/model
	openvaf $< -o $@

signoff: setup
	signoff run $(CONFIG)

# Each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.md.
CROSSINGS := ss_cold_reslow,tt_cold_reshigh,tt_hot_reshigh,ff_hot_reshigh,ff_hot_lowvdd,ff_hot_lowvdd_reshigh,ss_hot_reshigh
CROSSING_BENCHES := loops chop imod ibias ibias_pmos bias_step vcsel vcsel_sequence
JOBS ?= $(shell nproc)
crossings: layout
	-signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/crossings > build/crossings.log 2>&1
	python3 crossings/report.py --values build/crossings/spec/values.csv --log build/crossings.log \
		--command "make crossings (signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0)"

# The drawn cores extracted with wire resistance against capacitance only, DC figures, outside CI; writes doc/resistance.md.
RESISTANCE_CORNERS := tt,ss_cold,ss_hot
RESISTANCE_C := signoff sim build/resistance/c.toml tail_dc --corner $(RESISTANCE_CORNERS) --samples 0 -j 3 --out build/resistance/c
RESISTANCE_RC := signoff sim build/resistance/rc.toml tail_dc --corner $(RESISTANCE_CORNERS) --samples 0 -j 3 --out build/resistance/rc
resistance: layout
	python3 resistance/config.py --out build/resistance
	signoff validate build/resistance/c.toml
	signoff validate build/resistance/rc.toml
	rm -rf build/resistance/c build/resistance/rc
	-$(RESISTANCE_C) > build/resistance/c.log 2>&1
	-$(RESISTANCE_RC) > build/resistance/rc.log 2>&1
	python3 resistance/report.py --c build/resistance/c --rc build/resistance/rc --corners $(RESISTANCE_CORNERS) \
		--c-log build/resistance/c.log --rc-log build/resistance/rc.log \
		--command "make resistance" --command "$(RESISTANCE_C)" --command "$(RESISTANCE_RC)"

# PRBS15 eyes of the fitted model, outside CI; writes doc/prbs15.md and doc/prbs15_eye_*.png.
PRBS15_FIT := build/prbs15/fit/spec/model
prbs15: export OPENBLAS_NUM_THREADS := 1
prbs15: export OMP_NUM_THREADS := 1
prbs15: model layout
	signoff sim $(CONFIG) model --corner tt,ss_hot,ss_cold --samples 0 -j 2 --out build/prbs15/fit
	rm -f build/prbs15/results.json
	-python3 -m benches.prbs15 -j 2 --out build/prbs15 --plots doc \
		--card tt=$(PRBS15_FIT)/tt/model.inc --card ss_hot=$(PRBS15_FIT)/ss_hot/model.inc \
		--card ss_cold=$(PRBS15_FIT)/ss_cold/model.inc
	python3 doc/prbs15.py --results build/prbs15/results.json --fit $(PRBS15_FIT) --out doc/prbs15.md

# The MOD sweep and the datasheet plots and table from the last whole sign-off run, outside CI.
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
SIGNOFF_RUN ?= build/signoff/weyvcseldrive
SIGNOFF_WHERE ?=
datasheet: layout
	signoff sim datasheet/datasheet.toml imod_codes --corner $(DATASHEET_CORNERS) --samples 0 -j $(JOBS) \
		--out build/datasheet
	python3 doc/datasheet.py --run "signoff run $(CONFIG)" --where "$(SIGNOFF_WHERE)" --signoff $(SIGNOFF_RUN) --sweeps build/datasheet

clean:
	rm -rf build
