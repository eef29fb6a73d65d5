PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/weyvcseldrive.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup gmid sizing stimulus test eye model signoff crossings clean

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
CROSSINGS := ss_cold_reslow,tt_cold_reshigh,tt_hot_reshigh,ff_hot_reshigh,ff_hot_lowvdd,ff_hot_lowvdd_reshigh
CROSSING_BENCHES := loops imod ibias bias_step
JOBS ?= $(shell nproc)
crossings: layout
	-signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/crossings > build/crossings.log 2>&1
	python3 crossings/report.py --values build/crossings/spec/values.csv --log build/crossings.log \
		--command "make crossings (signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0)"

clean:
	rm -rf build
