# Listral: four-section distributed amplifier, SKY130 hard macro.
#   make sim    the main job: the S-parameter bench at tt, its figures and doc/plots/sparam_tt.png
#   make plots  sim, and the wake bench at tt with doc/plots/wake_tt.png
#   make test   sets up what it needs, runs the tests, the whole sign-off, and prints signoff/pending
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

VENV    := build/venv
PY      := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/mpl
CONFIG  := signoff/listral.toml

.PHONY: all sim plots test setup rtl pytest signoff pending clean

all: sim

# Python packages the project imports, in a virtual environment of its own.
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/.done rtl

# The wake-up sequencer, compiled for ngspice's d_cosim (Icarus).
rtl: build/rtl/wake_seq.vvp
build/rtl/wake_seq.vvp: rtl/wake_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

sim: setup
	signoff sim $(CONFIG) sparam --corner tt --samples 0
	$(PY) benches/plot_sparam.py build/signoff/listral.sim.sparam/spec/sparam/tt doc/plots/sparam_tt.png

# The datasheet's curves at tt: S-parameters and the wake-up (each PNG names its bench).
plots: sim
	signoff sim $(CONFIG) wake --corner tt --samples 0
	$(PY) benches/plot_wake.py build/signoff/listral.sim.wake/spec/wake/tt doc/plots/wake_tt.png

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending (unmet figures and parts not built yet):"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
