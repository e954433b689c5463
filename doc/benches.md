# Benches

Benches are plain ngspice decks in bench/ that include the top cell spice/olatap.spice and the
harness bench/harness.spice. The harness feeds each input through 100 Ω, the clock through 50 Ω
with 100 ps edges, 20 µA into IBIAS, the codes as static pins, and loads each output with
0.5 pF. Its Newton iterations converge to a relative tolerance of 1e-4, and each deck sets
xtrtol=40, so that the time step follows a truncation tolerance of 4e-3 (trtol × reltol) rather
than the trtol of 1 that XSPICE forces by default. The Python post scripts in olatap/ read the
run's waveforms and print the figures.

| Bench | Stimulus | Figures |
|---|---|---|
| tone | 5 MHz, 400 mVpp differential, 0.4 µs coherent window after 0.3 µs | gain_db, hd3_dbc, power_mw, gap_margin_ns, held_plate_mv |
| delay | 7 tones of 20 mVpp on a 625 kHz grid from 0.625 to 18.75 MHz, at least 2.5 MHz apart and none on another's 10 MHz image, 1.6 µs window after 0.3 µs | gd_ripple_ns, delay_error_ns, gap_margin_ns, and the group delay of each pair of neighbouring tones (gd_1875khz_ns and so on) |
| spur | 3 MHz, 400 mVpp, 1 µs window after 0.2 µs, mismatch samples | image_dbc, offset_spur_dbc |
| noise | static .noise of the track and read configurations | noise_nv and its parts |
| testmode | two DC levels in use and then with each path alone, 5.4 µs | in_use_gain_db, testmode_error_db |
| testmode_short | two DC levels in use and then with paths 2 and 5 alone, 350 ns a level, 2.1 µs, delay code 1, outside CI since the model bench reads all eight paths | in_use_gain_db, path2_gain_db, path2_in_use_db, path5_gain_db, path5_in_use_db, testmode_error_db |
| model | block decks of the trim curve and of injection and settling, one test-mode run of 2.235 µs at delay code 1 and one 5 MHz tone of 0.5 µs at the trim code of the search (Model) | model_gain_db, trim_code, trimmed_model_gain_db, trimmed_gain_db, gain_error_db, testmode_error_db, model_image_dbc, and the model's other figures |
| trim | the trim deck alone, 0.475 µs of the array with its followers | trim_range_db, trim_step_db, trim_rise_db, and the gain of each code against code 0 (trim1_db to trim15_db) |
| gap | the 5 MHz tone for 0.2 µs, saving only the clock, the enables and the charge window drive | gap_margin_ns |
| tone_windows | the 5 MHz tone for 1.1 µs, windows 0.3 to 0.7 µs and 0.7 to 1.1 µs | gain_early_db, hd3_early_dbc, gain_late_db, hd3_late_dbc, hd3_shift_db |

The noise figure is an estimate from `.noise` plus sampled kT/C noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The noise bench holds the
floating bus and middle nodes at VREF through noiseless 10 MΩ resistors, which stand in for the
reset in that static bench. The supply power is the average VDD current of the tone bench's
window, with the bias current drawn from VDD. The sequencer's standard cells are not simulated
in ngspice, and their power is not in that figure.

## Sequencer

The sequencer is also verified alone in Icarus Verilog, with the testbenches in bench/sequencer/.
The self-checking bench clocks rtl/olatap_seq.sv in slots of 12.5 ns and compares every output
with a reference model (sequencer_model.sv) in every slot. Charge, read and mute are compared 1 ns
after the rising edge, and track 1 ns after the falling edge, where the clock drivers use it. The
model is written from the sequencer's behaviour rather than from its registers. It keeps the
inputs seen at each rising edge since reset and derives every slot from the count of edges and the
settings of two edges before. The inputs and the reset move at random 0.25 ns ticks between the
clock edges, drawn from a fixed-seed xorshift generator. The stimulus steps through every ordered
pair of delay codes in use, enters test mode on every TPATH from every code, sets TEST with
DELAY = 0, moves TPATH within test mode, and ends with 1500 slots of random settings and resets.
A delay code, test path, test entry or exit, or charge slot of a code change that the stimulus
never reaches counts as a failure, as do fewer than 10 resets. The bench prints the first 20 failed
checks with their slot, the edges since reset, the settings in use and the expected and actual
values.

The reset test starts from power-up with every register and input unknown and asserts RST_N seven
times: mid-slot with the clock running and the inputs still unknown, just after a rising edge in
test mode, over two clock edges from the low phase, with the clock stopped low, with the clock
stopped high, and as a 0.2 ns pulse followed by a reset through which the clock restarts. From the
first reset on it counts the unknown (x or z) bits of all 18 outputs every 0.5 ns.

`make seq-bench` (`python3 -m olatap.sequencer`) compiles both benches with `iverilog -g2012`
into build/sequencer, runs them in vvp and prints the three figures below. It fails when a bench
does not compile or stops early, or when a figure line is missing or garbled. signoff runs the
same command as its bench sequencer, once and at no corner, and the planted fault
tests/faults/read_slot_one_late.patch must fail the row sequencer_failures. Both benches together
take about half a second.

| Figure | Bench | Result |
|---|---|---|
| checks | self-checking bench, 2841 slots with 38 resets | 11364 |
| failures | self-checking bench | 0 |
| reset_unknowns | reset test, 2681 check points | 0 |

## Run time

Each run is one single-threaded ngspice, except the model bench, which runs its two block decks
beside its test-mode run, and the flow, which runs on two cores. The table gives the wall time of
each run in the sign-off run of `.ci/run` on a clean clone of commit 50bc589, with eight runs
sharing the 8-core machine, so the figures stand for CPU minutes under full load.

| Bench | Simulated | Runs | Minutes a run |
|---|---|---|---|
| tone | 0.7 µs | 11 | 1.5 to 2.0 |
| delay | 1.9 µs | 11 | 3.2 to 4.4 |
| spur (one mismatch sample) | 1.2 µs | 10 | 1.9 to 3.7 |
| model | 2.735 µs of whole tap and two block decks | 3 | 4.2 to 4.4 |
| trim | block deck, 0.475 µs | 3, and 3 more for the planted fault | 0.3 to 0.4 |
| gap | 0.2 µs | 2, and 1 more for the planted fault | 0.4 to 0.5 |
| noise | .noise | 3 | under 0.1 |
| flow | OpenROAD on two cores | 1 | 2.0 |
| sequencer | Icarus | 1, and 1 more for the planted fault | under 0.1 |

That is about 110 CPU minutes. `.ci/run` took 884 s (14.7 minutes) on 8 cores: the olatap
configuration's spec check 826 s and its three faults 36 s, with the array's configuration (about
150 s) running beside it, and the tests and the builds the rest. The runs of commits 7cf7bc8 and d86c179
took 916 s and 883 s. The same machine runs the same
work at different speeds: earlier sign-off runs, with less work, took 1142 to 1293 s. On 2 cores the
work would take about an hour.

Block decks in bench/blocks/ exercise one block with ideal neighbours. They are run by hand with
plain ngspice from the project's root (`ngspice -b bench/blocks/array.spice`) and are not part of
the sign-off run. Each takes its corner from bench/blocks/corners.lib, tt unless its `.lib` line
names another section, and `make corners` runs them at the crossed corners.

The tone bench probes the floating plates of every path under the names that extraction gives
them (xp0_b2 for the net b2 of instance xp0) and under their schematic names (xp0.b2). ngspice
saves whichever exists and skips the other without a word, so the post script fails unless it
finds each of the 48 plates under one of the two. signoff also rewrites a deck's schematic names
of the array's inner nets into the extracted ones when it simulates the layout (the noise bench's
probes of xp0.b1, xp0.b2 and xp0.a2 reach the extracted nets that way, as its run.sp shows), and
the sign-off run read every plate.

