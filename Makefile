PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sim delay testmode test check signoff clean

all: rtl

include rtl/rtl.mk

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

sim: deps rtl
	signoff sim signoff/olatap.toml tone --corner tt --at code=4
	$(PYTHON) -m olatap.plot waveform $$(ls -d build/signoff/olatap.sim.tone/spec/tone/tt*/ | head -n 1) build/sim/tone.png

delay: deps rtl
	signoff sim signoff/olatap.toml delay --corner tt --at code=4

testmode: deps rtl
	signoff sim signoff/olatap.toml testmode --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff

clean:
	rm -rf build
