PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/weyvcseldrive.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup gmid sizing stimulus test eye signoff clean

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
eye: setup
	signoff sim $(CONFIG) pattern16 --corner tt --samples 0
	python3 -m vdmeasure --wave build/signoff/weyvcseldrive.sim.pattern16/spec/pattern16/tt/wave.txt \
		--pattern pattern16 --rate 2.5e9 --plot doc/eye_pattern16_tt.png

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
