PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sim delay single-tones testmode corners windows seq-bench flow flow-plot datasheet test check signoff clean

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

# the delay bench and two of its tones alone, at the corner where the ripple is largest
single-tones: deps rtl layout
	signoff sim signoff/olatap.toml delay --corner ff --at code=7
	signoff sim signoff/olatap.toml delay_single --corner ff --at code=7 --at tone=3.125e6,8.125e6

testmode: deps rtl layout
	signoff sim signoff/olatap.toml testmode --corner tt

# crossed corners: the block decks in plain ngspice and the tone bench at delay code 7, one run at a time
CROSSED := ss_n40C_1v98 ff_85C_1v62 ss_85C_1v62 ss_rc_low ff_rc_high
BLOCK_DECKS := array array_switch clkdrv followers

corners: deps rtl layout
	@failed=""; for corner in $(CROSSED); do \
	  mkdir -p build/corners/$$corner; \
	  for deck in $(BLOCK_DECKS); do \
	    sed 's|^\.lib bench/blocks/corners\.lib tt$$|.lib bench/blocks/corners.lib '$$corner'|' bench/blocks/$$deck.spice > build/corners/$$corner/$$deck.spice; \
	    grep -q "^\.lib bench/blocks/corners\.lib $$corner$$" build/corners/$$corner/$$deck.spice || exit 1; \
	    echo "$$corner $$deck"; \
	    if ! ngspice -b build/corners/$$corner/$$deck.spice > build/corners/$$corner/$$deck.log 2>&1 \
	      || grep -Eq "^(Error|ERROR)|[Ee]rror:|simulation\(s\) aborted" build/corners/$$corner/$$deck.log; then \
	      failed="$$failed $$corner/$$deck"; fi; \
	  done; \
	  echo "$$corner tone"; \
	  signoff sim bench/crossed.toml tone --corner $$corner --at code=7 > build/corners/$$corner/tone.log 2>&1 || failed="$$failed $$corner/tone"; \
	  cat build/corners/$$corner/tone.log; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

windows: deps rtl
	signoff sim signoff/olatap.toml tone_windows --corner ss --at code=7

seq-bench:
	$(PYTHON) -m olatap.sequencer

flow: deps
	flow/run.sh

flow-plot:
	test -f build/flow/results/sky130hd/olatap_seq/base/6_final.gds || flow/run.sh
	$(KLAYOUT_PYTHON) layout/plot_layout.py sequencer build/flow/results/sky130hd/olatap_seq/base/6_final.gds doc/sequencer_layout.png

datasheet: deps
	$(PYTHON) -m olatap.datasheet build/signoff/olatap

test: deps
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, so that the array's short run fills cores that the tap's
# longest runs leave idle at the end; each log is printed whole when its run ends
signoff: deps rtl layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

check: test signoff

clean:
	rm -rf build
