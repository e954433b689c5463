# olatap

olatap is a baseband true-time-delay tap for the self-interference canceller of a full-duplex
receiver, built on SKY130. Each side of the differential input is buffered by an nfet source
follower and sampled in turn onto eight paths of two 1 pF MIM capacitors. A path charges both
capacitors in parallel between the buffered input and the common-mode reference VREF, holds them,
and d slots later reads them stacked in series on VREF, which doubles the held signal and keeps
the common mode. A pfet source follower on each side drives the weighting stage. The delay steps
by one 12.5 ns slot of the 80 MHz clock per code, with about 3 dB of passive gain that a 4-bit
trim lowers to the 1 dB that the canceller expects.

```
           +--------------+  ap  +--------------------------+ busp +---------------+
 INP ----->| olatap_inbuf |----->|       olatap_array       |----->| olatap_outbuf |----> OUTP
           +--------------+      |  8 paths a side, each    |  |   +---------------+
           +--------------+  an  |  2 x 1 pF MIM, charged   | busn +---------------+
 INN ----->| olatap_inbuf |----->|  in parallel and read    |----->| olatap_outbuf |----> OUTN
           +--------------+      |  stacked on VREF         |  |   +---------------+
                 ^ nbias         +--------------------------+  +-- olatap_trim x2 <-- TRIM3..0
                 |                  ^ vref        ^ ch, rd, rs
 IBIAS --> olatap_bias -------------+             |
 (INP, INN common mode)                 olatap_clkdrv <---------------------------- CLK
                                        ^ ce, re   | sclk
                                        olatap_seq (SystemVerilog) <-- DELAY2..0 TEST TPATH2..0 RST_N
```

One block is one file in spice/. The top cell spice/olatap.spice only wires them and the
sequencer's stand-in spice/olatap_seq.spice, which runs rtl/olatap_seq.sv through ngspice's
d_cosim. The path array is drawn in Magic (layout/olatap_array.tcl) and every bench simulates it
from its extracted layout. The other blocks are simulated from their schematics with estimated
wire and junction loads.

## Results

The table is signoff's spec/table.md from `.ci/run` on a clean clone of commit 3ea921e with an empty
HOME, which ended SIGNOFF PASS for the tap (signoff/olatap.toml) and SIGNOFF PASS for the path array
alone (signoff/olatap_array.toml: DRC, LVS and its own rows), with every planted fault caught. The
path array is simulated from its extracted layout (capacitance only) and every other block from its
schematic, which is why signoff's Status column says "on the schematic". The rows from the gap margin
on are the project's own. doc/datasheet.md gives the same table with the source of every figure, the
delay of every code and the main curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 5 MHz, trim code 0, shortest and longest delay | at least 1 | 2.2774 | dB | ff code=7 | 2.2774 | 3.1066 | met on the schematic |
| Gain at 5 MHz, trim code 0, all seven delays | at least 1 | 2.7595 | dB | tt code=7 | 2.7595 | 2.8072 | met on the schematic |
| Group-delay ripple from DC to 20 MHz about its mean, shortest and longest delay | at most 1 | 0.69827 | ns | ff code=7 | 0.19382 | 0.69827 | met on the schematic |
| Group-delay ripple from DC to 20 MHz about its mean, all seven delays | at most 1 | 0.70615 | ns | tt code=6 | 0.19477 | 0.70615 | met on the schematic |
| HD3 of a 400 mVpp differential 5 MHz tone | at most -46 | -56.663 | dBc | ff code=7 | -69.394 | -56.663 | met on the schematic |
| Worst path-mismatch image of a 3 MHz input, before trim, over the mismatch samples | at most -38 | -59.299 | dBc | tt code=7 sample 1 | -65.157 | -59.299 | met on the schematic |
| Supply power at 1.8 V, 27 C | at most 4 | 3.079 | mW | tt code=1 | 3.0715 | 3.079 | met on the schematic |
| Tap gain after the trim search on test-mode readings (model) | at least 0.7, at most 1.3 | 0.84781 | dB | ss | 0.84781 | 1.0239 | met on the schematic |
| Magnitude of model less transistor gain at 5 MHz | at most 0.5 | 0.068813 | dB | ss | 0.041182 | 0.068813 | met on the schematic |
| Input-referred noise at 5 MHz, estimated from .noise plus sampled kT/C | at most 30 | 20.717 | nV/rtHz | ff | 13.275 | 20.717 | met on the schematic (stretch) |
| Gain at 5 MHz at the slow corner | at least 3 | 3.056 | dB | ss code=7 | 3.056 | 3.1066 | met on the schematic (stretch) |
| Mean group delay less (code - 1/2) x 12.5 ns, all seven delays | at least 0, at most 4 | 2.6759 | ns | tt code=7 | 2.5475 | 2.6759 | met on the schematic |
| Mean group delay less (code - 1/2) x 12.5 ns, shortest and longest delay | at least 0, at most 4 | 3.1076 | ns | ss code=7 | 2.4225 | 3.1076 | met on the schematic |
| Failed checks of the self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Checks made by the self-checking sequencer bench | at least 1000 | 57685 |  | tt | 57685 | 57685 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack of the routed sequencer at ss_n40C_1v60 with 5 % derate | at least 0 | 0.08458 | ns | tt | 0.08458 | 0.08458 | met |
| Worst setup or hold slack of the routed sequencer at ff_100C_1v95 with 5 % derate | at least 0 | 0.0566 | ns | tt | 0.0566 | 0.0566 | met |
| Routing, DRC and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Least time from an enable's mid-rail to the window opening of its slot, with the routed sequencer's allowance | at least 0.2 | 0.4329 | ns | ss code=7 | 0.4329 | 0.80376 | met on the schematic |
| Least time from an enable's mid-rail to the window opening of its slot, slow transistors at 85 C | at least 0.2 | 0.30608 | ns | ss code=7 temp=85 tlogic=7.8e-10 | 0.30608 | 0.30608 | met on the schematic |
| Least time from an enable's mid-rail to the window opening of its slot, slow transistors at 1.98 V | at least 0.2 | 0.26776 | ns | ss code=7 tlogic=5.8e-10 vdd=1.98 | 0.26776 | 0.26776 | met on the schematic |
| Phase delay of the 5 MHz tone less (code - 1/2) x 12.5 ns, slow transistors at 85 C | at least 0, at most 3.35 | 3.2301 | ns | ss code=7 temp=85 tlogic=7.8e-10 | 3.2301 | 3.2301 | met on the schematic |
| Least voltage of any path's floating plates over the tone window | at least 0 | 73.171 | mV | ss code=1 | 73.171 | 274.39 | met on the schematic |
| Output slots after a release of RST_N whose level is neither the muted zero level nor a sample taken since the release | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Worst path-offset spur at 10, 20, 30 and 40 MHz against a 400 mVpp differential 5 MHz tone | at most -55 | -59.992 | dBc | ff code=7 | -73.308 | -59.992 | met on the schematic |
| Worst path-offset spur at 10, 20, 30 and 40 MHz against a 400 mVpp differential 3 MHz tone, over the mismatch samples | at most -46 | -64.198 | dBc | tt code=7 sample 4 | -72.642 | -64.198 | met on the schematic |
| Averaged DC step of each of the eight paths alone in test mode less its own DC gain in use | at most 0.1 | 0.065949 | dB | tt | 0.058769 | 0.065949 | met on the schematic |
| Test-mode reading of one path at two DC levels, taken as the documents describe it, less its own DC gain in use | at most 0.1 | 0.06299 | dB | ff | 0.043746 | 0.06299 | met on the schematic |
| Tap gain at 5 MHz at -40 C and 1.62 V with the trim code that the search picks from test-mode readings at 27 C and 1.8 V | at least 0.7, at most 1.3 | 1.0974 | dB | ff temp=27 tlogic=2.8e-10 vdd=1.8 | 1.0974 | 1.0974 | met on the schematic |
| Largest drop of the gain between neighbouring trim codes | at most 0.4 | 0.31396 | dB | ff | 0.28258 | 0.31396 | met on the schematic |
| Gain at trim code 0 less the gain at code 15 | at least 3 | 3.383 | dB | ff | 3.383 | 3.7287 | met on the schematic |
| Largest rise of the gain between neighbouring trim codes | at most 0 | -0.097366 | dB | ff | -0.19201 | -0.097366 | met on the schematic |

The routed sequencer's standard cells add 0.20 mW at tt_025C_1v80 by the flow's power report, about
3.3 mW for the tap in all. The noise figure is an estimate from `.noise` plus sampled kT/C noise.
The HD3 figures come from the tone bench's own time step (0.5 ns, no largest step, xtrtol 40) and
are not settled against it: a run at ff, delay code 7 with a largest step of 50 ps, which no make
target or sign-off bench makes, read HD3 a few dB higher, still inside the -46 dBc limit.

![5 MHz tone at tt, delay code 4](doc/tone_tt.png)

The plot is drawn by `python3 -m olatap.plot` (which `make sim` runs) from the tt, delay code 4 tone
run of the same sign-off run. Each output holds the sample read from the path charged d slots
earlier until the next read, about 2 ns into the following slot.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential signal at 0.9 V common mode, 400 mVpp differential full scale, from 100 Ω a side |
| OUTP, OUTN | output | to the weighting stage, 0.5 pF a side |
| CLK | input | 80 MHz, 50 % duty |
| IBIAS | input | 20 µA into a diode-connected nfet |
| DELAY2..0 | input | delay code d: 1 to 7 give a group delay of (d - 1/2) x 12.5 ns plus the analog latency, 0 mutes the output |
| TRIM3..0 | input | gain trim, 0 gives the highest gain, each code lowers it by about 0.25 dB |
| TEST, TPATH2..0 | input | production test: only path TPATH is read, and the output holds its sample through the whole path period; every path still charges as in use |
| RST_N | input | sequencer reset, active low, asserted asynchronously and released through a two-flip-flop synchroniser; the chip releases it in the low phase of CLK, at least 2 ns before the rising edge |

DELAY, TEST and TPATH pass two flip-flops in the sequencer and take effect at a slot boundary, and
a change disturbs the output for at most one path period (100 ns). TRIM switches capacitors on
the stacked nodes directly and is meant to be static. After RST_N is released the output stays at
its zero level until the first sample taken since the release is read, at the rising edge
max(d + 3, 5) after the release in use and max(TPATH + 4, 5) in test mode, so no sample from before
the reset reaches the output. With DELAY = 0 the bus is held at VREF and the output rests at its
zero level.

In test mode TPATH is read in every slot but its own charge slot, and only its first read after the
charge follows a bus reset, so the output holds TPATH's sample through the whole path period. That
first read also keeps 1 to 2 % of the level that the output held before, so the path period
straight after a change of the input reads about 0.3 dB low. A tester therefore holds each of two
DC levels for three path periods, changing the level in the tested path's charge slot, and
averages the output over the second path period from the first read of the tested path's new
sample. The path's gain is the averaged step, with no factor of eight, and its offset the averaged
level less the level that DELAY = 0 gives. The datasheet (Production test and trim) gives the
faster reading of all eight paths in two sweeps, which the trim search uses.

## Running it

The project needs these tools on the machine. `.ci/run` checks for each of them and for $PDK_ROOT
and $FLOW_HOME, and stops with an error that names what is missing.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs every bench at the corners and holds each figure to the specification's limits in signoff/olatap.limits.toml. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | Every circuit simulation, with XSPICE d_cosim for the sequencer |
| Verilator | Builds the sequencer for d_cosim (`ngspice vlnggen`) |
| Icarus Verilog | The sequencer's self-checking bench and reset test |
| SKY130 (sky130A) under $PDK_ROOT | Device models, Magic technology and device generators |
| Magic, netgen, KLayout | The array's layout, its extraction and checks (through signoff), and the layout plots ($PYTHON_EXE has the klayout module) |
| OpenROAD-flow-scripts in $FLOW_HOME | The stock sky130hd flow (Yosys with read_slang, OpenROAD, OpenSTA) for the routed sequencer |
| Python 3 | Measurements, model and plots (olatap/), with numpy, scipy, matplotlib and pytest from requirements.txt, which the first `make` target installs |

On a fresh clone two commands do everything:

| Command | What it does |
|---|---|
| `make sim` | The main job: builds the sequencer's library and the array's GDS, runs the tone bench once at tt with delay code 4 (`signoff sim signoff/olatap.toml tone --corner tt` with code 4 and the typical temperature and logic delay named), prints its figures, and writes build/sim/tone.png. It takes about 2.5 minutes on the machine of the cost table. |
| `make check` | The test command that `.ci/run` calls: the tests (`make test`, pytest on tests/, which first extracts the drawn array) and then `signoff run` on every configuration in signoff/, side by side, each log printed whole when it ends. |

`make test` alone runs the tests in under a minute. While designing, one bench runs at one corner
with `signoff sim signoff/olatap.toml BENCH --corner tt --at code=4`. That command needs the built
GDS of the drawn array, so run `make layout` first in a fresh clone. A delay code outside 0 to 7
or a trim code outside 0 to 15 stops a bench with an error before it simulates, and every target
that needs the kit stops with a message when PDK_ROOT is not set.

Other targets:

| Target | What it does |
|---|---|
| `make rtl`, `make layout` | The sequencer's Verilator library (build/rtl) and the array's GDS (build/gds) |
| `make extract` | The array's extracted netlist (build/extracted), which the coupling test reads |
| `make delay`, `make testmode`, `make windows` | The delay bench at tt, code 4; the 5.4 µs test-mode run of every path; HD3 in two windows of one tone run at ss |
| `make corners` | The block decks, the tone bench at code 7 and the delay bench at slow and hot at the crossed corners (doc/corners.rst) |
| `make single-tones` | Single-tone delay runs at 3.125 and 8.125 MHz (doc/failures.rst) |
| `make seq-bench`, `make flow` | The sequencer's Icarus benches; the routed sequencer and its figures (build/flow) |
| `make layout-plot`, `make flow-plot` | doc/array_layout.png and doc/sequencer_layout.png |
| `make datasheet` | The datasheet's tables and plots, and the model table, from the last whole sign-off run |

## Cost of the sign-off

The sign-off must cost at most half of commit 0dcecff's CPU time. The measure is a ratio: each
bench runs once at tt on 0dcecff and on the present circuits at the same time on the same machine,
and each bench's CPU time is weighted by its runs in a sign-off run (planted faults included). The
table is from commit 702d8e2, whose circuits and benches, but for the tester and held benches, are
those of the Results run, on an Intel Xeon Processor @ 2.00GHz with 8 cores, all pairs started
together (`/usr/bin/time` user seconds of `signoff sim`, the spur pair over two mismatch samples and
halved). Pairs of the same deck scatter by about 15 %.

| Bench at tt | 0dcecff (s) | Present (s) | Ratio | Runs, 0dcecff | Runs, present |
|---|---|---|---|---|---|
| tone, code 4 | 168 | 139 | 0.83 | 11 | 14 |
| delay, code 4 | 465 | 250 | 0.54 | 11 | 11 |
| spur, one mismatch sample | 385 | 323 | 0.84 | 10 | 10 |
| model | 734 | 750 | 1.02 | 3 | 3 |
| trim | 69 | 80 | 1.17 | 6 | 6 |
| gap | 119 | 121 | 1.02 | 3 | 3 |
| reset | | 85 | | 0 | 1 |
| tester | | 234 | | 0 | 2 |
| held (ff, 27 C, 1.8 V) | | 540 | | 0 | 1 |
| Weighted total (CPU minutes) | 230 | 202 | 0.88 | | |

The tester and held rows were measured at commit 3ea921e on the same kind of machine, started
together with 0dcecff's tone run at tt and the present one, which took 235 and 182 s there (0.78),
and are scaled to the table by 168/235. The held bench runs only at ff, 27 C and 1.8 V, and was
timed there (755 s before scaling). The weighted ratio is 0.88 and the main job's tone run 0.83,
against the aim of 0.5, so both stay on signoff/pending. doc/failures.rst (Cost of the sign-off)
lists what was tried, and doc/benches.md gives each bench's simulated time and runs.

`.ci/run` on a clean clone of commit 3ea921e took 2214 s (37 minutes) on the same machine with 8
cores, of which the tap's spec check took 2036 s and its planted faults 137 s, with the array's
configuration running beside it. The held bench, one run of about 14 minutes, ends the spec check.
The same runs of commits 50c1c43 and bea83bf, which changed documents and one blank line after it,
gave the same table and SIGNOFF PASS for both configurations in 2405 and 2530 s.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | The datasheet: every row with its figure, source and run, the delay of every code, power, test and trim, and the main curves |
| doc/benches.md | The benches, their stimuli and figures, the sequencer's Icarus benches and the run time of each bench |
| doc/model.md | The behavioural model, its terms and where each is taken from, and its figures at each corner |
| doc/layout.md | The drawn path array, its extracted capacitances and its own sign-off configuration |
| doc/sequencer.md | The routed sequencer, its constraints and its timing |
| doc/corners.rst | The crossed corners of supply, temperature and passives, with their results |
| doc/design_review.rst | The design review's findings, their fixes and what covers each, and the changes to the plan |
| doc/failures.rst | Design failures met on the way, with cause and fix |
| signoff/pending | Every row or part of the specification that is not met or not built yet |
