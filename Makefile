PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sim delay testmode test check signoff clean

all: rtl layout

include rtl/rtl.mk
include layout/layout.mk

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

sim: deps rtl layout
	signoff sim signoff/olatap.toml tone --corner tt --at code=4
	$(PYTHON) -m olatap.plot waveform $$(ls -d build/signoff/olatap.sim.tone/spec/tone/tt*/ | head -n 1) build/sim/tone.png

delay: deps rtl layout
	signoff sim signoff/olatap.toml delay --corner tt --at code=4

testmode: deps rtl layout
	signoff sim signoff/olatap.toml testmode --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps rtl layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff

clean:
	rm -rf build
