# olatap datasheet

olatap is a baseband true-time-delay tap for the self-interference canceller of a full-duplex
receiver, on SKY130 at 1.8 V. Each side of the differential input is buffered by an nfet source
follower and sampled in turn onto eight paths of two 1 pF MIM capacitors. A path charges both
capacitors in parallel between the buffered input and the common-mode reference VREF, holds them,
and d slots of the 80 MHz clock later reads them stacked in series on VREF, which doubles the held
signal and keeps the common mode. A pfet source follower on each side drives the weighting stage.
The tap delays the signal by 12.5 to 87.5 ns in 12.5 ns steps with about 3 dB of passive gain,
which a 4-bit trim lowers to the 1 dB that the canceller expects. The measured group delay is
(d - 1/2) × 12.5 ns plus an analog latency of about 2.4 to 3.1 ns (Delay).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential signal at 0.9 V common mode, 400 mVpp differential full scale |
| OUTP, OUTN | output | to the weighting stage, 0.5 pF a side |
| CLK | input | 80 MHz, 50 % duty |
| IBIAS | input | 20 µA sunk into a diode-connected nfet |
| DELAY2..0 | input | delay code d, 1 to 7; 0 mutes the output |
| TRIM3..0 | input | gain trim, 0 gives the highest gain |
| TEST, TPATH2..0 | input | production test mode and the path that it reads |
| RST_N | input | sequencer reset, active low, asserted asynchronously and released through a two-flip-flop synchroniser |

DELAY, TEST and TPATH pass two flip-flops in the sequencer and take effect at a slot boundary. A
change disturbs the output for at most one path period (100 ns). TRIM switches capacitors on the
stacked nodes directly and is meant to be static. RST_N is asserted asynchronously and must be
released in the low phase of CLK, at least 2 ns before the rising edge, where the sequencer's flow
times it. After a release the output stays at its zero level until the first sample taken since the
release is read, at the rising edge max(d + 3, 5) after the release in use and max(TPATH + 4, 5) in
test mode, so no sample from before the reset reaches the output.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Input common mode | 0.9 V, from a source of 100 Ω a side |
| Input full scale | 400 mVpp differential |
| Clock | 80 MHz, 50 % duty |
| Bias current | 20 µA into IBIAS |
| Load | 0.5 pF a side |

The process corners of the sign-off run are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high
resistors and capacitors, and ff at 1.98 V and 85 C with low ones. Five crossings of supply,
temperature and passives are run outside the sign-off run (doc/corners.rst).

## Delay

Path k charges in every slot n with n mod 8 = k and is read in slot n + d. The output holds each
sample for one slot, so the measured group delay is (d - 1/2) × 12.5 ns plus an analog latency, the
sampling lag of the charge path, the gap before the read and the settling of the read and the output
follower. Code 0 mutes the output at its zero level. The tables are written by the generator from
the delay bench of the sign-off run named under Performance (mean group delay from DC to 20 MHz,
transistors with the extracted array).

<!-- delay table: written by python3 -m olatap.datasheet -->
<!-- end of delay table -->

The latency is longest with slow transistors hot. At ss, 1.62 V and 85 C, which the locked corners do
not cross, the tone bench's phase delay is held by the project's row latency_slow_hot, and the delay
bench is run there by `make corners`.

## Performance

Every figure below is from one sign-off run: `.ci/run` on a clean clone of commit 50bc589 with an
empty HOME, which ended SIGNOFF PASS for the tap (signoff/olatap.toml) and for the path array
alone (signoff/olatap_array.toml), and caught all four planted faults. The same run of commits
7cf7bc8 and d86c179, whose changes did not touch a circuit or a bench, gave the same tables. The tap's benches simulate
the path array from its extracted layout (capacitance only) and every other block from its
schematic with estimated wire and junction loads, with the sequencer's RTL in the loop through
d_cosim. The table is written by the generator from that run's spec/table.md. Where is the corner
and setting of the worst figure, and the limit is the specification's, or the project's own for
the rows from the gap margin on.

<!-- performance table: written by python3 -m olatap.datasheet -->
| Row | Figure | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| Gain at 5 MHz, trim code 0, shortest and longest delay | tone.gain_db | at least 1 | 2.3765 | dB | ff code=7 | extracted | met |
| Gain at 5 MHz, trim code 0, all seven delays | tone.gain_db | at least 1 | 2.8326 | dB | tt code=7 | extracted | met |
| Group-delay ripple from DC to 20 MHz about its mean, shortest and longest delay | delay.gd_ripple_ns | at most 1 | 0.80219 | ns | ff code=7 | extracted | met |
| Group-delay ripple from DC to 20 MHz about its mean, all seven delays | delay.gd_ripple_ns | at most 1 | 0.70705 | ns | tt code=7 | extracted | met |
| HD3 of a 400 mVpp differential 5 MHz tone | tone.hd3_dbc | at most -46 | -51.661 | dBc | ff code=1 | extracted | met |
| Worst path-mismatch image of a 3 MHz input, before trim, over the mismatch samples | spur.image_dbc | at most -38 | -52.741 | dBc | tt code=7 sample 3 | extracted | met |
| Supply power at 1.8 V, 27 C | tone.power_mw | at most 4 | 2.5059 | mW | tt code=1 | extracted | met |
| Tap gain after the trim search on test-mode readings (model) | model.trimmed_gain_db | at least 0.7, at most 1.3 | 0.88365 | dB | ff | extracted, at the model's trim code | met |
| Magnitude of model less transistor gain at 5 MHz | model.gain_error_db | at most 0.5 | 0.038114 | dB | ff | model against extracted | met |
| Input-referred noise at 5 MHz, estimated from .noise plus sampled kT/C | noise.noise_nv | at most 30 | 21.244 | nV/rtHz | ff | extracted, estimate | met (stretch) |
| Gain at 5 MHz at the slow corner | tone.gain_db | at least 3 | 3.1563 | dB | ss code=7 | extracted | met (stretch) |
| Mean group delay less (code - 1/2) x 12.5 ns, all seven delays | delay.delay_error_ns | at least 0, at most 4 | 2.9713 | ns | tt code=7 | extracted | met |
| Mean group delay less (code - 1/2) x 12.5 ns, shortest and longest delay | delay.delay_error_ns | at least 0, at most 4 | 3.3853 | ns | ss code=7 | extracted | met |
| Failed checks of the self-checking sequencer bench | sequencer.failures | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Checks made by the self-checking sequencer bench | sequencer.checks | at least 1000 | 11364 |  | tt | RTL in Icarus | met |
| Unknown outputs after reset in Icarus | sequencer.reset_unknowns | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Worst setup or hold slack of the routed sequencer at ss_n40C_1v60 with 5 % derate | flow.slack_slow_ns | at least 0 | 0.2671 | ns | tt | routed netlist in OpenSTA | met |
| Worst setup or hold slack of the routed sequencer at ff_100C_1v95 with 5 % derate | flow.slack_fast_ns | at least 0 | 0.06253 | ns | tt | routed netlist in OpenSTA | met |
| Routing, DRC and antenna violations of the routed sequencer | flow.violations | at most 0 | 0 |  | tt | routed netlist in OpenSTA | met |
| Least time from an enable's mid-rail to the window opening of its slot, with the routed sequencer's allowance | tone.gap_margin_ns | at least 0.2 | 0.61587 | ns | ss code=1 | extracted | met |
| Least time from an enable's mid-rail to the window opening of its slot, slow transistors at 85 C | gap.gap_margin_ns | at least 0.2 | 0.73603 | ns | ss code=7 temp=85 tlogic=7.8e-10 | extracted | met |
| Least time from an enable's mid-rail to the window opening of its slot, slow transistors at 1.98 V | gap.gap_margin_ns | at least 0.2 | 0.24492 | ns | ss code=7 tlogic=5.8e-10 vdd=1.98 | extracted | met |
| Least voltage of any path's floating plates over the tone window | tone.held_plate_mv | at least 0 | 69.775 | mV | ss code=7 | extracted | met |
| Averaged DC step of each of the eight paths alone in test mode less its own DC gain in use | model.testmode_error_db | at most 0.1 | 0.058551 | dB | ss | extracted | met |
| Largest drop of the gain between neighbouring trim codes | trim.trim_step_db | at most 0.4 | 0.3271 | dB | tt | model | met |
| Gain at trim code 0 less the gain at code 15 | trim.trim_range_db | at least 3 | 3.3949 | dB | ff | model | met |
| Largest rise of the gain between neighbouring trim codes | trim.trim_rise_db | at most 0 | -0.13624 | dB | ff | model | met |
<!-- end of performance table -->

The Source column says what each figure comes from. "extracted" is the whole tap on the
transistors with the drawn array extracted. "model" is the behavioural model (olatap/model.py),
fitted at the same corner in the same run from the tap's test-mode readings, short block runs of
the array with its followers and one whole-tap run (README, Model). The trimmed gain is the whole
tap on the transistors at the trim code that the model's search picked, and the model agreement
compares the model with that run at 5 MHz. The test-mode agreement is the whole tap's own
test-mode run within the model bench. The sequencer's rows come from its RTL in Icarus and from the
routed netlist of the stock OpenROAD flow, timed one corner at a time by OpenSTA with a 5 % derate.
Their Where column reads tt because the sign-off tool runs a command with no corners there; the
slack rows are at the Liberty corners that they name.

The group-delay ripple zigzags between neighbouring tone pairs on the transistors (0.80 ns at
worst, at ff and code 7), while the model's response gives 0.13 to 0.14 ns. The zigzag moves by
some tenths of a nanosecond with small changes anywhere in the tap and its source has not been
isolated, so the row's margin of 0.2 ns is the figure to watch (doc/failures.rst).

## Curves

The plots below are drawn by `python3 -m olatap.datasheet build/signoff/olatap` from the run
folders of the sign-off run named above.

![Gain and group delay against frequency](datasheet_response.png)

Gain and group delay from DC to 20 MHz at tt, trim code 0, for every delay code. The lines are the
model, fitted at tt in the same run. The dots are the delay bench's seven tones on the transistors
with the drawn array (gain at each tone, group delay between neighbouring tones).

![Gain against trim code](datasheet_trim.png)

Gain at 5 MHz against the trim code at each corner, from the model, whose trim curve comes from the
block run of the array and trim bank at that corner. The squares are the whole tap on the
transistors at the code that the trim search picked.

![Output spectrum of the worst mismatch sample](datasheet_images.png)

Output spectrum of the 3 MHz tone in the mismatch sample with the highest image, transistors with
the drawn array. The marked bins are the path-mismatch images at 10k ± 3 MHz, k = 1 to 7. The
lines at 10, 20, 30 and 40 MHz are the spurs of the paths' offsets, -45.4 dBc at worst over the
ten samples (the spur bench's offset_spur_dbc, for which the specification has no row). The held
output's own images around 80 MHz lie above the plot.

![Path array layout](array_layout.png)

The path array, drawn in Magic from the kit's device generators: 32 MIM capacitors in a
common-centroid grid inside a ring of dummies, 267 × 267 µm.

![Routed sequencer](sequencer_layout.png)

The sequencer after the stock OpenROAD flow on sky130hd.

## Power

The analog blocks draw 2.50 to 2.51 mW at 1.8 V, 27 C and the typical process (tone bench,
supply current over the window, with IBIAS drawn from VDD). That includes the clock drivers, and
with them the SCLK inverter that drives the sequencer's clock net. The sequencer's standard cells
are not simulated in ngspice. The stock flow's power of the routed sequencer is 0.19 mW at
tt_025C_1v80 with an 80 MHz clock (OpenSTA's report_power on the routed netlist and parasitics,
with the charge and read flip-flops at 0.25 transitions a cycle, the slot counter at 1, 0.5 and
0.25, and the rest static). It leaves out the clock net's own switching, about 0.025 mW into its
98.5 fF, which the SCLK inverter supplies. The tap therefore takes about 2.7 mW in all.

| Part | Power at 1.8 V, 27 C, tt | Source |
|---|---|---|
| Analog blocks, clock drivers included | 2.50 to 2.51 mW | transistors, extracted array |
| Routed sequencer | 0.19 mW | OpenROAD flow, OpenSTA |

## Noise

The input-referred noise is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. The noise bench runs `.noise` on the track and read
configurations of the tap, with the floating nodes held through noiseless resistors, and adds the
sampled kT/C noise of the path capacitors spread over the 40 MHz Nyquist band.

## Stability and start-up

The tap has no feedback amplifier and no self-biased block. IBIAS is supplied from outside and
every bias is a plain mirror of it, so no stability or start-up row applies.

## Production test and trim

With TEST = 1 every path still charges as in use, and only path TPATH is read, in every slot but
its own charge slot, so the output holds TPATH's sample through the whole path period. A tester
applies two DC levels, waits until the tested path has sampled the new level, and averages the
output over one path period at each. The path's gain is the averaged step and its offset the
averaged level less the level that DELAY = 0 gives, with no scale factor. The model takes the
eight paths' readings, predicts the tap's gain at 5 MHz for every trim code and picks the code
nearest 1.0 dB.

## What was not run

- The blocks other than the path array are not drawn. They are simulated from their schematics
  with estimated wire and junction loads.
- Mismatch is run only in the spur bench (ten fixed-seed samples at tt, delay code 7). The model's
  images at the corners come from the drawn array's own spread.
- The model's block runs drive the switches from bench sources with the clock drivers' timing at
  tt at every corner, while their transistors run at the corner.
- The crossed corners of supply, temperature and passives run only the tone bench at delay code 7
  and the block decks (doc/corners.rst), not the delay, spur, model or noise benches.
- No periodic noise analysis was run; the noise figure is the estimate described above.
- The release of RST_N is not timed, and the gate-level netlist of the routed sequencer was not
  simulated. The RTL that the flow reads runs in every transistor bench.
- The 5.4 µs test-mode run of every path (`make testmode`) and the tone windows run (`make
  windows`) are outside CI and were not rerun on this design.
