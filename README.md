# olatap

olatap is a baseband true-time-delay tap for the self-interference canceller of a full-duplex
receiver, built on SKY130. Each side of the differential input is buffered by an nfet source
follower and sampled in turn onto eight paths of two MIM capacitors. A path charges both
capacitors in parallel between the buffered input and the common-mode reference VREF, holds
them, and d slots later reads them stacked in series on VREF, which doubles the held signal
and keeps the common mode. The delay runs from 12.5 ns to 87.5 ns in steps of one 12.5 ns
slot of the 80 MHz clock, with passive gain from the stacking.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential signal at 0.9 V common mode, 400 mVpp differential full scale |
| OUTP, OUTN | output | to the weighting stage, 0.5 pF a side |
| CLK | input | 80 MHz, 50 % duty |
| IBIAS | input | 20 µA into a diode-connected nfet |
| DELAY2..0 | input | delay code d: 1 to 7 give (d - 1/2) x 12.5 ns plus the analog latency, 0 mutes the output |
| TRIM3..0 | input | gain trim, 0 gives the highest gain, each code lowers it by about 0.25 dB |
| TEST, TPATH2..0 | input | production test: only path TPATH charges and reads, everything else runs as in use |
| RST_N | input | sequencer reset, active low |

Static pins pass two flip-flops in the sequencer and take effect at a slot boundary. In test mode
the output carries the tested path's value in one slot of eight and rests at its zero level in
the others, so a tester that applies two DC levels and averages the output over whole path
periods reads the path's gain as eight times the averaged step.

The top cell spice/olatap.spice only wires the leaf cells in spice/ (one block a file) and the
sequencer's stand-in spice/olatap_seq.spice, which runs rtl/olatap_seq.sv through d_cosim with
adc_bridge and dac_bridge elements.

## Results

The table is signoff's spec/table.md from the sign-off run of `.ci/run` on a clean clone of
commit 19e4636 (ngspice 45, sky130A). Every figure comes from the schematic netlists with
estimated wire, junction and MIM bottom-plate loads. The path array is not drawn yet, so no
figure is extracted, and the rows that name the model, the sequencer's bench or its flow are not
measured because those parts are not built yet (signoff/pending). The last line of that run was
SIGNOFF OPEN, which is not a sign-off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 5 MHz, trim code 0, shortest and longest delay | at least 1 | 1.6122 | dB | ff code=7 | 1.6122 | 2.0658 | met on the schematic |
| Gain at 5 MHz, trim code 0, all seven delays | at least 1 | 2.0017 | dB | tt code=7 | 2.0017 | 2.0128 | met on the schematic |
| Group-delay ripple from DC to 20 MHz about its mean, shortest and longest delay | at most 1 | 0.6802 | ns | ff code=1 | 0.30068 | 0.6802 | met on the schematic |
| Group-delay ripple from DC to 20 MHz about its mean, all seven delays | at most 1 | 0.45291 | ns | tt code=7 | 0.27083 | 0.45291 | met on the schematic |
| HD3 of a 400 mVpp differential 5 MHz tone | at most -46 | -51.127 | dBc | ss code=7 | -79.103 | -51.127 | met on the schematic |
| Worst path-mismatch image of a 3 MHz input, before trim, over the mismatch samples | at most -38 | -56.586 | dBc | tt code=7 sample 7 | -60.546 | -56.586 | met on the schematic |
| Supply power at 1.8 V, 27 C | at most 4 | 2.3401 | mW | tt code=1 | 2.3401 | 2.3401 | met on the schematic |
| Tap gain after the trim search on test-mode readings (model) | at least 0.7, at most 1.3 |  | dB |  |  |  | not measured |
| Magnitude of model less transistor gain at 5 MHz | at most 0.5 |  | dB |  |  |  | not measured |
| Input-referred noise at 5 MHz, estimated from .noise plus sampled kT/C | at most 30 | 21.515 | nV/rtHz | ff | 13.639 | 21.515 | met on the schematic (stretch) |
| Gain at 5 MHz at the slow corner | at least 3 | 2.0486 | dB | ss code=7 | 2.0486 | 2.0658 | missed on the schematic (stretch) |
| Mean group delay less (code - 1/2) x 12.5 ns, all seven delays | at least 0, at most 4 | 2.8424 | ns | tt code=4 | 2.8209 | 2.8424 | met on the schematic |
| Mean group delay less (code - 1/2) x 12.5 ns, shortest and longest delay | at least 0, at most 4 | 3.6947 | ns | ss code=1 | 2.5321 | 3.6947 | met on the schematic |
| Failed checks of the self-checking sequencer bench | at most 0 |  |  |  |  |  | not measured |
| Checks made by the self-checking sequencer bench | at least 1000 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack of the routed sequencer at ss_n40C_1v60 with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack of the routed sequencer at ff_100C_1v95 with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Routing, DRC and antenna violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| Least time from an enable's mid-rail to the window opening of its slot, with the routed sequencer's allowance | at least 0.2 | 0.40658 | ns | ff code=7 | 0.40658 | 0.47399 | met on the schematic |

The noise figure is an estimate (see Benches). The project's own row (the last one) holds the
gap between the sequencer's enables and the window opening. The project's rows added since that
run (the gap with slow transistors at 85 C and at 1.98 V, the least held-plate voltage and the
short test-mode agreement) are not in that table, and the path array and trim bank have changed
since (doc/failures.rst).

![5 MHz tone at tt, delay code 4](doc/tone_tt.png)

The plot is drawn by `python3 -m olatap.plot` (which `make sim` runs) from the tt, delay code 4
tone run of the same sign-off run, on the schematic. Each slot starts with the bus reset, which
pulls the output to its zero level for about 3 ns, and then holds the sample read from the path
charged d slots earlier.

## Running it

Two commands do everything on a machine that has the tools below; they install the Python
packages that the project imports (requirements.txt) on first use.

| Command | What it does |
|---|---|
| `make sim` | The main job: builds the sequencer, runs the tone and delay benches at tt with delay code 4, prints the gain and delay figures, and writes build/sim/tone.png (output against input). |
| `make check` | The tests (`pytest`) and then `signoff run` on each configuration in signoff/. |

`.ci/run` installs what the machine lacks, calls `make check`, prints signoff/pending, and fails
on SIGNOFF FAIL or ERROR.

Other targets: `make rtl` (the Verilator library of the sequencer for ngspice's d_cosim, in
build/rtl), `make testmode` (the test-mode agreement run at tt, 5.4 us, outside CI), `make corners`
(the block decks and the tone bench at the crossed corners, outside CI, results in doc/corners.rst),
`make windows` (HD3 in two windows of one 1.1 us tone run at ss, delay code 7), `make clean`.
While designing, one bench runs at one corner with
`signoff sim signoff/olatap.toml BENCH --corner tt --at code=4`.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs every bench at the corners and holds each figure to the specification's limits in signoff/olatap.limits.toml. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. |
| ngspice 45 | Every circuit simulation, with XSPICE d_cosim for the sequencer |
| Verilator | Builds the sequencer for d_cosim (`ngspice vlnggen`) |
| SKY130 (sky130A) | Device models under $PDK_ROOT |
| Python 3 with numpy, scipy, matplotlib, pytest | Measurements (olatap/), plots and tests |

## Benches

Benches are plain ngspice decks in bench/ that include the top cell spice/olatap.spice and the
harness bench/harness.spice. The harness feeds each input through 100 Ω, the clock through 50 Ω
with 100 ps edges, 20 µA into IBIAS, the codes as static pins, and loads each output with
0.5 pF. The Python post scripts in olatap/ read the run's waveforms and print the figures.

| Bench | Stimulus | Figures |
|---|---|---|
| tone | 5 MHz, 400 mVpp differential, 0.4 µs coherent window after 0.3 µs | gain_db, hd3_dbc, power_mw, gap_margin_ns, held_plate_mv |
| delay | 15 tones of 20 mVpp on a 312.5 kHz grid to 20 MHz, none on another's 10 MHz image, 3.2 µs window after 0.3 µs | gd_ripple_ns, delay_error_ns, gap_margin_ns |
| spur | 3 MHz, 400 mVpp, 1 µs window after 0.2 µs, mismatch samples | image_dbc, offset_spur_dbc |
| noise | static .noise of the track and read configurations | noise_nv and its parts |
| testmode | two DC levels in use and then with each path alone, 5.4 µs | in_use_gain_db, testmode_error_db |
| testmode_short | two DC levels in use and then with paths 2 and 5 alone, 250 ns a level, 1.5 µs | in_use_gain_db, path2_gain_db, path5_gain_db, testmode_error_db |
| gap | the 5 MHz tone for 0.2 µs, enables and bus reset only | gap_margin_ns |
| tone_windows | the 5 MHz tone for 1.1 µs, windows 0.3 to 0.7 µs and 0.7 to 1.1 µs | gain_early_db, hd3_early_dbc, gain_late_db, hd3_late_dbc, hd3_shift_db |

The noise figure is an estimate from `.noise` plus sampled kT/C noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The noise bench holds the
floating bus and middle nodes at VREF through noiseless 10 MΩ resistors, which stand in for the
reset in that static bench. The supply power is the average VDD current of the tone bench's
window, with the bias current drawn from VDD. The sequencer's standard cells are not simulated
in ngspice, and their power is not in that figure.

### Run time

Each run is one single-threaded ngspice. The times below are the wall times of single runs
during the sign-off run of .ci/run on 8 cores, with eight runs sharing the machine, so they stand
for CPU minutes.

| Bench | Simulated | tt (min) | ss (min) | ff (min) |
|---|---|---|---|---|
| tone | 0.7 µs | 2.8 to 3.6 | 2.8 | 3.8 to 4.5 |
| delay | 3.5 µs | 15.1 to 16.4 | 14.2 to 14.7 | 17.9 to 19.2 |
| spur (per mismatch sample) | 1.2 µs | 4.6 to 6.8 | | |

The benches added after that run were timed in single `signoff sim` runs on the shared machine:
the gap bench takes about 20 s at ss, testmode_short about 3 minutes at tt and 4 at ff, and
tone_windows about 1.5 minutes at ss.

The whole tap simulates at about 0.24 µs per CPU minute at ss, a third of the 0.7 µs that the
plan counted on, so `.ci/run` took 38 minutes on 8 cores against the 30-minute aim. The time
is spent in the sign-off run (11 tone, 11 delay and 10 spur runs, the noise runs and the planted
fault's reruns).

Block decks in bench/blocks/ exercise one block with ideal neighbours. They are run by hand with
plain ngspice from the project's root (`ngspice -b bench/blocks/array.spice`) and are not part of
the sign-off run. Each takes its corner from bench/blocks/corners.lib, tt unless its `.lib` line
names another section, and `make corners` runs them at the crossed corners.

The tone bench probes the floating plates of every path under the names that extraction gives
them (xp0_b2 for the net b2 of instance xp0) and under their schematic names (xp0.b2). ngspice
saves whichever exists and skips the other without a word, so the post script fails unless it
finds each of the 48 plates under one of the two. The names were checked with one tone run at
tt, delay code 7, on a copy of the array netlist flattened and renamed the way extraction names it: every
plate was saved under its extracted name only, and the figures equalled those of the schematic
run.

## Documents

- doc/design_review.rst: the design review's findings and what covers each
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/corners.rst: the crossed corners of supply, temperature, transistors and passives, with their results
- signoff/pending: every row or part of the specification that is not met or not built yet
