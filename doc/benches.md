# Benches

Benches are plain ngspice decks in bench/ that include the top cell spice/olatap.spice and the
harness bench/harness.spice. The harness feeds each input through 100 Ω, the clock through 50 Ω
with 100 ps edges, 20 µA into IBIAS, the codes as static pins, and loads each output with
0.5 pF. It releases RST_N at 9.375 ns, in the first low phase of the clock, so the sequencer's
first slot begins at the edge at 37.5 ns. Before anything is simulated it stops the run with an
error when the delay code is not a whole number from 0 to 7 or the trim code not one from 0 to 15.
Its Newton iterations converge to a relative tolerance of 1e-4, and each deck sets xtrtol=40, so
that the time step follows a truncation tolerance of 4e-3 (trtol × reltol) rather than the trtol
of 1 that XSPICE forces by default. Bypass reuses a device's last evaluation while its terminals
stay within those tolerances. The gap bench, the tester bench and the model bench's decks run
without it, because it moved the gap margin at 1.98 V and single paths' test-mode readings. The Python post scripts in
olatap/ read each run's waveforms and print the figures.

| Bench | Stimulus | Figures |
|---|---|---|
| tone | 5 MHz, 400 mVpp differential, 0.4 µs coherent window after 0.3 µs | gain_db, hd3_dbc, power_mw, gap_margin_ns, held_plate_mv, offset_spur_dbc (worst of 10, 20, 30 and 40 MHz), latency_ns (phase delay of the tone less (d - 1/2) × 12.5 ns), and the headroom of the tails and pull-ups |
| delay | 8 tones of 64 mV differential amplitude at the odd multiples of 1.25 MHz (1.25 to 18.75 MHz), peak of the sum 193 mV, 0.8 µs window after 0.3 µs | gd_ripple_ns, delay_error_ns, floor_uv, gap_margin_ns, the group delay of each pair of neighbouring tones (gd_2500khz_ns and so on) and each tone's phase delay (pd_1250khz_ns and so on) |
| spur | 3 MHz, 400 mVpp, 1 µs window after 0.2 µs, mismatch samples | image_dbc (10k ± 3 MHz, k = 1 to 7), offset_spur_dbc (10 to 40 MHz) |
| reset | every path charged at +100 mV, RST_N asserted at 150.3 ns and released at 184.375 ns in the low phase while the input sits at -100 mV, delay code 7, 0.34 µs | stale_slots, and the counts of muted and fresh slots |
| noise | static .noise of the track and read configurations | noise_nv and its parts |
| model | block decks of the trim curve and of injection and settling, one test-mode run of 2.25 µs at delay code 1 and one 5 MHz tone of 0.5 µs at the trim code of the search (doc/model.md) | model_gain_db, trim_code, trimmed_model_gain_db, trimmed_gain_db, gain_error_db, testmode_error_db, model_image_dbc, model_offset_spur_dbc, and the model's other figures |
| tester | path 4 alone at delay code 4, as production test reads it: ±100 mV differential in use, then in test mode +100 mV and -100 mV, each held for three path periods from the first read of the path's new sample, 1.1 µs | documented_error_db (second period), first_period_error_db, second_period_error_db, first_period_db, second_period_db, path4_in_use_db |
| held | the model bench's block decks and test-mode run at fast transistors, 27 C and 1.8 V, the trim search, and its 5 MHz tone at the searched code at -40 C and 1.62 V (doc/model.md) | held_gain_db, trim_code, trimmed_model_gain_db, testmode_error_db |
| trim | the trim deck alone, 0.475 µs of the array with its followers | trim_range_db, trim_step_db, trim_rise_db, and the gain of each code against code 0 (trim1_db to trim15_db) |
| gap | the 5 MHz tone for 0.2 µs, saving only the clock, the enables and the charge window drive | gap_margin_ns |

Benches outside the sign-off run:

| Bench | Stimulus | Figures |
|---|---|---|
| delay_single (`make single-tones`) | one tone of the delay bench's level at 3.125 or 8.125 MHz, 1.6 µs window after 0.3 µs | gain_db, pd_ns |
| testmode (`make testmode`) | two DC levels in use and then with each path alone, 5.4 µs | in_use_gain_db, testmode_error_db |
| testmode_short | two DC levels in use and then with paths 2 and 5 alone, 2.1 µs, delay code 1 | in_use_gain_db, path2_gain_db, path5_gain_db and their own gains in use, testmode_error_db |
| tone_windows (`make windows`) | the 5 MHz tone for 1.1 µs, windows 0.3 to 0.7 µs and 0.7 to 1.1 µs | gain_early_db, hd3_early_dbc, gain_late_db, hd3_late_dbc, hd3_shift_db |

The delay bench's tones fall on one another's path-rate images, which the drawn array puts near
-70 dBc, and none on its own. floor_uv is the rms of the output's one-sided amplitudes in the bins
below 40 MHz that hold no tone, no image of a tone and no multiple of the 10 MHz path rate (the even
multiples of 1.25 MHz), so it carries the even-order products of the tones and the solver's noise.

The tester bench averages each path period over the held part of its slots, from 5 ns after the
clock edge of each read, and takes the input over the period's first seven slots, clear of the
next step. Its reading is compared with path 4's own held level in use in the same run, read in
slot 19 at +100 mV and in slot 27 at -100 mV, before TEST rises. The post script fails when a slot
of a period reads any path but path 4, or path 4 in its own charge slot.

The reset bench counts, in every slot after the release, the output's level against the zero level
held in reset and the level of the fresh samples. A slot within 25 % of the step from neither is
stale. The post script fails when the two levels lie too close to tell apart or when the run does
not end on fresh samples.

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

The reference model also holds the reset synchroniser and the muting after a release: a slot is
muted until the path that it reads has been charged since the release.

The reset test starts from power-up with every register and input unknown, then asserts RST_N 60
times at random points of a slot, with the clock running, stopped low or stopped high, and compares
every output with the reference model every 0.25 ns. Unknown bits and wrong values both count.

`make seq-bench` (`python3 -m olatap.sequencer`) compiles both benches with `iverilog -g2012`
into build/sequencer, runs them in vvp and prints the figures below. It fails when a bench does
not compile or stops early, or when a figure line is missing or garbled. signoff runs the same
command as its bench sequencer, once and at no corner, and the planted fault
tests/faults/read_slot_one_late.patch must fail the row sequencer_failures. Both benches together
take about five seconds.

| Figure | Bench | Result |
|---|---|---|
| checks | self-checking bench and reset test together | 57685 |
| failures | both benches | 0 |
| reset_unknowns | reset test | 0 |

## Run time

Each run is one single-threaded ngspice, except the model bench, which runs its two block decks
beside its test-mode run, and the flow, which runs on two cores. The README gives each bench's CPU
time against commit 0dcecff, both run side by side on one machine, and the wall time of `.ci/run`.

| Bench | Simulated | Runs in a sign-off run |
|---|---|---|
| tone | 0.7 µs | 14 (codes 1 to 7 at tt, 1, 4 and 7 at ss and ff, and one at ss, 85 C) |
| delay | 1.1 µs | 11 |
| spur (one mismatch sample) | 1.2 µs | 10 |
| reset | 0.34 µs | 1 |
| model | 2.25 µs of whole tap, 0.5 µs of tone and two block decks | 3 |
| held | as model | 1 (ff, 27 C, 1.8 V) |
| tester | 1.1 µs | 2 (tt, ff) |
| trim | block deck, 0.475 µs | 3, and 3 more for the planted fault |
| gap | 0.2 µs | 2, and 1 more for the planted fault |
| noise | .noise | 3 |
| flow | OpenROAD on two cores | 1 |
| sequencer | Icarus | 1, and 1 more for the planted fault |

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

