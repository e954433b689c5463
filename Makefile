PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test check signoff plots clean

all: rtl

include rtl/rtl.mk

sim: rtl
	signoff sim signoff/olatap.toml tone --corner tt --at code=4
	signoff sim signoff/olatap.toml delay --corner tt --at code=4
	$(PYTHON) -m olatap.plot waveform build/signoff/olatap.sim.tone/spec/tone/tt build/sim/tone.png

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff

clean:
	rm -rf build
