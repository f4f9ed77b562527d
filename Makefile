PYTHON ?= python3
SHELL := /bin/bash
CORNER ?= tt
export PYTHONPATH := $(CURDIR)/model

.PHONY: all setup rtl loop test pytest box divider ring slice signoff clean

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

# the sign-off run is the long pole, so the tests and the box bench run beside it
test: rtl
	$(MAKE) -j3 --output-sync=recurse pytest box signoff

pytest: rtl
	$(PYTHON) -m pytest -q

box: setup
	CPLL_CORNER=tt $(PYTHON) benches/box.py 2>&1 | tee build/box.log; test $${PIPESTATUS[0]} -eq 0

divider: setup
	CPLL_CORNER=$(CORNER) $(PYTHON) benches/divider.py

ring: setup
	CPLL_CORNER=$(CORNER) $(PYTHON) benches/ring.py

slice: rtl
	$(PYTHON) benches/slice.py tt ss ff

signoff: rtl
	signoff run signoff/cpll.toml

clean:
	rm -rf build

# passives against transistors: ss hot with R and C low, ff cold with R and C high
.PHONY: ring-crossings
ring-crossings:
	CPLL_CORNER=ss CPLL_RFACTOR=0.8 CPLL_CFACTOR=0.8 $(PYTHON) benches/ring.py --tuning-only
	CPLL_CORNER=ff CPLL_RFACTOR=1.2 CPLL_CFACTOR=1.2 $(PYTHON) benches/ring.py --tuning-only
