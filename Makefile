PYTHON ?= python3
SHELL := /bin/bash
CORNER ?= tt
export PYTHONPATH := $(CURDIR)/model

.PHONY: all setup rtl loop test pytest box divider ring slice signoff clean calibration

all: rtl

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

rtl: setup build/rtl/cpll_cosim.so

build/rtl/cpll_cosim.so: $(wildcard rtl/*.sv)
	$(PYTHON) -m cpll.build_rtl build/rtl

# the whole transistor loop; at ss and ff it takes one to two and a half CPU hours
loop: rtl
	CPLL_CORNER=$(CORNER) $(PYTHON) benches/loop.py --whole --plot doc/plots/lock_transient_$(CORNER).png

# the whole transistor deck from lock through a reference step, ss and ff only
.PHONY: cycles
cycles: rtl
	CPLL_CORNER=$(CORNER) $(PYTHON) benches/cycles.py --every-corner

# the sign-off run is the long pole, so the tests run beside it
test: rtl
	$(MAKE) -j2 --output-sync=recurse pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q

# the model bench measures the box at the lock point, so the whole box sweep runs outside CI
box: setup
	CPLL_CORNER=$(CORNER) $(PYTHON) benches/box.py

divider: setup
	CPLL_CORNER=$(CORNER) $(PYTHON) benches/divider.py

ring: setup
	CPLL_CORNER=$(CORNER) $(PYTHON) benches/ring.py

# the pump ratio calibration on transistors, a few mismatched seeds at one corner
calibration: setup
	CPLL_CORNER=$(CORNER) $(PYTHON) benches/calibration.py

slice: rtl
	$(PYTHON) benches/slice.py tt ss ff

# the loop at ss or ff with the ring's oscillator core and the divider behavioural, fitted at the corner
.PHONY: settling
settling: rtl
	CPLL_CORNER=$(CORNER) $(PYTHON) benches/settling.py

signoff: rtl
	signoff run signoff/cpll.toml

clean:
	rm -rf build

# passives against transistors: ss hot with R and C low, ff cold with R and C high
.PHONY: ring-crossings
ring-crossings: setup
	CPLL_CROSSING=1 CPLL_CORNER=ss $(PYTHON) benches/ring.py --crossing
	CPLL_CROSSING=1 CPLL_CORNER=ff $(PYTHON) benches/ring.py --crossing

# the control logic around its behavioural plant, and the ring's tuning table that the plant reads
.PHONY: logic tuning-table
logic: setup
	$(PYTHON) benches/logic.py

tuning-table: setup
	$(PYTHON) -m cpll.tuning_table

# the jitter estimate alone at one corner, after the block measurements, and its phase noise plot
.PHONY: jitter
jitter: setup
	CPLL_CORNER=$(CORNER) $(PYTHON) benches/model.py --jitter-only
	$(PYTHON) benches/plot_phase_noise.py $(CORNER)

# the loop model with its block measurements at one corner
.PHONY: model
model: setup
	CPLL_CORNER=$(CORNER) $(PYTHON) benches/model.py

# the ring's temperature case at tt, which CI leaves out for its CPU time
.PHONY: ring-temperature
ring-temperature: setup
	CPLL_CORNER=tt $(PYTHON) benches/ring.py --temperature

# the preset voltage at every corner and both temperature ends, and the table that the logic bench's plant reads
.PHONY: preset
preset: setup
	$(PYTHON) -m cpll.preset

# each block's shortest bench at slow and cold and at fast and hot on the low supply, outside CI; every
# bench runs even when one before it fails, and the target fails after them
CROSSING_CORNERS := ss_cold ff_hot_low
CROSSING_BENCHES := "ring.py --tuning-only" divider.py calibration.py "model.py --box-only"
.PHONY: crossings
crossings: setup
	status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner"; CPLL_CORNER=$$corner $(PYTHON) benches/$$bench || status=1; \
	done; done; exit $$status

# every row with every wire load doubled (cwire 0.3 fF), outside CI, in a report folder of its own
.PHONY: wires-double
wires-double: rtl
	signoff run signoff/cpll.toml -D wires=double --out build/signoff/cpll-wires-double

# the control logic through the kit's OpenROAD flow, and a picture of its routed layout from that run
.PHONY: flow layout-plot
flow: setup
	$(PYTHON) benches/flow.py

layout-plot:
	QT_QPA_PLATFORM=offscreen openroad -no_init -exit flow/layout_plot.tcl

# the ten-copy box width chain (circuits/box_width.sp, not placed in pfd_dac) against the ring's period; WIRES=double for the margin
WIRES ?= single
.PHONY: box-width
box-width: setup
	CPLL_WIRES=$(WIRES) CPLL_CORNER=$(CORNER) $(PYTHON) benches/box_width.py
