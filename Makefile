# rivet-baseband
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tia.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
BENCHES := ac loop ealoop cmloop noise thd idle iq
SIM := build/signoff/tia.sim

.PHONY: all typical plots test signoff gmid budget headroom outblock corners clean

# main job: every bench at typical, then the plots
all: typical plots

typical:
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt

plots:
	$(SIGNOFF) sim $(CONFIG) ac loop --corner tt
	$(PYTHON) scripts/plots.py $(SIM).ac+loop/spec --out docs

# what CI runs: the measurement tests, then the whole sign-off
test:
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

signoff:
	$(SIGNOFF) run $(CONFIG)

# design aids
gmid:
	$(PYTHON) scripts/gmid.py --corner tt --temp 27
	$(PYTHON) scripts/gmid.py --corner ss --temp 125
	$(PYTHON) scripts/gmid.py --corner ff --temp -40

budget:
	$(PYTHON) scripts/budget.py

headroom:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) headroom --corner $$corner || exit 1; done

outblock:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) outblock --corner $$corner || exit 1; done

# every bench at every corner, one corner at a time; results go to docs/corners.md by hand
corners:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $$corner; done

clean:
	rm -rf build
