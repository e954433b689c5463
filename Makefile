PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps extract sim delay single-tones testmode corners windows seq-bench flow flow-plot datasheet test check signoff clean

all: rtl layout

# targets that read the kit stop here when PDK_ROOT does not lead to it, rather than in the tool
KIT_GOALS := all layout layout-plot build/gds/olatap_array.gds extract build/extracted/olatap_array.spice sim delay single-tones
KIT_GOALS += testmode corners windows flow flow-plot test signoff check
ifneq ($(filter $(KIT_GOALS),$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; these targets need the SKY130 kit, for example PDK_ROOT=/opt/pdk)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no sky130A)
endif
endif

include rtl/rtl.mk
include layout/layout.mk

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# temp and tlogic are named too, because an --at setting reaches every row of the bench, and the
# latency row's 85 C run would otherwise run beside the typical one
sim: deps rtl layout
	signoff sim signoff/olatap.toml tone --corner tt --at code=4 --at temp=27 --at tlogic=0.35e-9
	$(PYTHON) -m olatap.plot waveform $$(ls -d build/signoff/olatap.sim.tone/spec/tone/tt*/ | head -n 1) build/sim/tone.png

delay: deps rtl layout
	signoff sim signoff/olatap.toml delay --corner tt --at code=4

# the delay bench and two of its tones alone, at the corner where the ripple is largest
single-tones: deps rtl layout
	signoff sim signoff/olatap.toml delay --corner ff --at code=7
	signoff sim signoff/olatap.toml delay_single --corner ff --at code=7 --at tone=3.125e6,8.125e6

testmode: deps rtl layout
	signoff sim signoff/olatap.toml testmode --corner tt

# crossed corners: the block decks in plain ngspice and the tone bench at delay code 7, one run at a
# time, then the delay bench at slow transistors and 85 C, where the latency is longest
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
	echo "ss_85C_1v62 delay"; \
	signoff sim bench/crossed.toml delay --corner ss_85C_1v62 --at code=1,7 -j 1 > build/corners/ss_85C_1v62/delay.log 2>&1 || failed="$$failed ss_85C_1v62/delay"; \
	cat build/corners/ss_85C_1v62/delay.log; \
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

# the coupling test reads the extracted array
extract: build/extracted/olatap_array.spice

build/extracted/olatap_array.spice: build/gds/olatap_array.gds spice/olatap_array.spice signoff/olatap_array.toml
	signoff extract signoff/olatap_array.toml olatap_array
	test -f $@

test: deps build/extracted/olatap_array.spice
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
