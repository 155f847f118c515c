# rivet-baseband
HOST_PYTHON := $(shell command -v python3)
VENV := build/venv

# every python3 the recipes and the benches call is the virtual environment's
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYTHON := python3
SIGNOFF ?= signoff
CONFIG := signoff/tia.toml
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
BENCHES := ac loop ealoop cmloop noise thd idle iq modechange psrr oip3 recovery
SIM := build/signoff/tia.sim

.PHONY: all venv typical plots test model schematic signoff gmid budget headroom outblock layout extract layout-png signoff-out signoff-fb signoff-inp rules crossings iqdesign sweeps clean

# main job: every bench at typical, then the plots
all: typical plots

# the pinned Python packages, installed once into build/venv
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

typical: extract model venv
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) model --corner tt

# datasheet curves, tia_out extracted, nominal (no mismatch samples), two runs at once: ac, loop
# and noisespec at their rows' corners, the five (a --corner list would judge the tt-only
# function_typ row at every corner), Iq at tt over temperature at both supplies, THD against
# amplitude at the five corners beside the model's (doc/sweeps.md, from make sweeps); then Iq
# over the 30 fixed seeds at ss_cold 1.08 V and ff_hot 1.32 V, drawn as histograms
plots: extract venv
	$(SIGNOFF) sim $(CONFIG) ac loop noisespec --samples 0 -j 2 --out $(SIM).curves
	$(SIGNOFF) sim $(CONFIG) iq --corner tt --at temp=-40,-12.5,15,42.5,70,97.5,125 --at vdd=1.08,1.32 --samples 0 -j 2 --out $(SIM).iqtemp
	$(SIGNOFF) sim $(CONFIG) thdamp --corner $(CORNERS) --at vpp=0.2,0.5,1.0,1.2,1.4 --samples 0 -j 2 --out $(SIM).thdamp
	$(SIGNOFF) sim $(CONFIG) iq --corner ss_cold --at vdd=1.08 --samples 30 -j 2 --out $(SIM).iqlow
	$(SIGNOFF) sim $(CONFIG) iq --corner ff_hot --at vdd=1.32 --samples 30 -j 2 --out $(SIM).iqhigh
	$(PYTHON) scripts/plots.py --curves $(SIM).curves/spec --iq $(SIM).iqtemp/spec --thd $(SIM).thdamp/spec --iq-mismatch $(SIM).iqlow/spec --iq-mismatch $(SIM).iqhigh/spec --model-thd doc/sweeps.md --corners $(CORNERS) --out doc

# the behavioural model, compiled by OpenVAF for ngspice's OSDI
model:
	mkdir -p build/model
	openvaf model/tia.va -o build/model/tia.osdi

# what CI runs: the measurement tests, the own rule check on the three drawn blocks, then the
# whole sign-off and each drawn block's own
test: extract model venv
	$(PYTHON) -m pytest -q tests
	$(PYTHON) scripts/layout_rules.py build/gds/tia_out.gds tia_out
	$(PYTHON) scripts/layout_rules.py build/gds/tia_fb.gds tia_fb
	$(PYTHON) scripts/layout_rules.py build/gds/tia_inp.gds tia_inp
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/tia_out.toml
	$(SIGNOFF) run signoff/tia_fb.toml
	$(SIGNOFF) run signoff/tia_inp.toml

signoff: extract model
	$(SIGNOFF) run $(CONFIG)

# the datasheet's schematic column: every row's bench with the drawn blocks from their schematics too,
# at the five corners, without mismatch
schematic: model venv
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) model --schematic --samples 0 -j 4 --out $(SIM).schematic

# the drawn blocks, the output stage, the feedback network and the input stage (gdstk and
# klayout from pip), always redrawn from their scripts; their pictures for the docs, and each
# block's own sign-off (DRC, LVS, extraction; the iq row on the extracted output stage, the
# step row on the extracted feedback network, the gm row on the extracted input stage)
layout: venv
	mkdir -p build/gds
	$(PYTHON) layout/tia_out.py build/gds/tia_out.gds
	$(PYTHON) layout/tia_fb.py build/gds/tia_fb.gds
	$(PYTHON) layout/tia_inp.py build/gds/tia_inp.gds

# the drawn input stage's extraction with its identical fingers written as one instance with a
# multiplier: Magic gives every finger a device of its own (1,554 in tia_inp), which slows
# every transient about six times; the kit's model multiplies each instance's currents and
# charges by m, so the circuit is the same; signoff checks that this netlist matches the
# schematic and holds Magic's capacitance, and simulates it in place of Magic's
extract: layout
	mkdir -p build/extracted
	$(SIGNOFF) extract signoff/tia_inp.toml tia_inp -D fingers=""
	$(PYTHON) scripts/merge_fingers.py build/extracted/tia_inp.spice build/extracted/tia_inp.m.spice

layout-png: layout
	$(PYTHON) layout/plot.py build/gds/tia_out.gds doc/tia_out_layout.png
	$(PYTHON) layout/plot.py build/gds/tia_fb.gds doc/tia_fb_layout.png
	$(PYTHON) layout/plot.py build/gds/tia_inp.gds doc/tia_inp_layout.png

signoff-out: layout
	$(SIGNOFF) run signoff/tia_out.toml

signoff-fb: layout
	$(SIGNOFF) run signoff/tia_fb.toml

signoff-inp: extract
	$(SIGNOFF) run signoff/tia_inp.toml

# design aids
gmid: venv
	$(PYTHON) scripts/gmid.py --corner tt --temp 27
	$(PYTHON) scripts/gmid.py --corner ss --temp 125
	$(PYTHON) scripts/gmid.py --corner ff --temp -40

budget: venv
	$(PYTHON) scripts/budget.py

# design benches at every corner, each corner in its own folder under spec/BENCH/; both
# read devices by their schematic names, so they run on the schematic of every block
headroom: venv
	$(SIGNOFF) sim $(CONFIG) headroom --corner $(CORNERS) --schematic

outblock: venv
	$(SIGNOFF) sim $(CONFIG) outblock --corner $(CORNERS) --schematic

# the project's own layout rule check (LU.b and the wide-line spacing) on the drawn blocks;
# all three run, and a miss in any fails the target
rules: layout
	$(PYTHON) scripts/layout_rules.py build/gds/tia_out.gds tia_out; out=$$?; \
	$(PYTHON) scripts/layout_rules.py build/gds/tia_fb.gds tia_fb; fb=$$?; \
	$(PYTHON) scripts/layout_rules.py build/gds/tia_inp.gds tia_inp; inp=$$?; \
	exit $$((out || fb || inp))

# run once, outside CI: every bench at the crossings of the specification's ranges
# (benches/crossings.toml adds their corners); the figures go to doc/crossings.md
crossings: extract venv
	$(SIGNOFF) sim benches/crossings.toml $(BENCHES) --corner x_ss_cold_bcs,x_ff_hot_low,x_ff_cold_wcs,x_sf,x_fs --samples 0

# Iq design runs over the 30 fixed seeds at the corner of highest Iq, at that of lowest and at
# the crossing below it with bcs passives (all three run, and a miss in any fails the target)
iqdesign: extract venv
	$(SIGNOFF) sim $(CONFIG) iq --corner ff_hot --at vdd=1.32 --samples 30 -j 2; high=$$?; \
	$(SIGNOFF) sim $(CONFIG) iq --corner ss_cold --at vdd=1.08 --samples 30 -j 2; low=$$?; \
	$(SIGNOFF) sim benches/crossings.toml iq --corner x_ss_cold_bcs --at vdd=1.08 --samples 30 -j 2; crossing=$$?; \
	exit $$((high || low || crossing))

# run once, outside CI: long records on the behavioural model, THD against amplitude and Zt
# from 1 kHz to 1 GHz at every corner, each on the card fitted at that corner; the fit runs
# first, and the figures go to doc/sweeps.md, doc/thd_amplitude.png and doc/model_zt.png
sweeps: extract model
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) -j 2 --out build/sweeps/fit; fit=$$?; \
	$(PYTHON) scripts/sweeps.py build/sweeps/fit build/sweeps --doc doc; sweeps=$$?; \
	exit $$((fit || sweeps))

clean:
	rm -rf build
