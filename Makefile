SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

VENV    := build/venv
PY      := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/mpl
CONFIG  := signoff/listral.toml
CONFIGS := signoff/da_cell.toml signoff/da_term.toml $(CONFIG)
PDK_ROOT ?= /opt/pdk
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sim plots test setup rtl layout layout-plots pytest signoff pending clean

all: sim

# Python packages the project imports, in a virtual environment of its own.
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/.done rtl

# The wake-up sequencer, compiled for ngspice's d_cosim (Icarus). The refresh and pdown
# decks compile their own build with a short refresh period.
rtl: build/rtl/wake_seq.vvp
build/rtl/wake_seq.vvp: rtl/wake_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The drawn cells. Magic writes each finger of da_cell as a transistor, so the simulated
# netlist is Magic's extraction with the fingers merged (signoff/da_cell.toml names it).
layout: build/layout/da_cell.gds build/layout/da_term.gds build/layout/da_cell.merged.spice

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)
	grep -q "^drc: 0 errors" build/layout/$*.log || (grep "^drc" build/layout/$*.log; exit 1)

build/layout/da_cell.merged.spice: build/layout/da_cell.gds cells/da_cell.spice layout/merge_fingers.py $(VENV)/.done
	signoff extract signoff/da_cell.toml da_cell -D merged= --to build/layout/magic
	$(PY) layout/merge_fingers.py build/layout/magic/da_cell.spice cells/da_cell.spice $@

layout-plots: build/layout/da_cell.gds build/layout/da_term.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/da_cell.gds doc/plots/da_cell.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/da_term.gds doc/plots/da_term.png

# the main job's plot stays in build/; only the plot targets refresh doc/plots
sim: setup layout
	signoff sim $(CONFIG) sparam --corner tt --samples 0
	mkdir -p build/plots
	$(PY) benches/plot_sparam.py build/signoff/listral.sim.sparam/spec/sparam/tt build/plots/sparam_tt.png
	@echo "plot: build/plots/sparam_tt.png"

# The datasheet's curves at tt: S-parameters and the wake-up (each PNG names its bench).
plots: sim
	cp build/plots/sparam_tt.png doc/plots/sparam_tt.png
	signoff sim $(CONFIG) wake --corner tt --samples 0
	$(PY) benches/plot_wake.py build/signoff/listral.sim.wake/spec/wake/tt doc/plots/wake_tt.png

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup layout
	for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending (unmet figures and parts not built yet):"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build

# The model's curves at tt, from the model bench's own run: the effect of Cs and the eye.
.PHONY: model-plots
MODEL_RUN := build/signoff/listral.sim.model/spec/model/tt/model

model-plots: setup layout
	signoff sim $(CONFIG) model --corner tt --samples 0
	$(PY) model/plot_model.py $(MODEL_RUN) --caption "model bench at tt, extracted cells: signoff sim $(CONFIG) model --corner tt" \
		--cs doc/plots/cs_effect.png --eye doc/plots/eye_tt.png

# The sequencer's self-checking bench, and its OpenROAD flow into build/flow.
.PHONY: seq flow osc

# The refresh oscillator alone at the corners and crossings, outside the sign-off.
osc: setup
	sh benches/osc_corners.sh

seq:
	sh tb/run_seq.sh

flow:
	sh flow/run.sh

# touchstone files and the datasheet's curves
.PHONY: touchstone datasheet-plots sparam-plot nf-plot powerup-plot

CORNERS    := tt ss_cold ss_hot ff_cold ff_hot
TOUCHSTONE := $(CORNERS:%=build/touchstone/listral_%.s2p)
NOISE_RUNS := $(CORNERS:%=build/plots/noise_%.done)
CORE       := $(wildcard cells/*.spice benches/lib/*.spice) build/layout/da_cell.merged.spice build/layout/da_term.gds

# each corner runs in a folder of its own, two at a time
touchstone: setup layout
	$(MAKE) -j2 $(TOUCHSTONE)

build/touchstone/listral_%.s2p: benches/sparam.sp benches/touchstone.py $(CORE)
	signoff sim $(CONFIG) sparam --corner $* --samples 0 --out build/touchstone/run/$*
	$(PY) benches/touchstone.py build/touchstone/run/$*/spec/sparam/$* $@ --corner $* \
	  --run "signoff sim $(CONFIG) sparam --corner $* --samples 0 --out build/touchstone/run/$*"

build/plots/noise_%.done: benches/noise.sp $(CORE)
	signoff sim $(CONFIG) noise --corner $* --samples 0 --out build/plots/noise/$*
	touch $@

build/plots/powerup_tt.done: benches/powerup.sp build/rtl/wake_seq.vvp $(CORE)
	signoff sim $(CONFIG) powerup --corner tt --samples 0 --out build/plots/powerup/tt
	touch $@

sparam-plot: touchstone
	$(PY) benches/plot_datasheet.py sparam $(foreach c,$(CORNERS),$(c)=build/touchstone/listral_$(c).s2p) \
	  --out doc/plots/sparam_corners.png

nf-plot: setup layout
	$(MAKE) -j2 $(NOISE_RUNS)
	$(PY) benches/plot_datasheet.py nf $(foreach c,$(CORNERS),$(c)=build/plots/noise/$(c)/spec/noise/$(c)) \
	  --out doc/plots/nf_corners.png

powerup-plot: setup layout
	$(MAKE) build/plots/powerup_tt.done
	$(PY) benches/plot_datasheet.py powerup build/plots/powerup/tt/spec/powerup/tt --corner tt --out doc/plots/powerup_tt.png

datasheet-plots:
	$(MAKE) sparam-plot
	$(MAKE) nf-plot
	$(MAKE) powerup-plot
