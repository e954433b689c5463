# olatap datasheet

olatap is a baseband true-time-delay tap for the self-interference canceller of a full-duplex
receiver, on SKY130 at 1.8 V. Each side of the differential input is buffered by an nfet source
follower and sampled in turn onto eight paths of two 1 pF MIM capacitors. A path charges both
capacitors in parallel between the buffered input and the common-mode reference VREF, holds them,
and d slots of the 80 MHz clock later reads them stacked in series on VREF, which doubles the held
signal and keeps the common mode. A pfet source follower on each side drives the weighting stage.
The delay steps by one 12.5 ns slot a code, with about 3 dB of passive gain, which a 4-bit trim
lowers to the 1 dB that the canceller expects. The measured group delay is (d - 1/2) × 12.5 ns plus
an analog latency of 2.4 to 3.1 ns at the locked corners, from 8.8 ns at code 1 to 83.9 ns at code 7
at tt (Delay).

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
temperature and passives are run outside the sign-off run by `make corners` (doc/corners.rst).

## Delay

Path k charges in every slot n with n mod 8 = k and is read in slot n + d. The output holds each
sample for one slot, so the measured group delay is (d - 1/2) × 12.5 ns plus an analog latency, the
sampling lag of the charge path, the gap before the read and the settling of the read and the output
follower. Code 0 mutes the output at its zero level. The tables are written by the generator from
the delay bench of the sign-off run named under Performance (mean group delay from DC to 20 MHz,
transistors with the extracted array).

<!-- delay table: written by python3 -m olatap.datasheet -->
| Code | (d - 1/2) x 12.5 ns | Measured group delay at tt (ns) | Analog latency at tt (ns) |
|---|---|---|---|
| 1 | 6.25 | 8.80 | 2.55 |
| 2 | 18.75 | 21.33 | 2.58 |
| 3 | 31.25 | 33.90 | 2.65 |
| 4 | 43.75 | 46.40 | 2.65 |
| 5 | 56.25 | 58.83 | 2.58 |
| 6 | 68.75 | 71.33 | 2.58 |
| 7 | 81.25 | 83.93 | 2.68 |

| Corner | Analog latency, code 1 (ns) | Analog latency, code 7 (ns) |
|---|---|---|
| tt | 2.55 | 2.68 |
| ss | 3.00 | 3.11 |
| ff | 2.42 | 2.58 |
<!-- end of delay table -->

The latency is longest with slow transistors hot. At ss, 1.62 V and 85 C, which the locked corners do
not cross, the tone bench's phase delay is held by the project's row latency_slow_hot, and the delay
bench is run there by `make corners`.

## Performance

Every figure below is from one sign-off run: `.ci/run` on a clean clone of commit 3ea921e with an
empty HOME on an Intel Xeon Processor @ 2.00GHz with 8 cores (37 minutes), whose last lines were
SIGNOFF PASS for the tap (signoff/olatap.toml) and SIGNOFF PASS for the path array alone
(signoff/olatap_array.toml). Every planted fault was caught. The tap's benches simulate the path array from its
extracted layout (capacitance only) and every other block from its schematic with estimated wire and
junction loads, with the sequencer's RTL in the loop through d_cosim. The table is written by the
generator from that run's spec/table.md. Where is the corner and setting of the worst figure, and
the limit is the specification's, or the project's own for the rows from the gap margin on.
The HD3 figures come from the tone bench's own time step: its .tran asks for a 0.5 ns step and no
largest step, so ngspice takes no step longer than 0.5 ns, and the bench loosens the truncation
tolerance (xtrtol 40). They are not settled against that step. A run at ff, delay code 7 with a
largest step of 50 ps, which no make target or sign-off bench makes, read HD3 a few dB higher, still
inside the specification's limit of -46 dBc.

<!-- performance table: written by python3 -m olatap.datasheet -->
| Row | Figure | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| Gain at 5 MHz, trim code 0, shortest and longest delay | tone.gain_db | at least 1 | 2.2774 | dB | ff code=7 | extracted | met |
| Gain at 5 MHz, trim code 0, all seven delays | tone.gain_db | at least 1 | 2.7595 | dB | tt code=7 | extracted | met |
| Group-delay ripple from DC to 20 MHz about its mean, shortest and longest delay | delay.gd_ripple_ns | at most 1 | 0.69827 | ns | ff code=7 | extracted | met |
| Group-delay ripple from DC to 20 MHz about its mean, all seven delays | delay.gd_ripple_ns | at most 1 | 0.70615 | ns | tt code=6 | extracted | met |
| HD3 of a 400 mVpp differential 5 MHz tone | tone.hd3_dbc | at most -46 | -56.663 | dBc | ff code=7 | extracted | met |
| Worst path-mismatch image of a 3 MHz input, before trim, over the mismatch samples | spur.image_dbc | at most -38 | -59.299 | dBc | tt code=7 sample 1 | extracted | met |
| Supply power at 1.8 V, 27 C | tone.power_mw | at most 4 | 3.079 | mW | tt code=1 | extracted | met |
| Tap gain after the trim search on test-mode readings (model) | model.trimmed_gain_db | at least 0.7, at most 1.3 | 0.84781 | dB | ss | extracted, at the model's trim code | met |
| Magnitude of model less transistor gain at 5 MHz | model.gain_error_db | at most 0.5 | 0.068813 | dB | ss | model against extracted | met |
| Input-referred noise at 5 MHz, estimated from .noise plus sampled kT/C | noise.noise_nv | at most 30 | 20.717 | nV/rtHz | ff | extracted, estimate | met (stretch) |
| Gain at 5 MHz at the slow corner | tone.gain_db | at least 3 | 3.056 | dB | ss code=7 | extracted | met (stretch) |
| Mean group delay less (code - 1/2) x 12.5 ns, all seven delays | delay.delay_error_ns | at least 0, at most 4 | 2.6759 | ns | tt code=7 | extracted | met |
| Mean group delay less (code - 1/2) x 12.5 ns, shortest and longest delay | delay.delay_error_ns | at least 0, at most 4 | 3.1076 | ns | ss code=7 | extracted | met |
| Failed checks of the self-checking sequencer bench | sequencer.failures | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Checks made by the self-checking sequencer bench | sequencer.checks | at least 1000 | 57685 |  | tt | RTL in Icarus | met |
| Unknown outputs after reset in Icarus | sequencer.reset_unknowns | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Worst setup or hold slack of the routed sequencer at ss_n40C_1v60 with 5 % derate | flow.slack_slow_ns | at least 0 | 0.08458 | ns | tt | routed netlist in OpenSTA | met |
| Worst setup or hold slack of the routed sequencer at ff_100C_1v95 with 5 % derate | flow.slack_fast_ns | at least 0 | 0.0566 | ns | tt | routed netlist in OpenSTA | met |
| Routing, DRC and antenna violations of the routed sequencer | flow.violations | at most 0 | 0 |  | tt | routed netlist in OpenSTA | met |
| Least time from an enable's mid-rail to the window opening of its slot, with the routed sequencer's allowance | tone.gap_margin_ns | at least 0.2 | 0.4329 | ns | ss code=7 | extracted | met |
| Least time from an enable's mid-rail to the window opening of its slot, slow transistors at 85 C | gap.gap_margin_ns | at least 0.2 | 0.30608 | ns | ss code=7 temp=85 tlogic=7.8e-10 | extracted | met |
| Least time from an enable's mid-rail to the window opening of its slot, slow transistors at 1.98 V | gap.gap_margin_ns | at least 0.2 | 0.26776 | ns | ss code=7 tlogic=5.8e-10 vdd=1.98 | extracted | met |
| Phase delay of the 5 MHz tone less (code - 1/2) x 12.5 ns, slow transistors at 85 C | tone.latency_ns | at least 0, at most 3.35 | 3.2301 | ns | ss code=7 temp=85 tlogic=7.8e-10 | extracted | met |
| Least voltage of any path's floating plates over the tone window | tone.held_plate_mv | at least 0 | 73.171 | mV | ss code=1 | extracted | met |
| Output slots after a release of RST_N whose level is neither the muted zero level nor a sample taken since the release | reset.stale_slots | at most 0 | 0 |  | tt | extracted | met |
| Worst path-offset spur at 10, 20, 30 and 40 MHz against a 400 mVpp differential 5 MHz tone | tone.offset_spur_dbc | at most -55 | -59.992 | dBc | ff code=7 | extracted | met |
| Worst path-offset spur at 10, 20, 30 and 40 MHz against a 400 mVpp differential 3 MHz tone, over the mismatch samples | spur.offset_spur_dbc | at most -46 | -64.198 | dBc | tt code=7 sample 4 | extracted | met |
| Averaged DC step of each of the eight paths alone in test mode less its own DC gain in use | model.testmode_error_db | at most 0.1 | 0.065949 | dB | tt | extracted | met |
| Test-mode reading of one path at two DC levels, taken as the documents describe it, less its own DC gain in use | tester.documented_error_db | at most 0.1 | 0.06299 | dB | ff | extracted | met |
| Tap gain at 5 MHz at -40 C and 1.62 V with the trim code that the search picks from test-mode readings at 27 C and 1.8 V | held.held_gain_db | at least 0.7, at most 1.3 | 1.0974 | dB | ff temp=27 tlogic=2.8e-10 vdd=1.8 | extracted | met |
| Largest drop of the gain between neighbouring trim codes | trim.trim_step_db | at most 0.4 | 0.31396 | dB | ff | extracted, trim deck | met |
| Gain at trim code 0 less the gain at code 15 | trim.trim_range_db | at least 3 | 3.383 | dB | ff | extracted, trim deck | met |
| Largest rise of the gain between neighbouring trim codes | trim.trim_rise_db | at most 0 | -0.097366 | dB | ff | extracted, trim deck | met |
<!-- end of performance table -->

The Source column says what each figure comes from. "extracted" is the whole tap on the
transistors with the drawn array extracted. "extracted, trim deck" is the block run of the array with
its followers, trim banks and bias generator on the transistors, with the extracted array. "model"
is the behavioural model (olatap/model.py), fitted at the same corner in the same run from the tap's
test-mode readings, short block runs of the array with its followers and one whole-tap run
(doc/model.md). The trimmed gain is the whole tap on the transistors at the trim code that the
model's search picked, and the model agreement compares the model with that run at 5 MHz. The
test-mode agreement is the whole tap's own test-mode run within the model bench. The sequencer's rows
come from its RTL in Icarus and from the routed netlist of the stock OpenROAD flow, timed one corner
at a time by OpenSTA with a 5 % derate. Their Where column reads tt because the sign-off tool runs a
command with no corners there; the slack rows are at the Liberty corners that they name.

The group-delay ripple is worst at 0.71 ns (tt, code 6) and 0.70 ns (ff, code 7), against 0.09 to
0.17 ns in the model. On the transistors the pair of tones at 6.25 and 8.75 MHz reads 0.4 to 0.7 ns
above the mean at every code (Curves), and 8.75 MHz is the 10 MHz image of the 1.25 and 11.25 MHz
tones. The floor of the delay bench, in the bins between the tones, reads 57 to 133 µV against tones
of about 80 mV at the output. Single tones at 3.125 and 8.125 MHz (`make single-tones` at ff,
code 7) fall on the same phase-delay curve within 1.4 mrad, so the bump is the tap's own response. The
part of the circuit that causes it has not been found (doc/failures.rst).

The latency at slow transistors, 1.62 V and 85 C is held by the project's row latency_slow_hot on
the tone's phase delay, 3.23 ns in this run against 3.35 ns. The delay bench there (`signoff sim
bench/crossed.toml delay --corner ss_85C_1v62` at commit 1ed167f, the circuits of this run) reads a
delay error of 3.25 ns at code 1 and 3.38 ns at code 7, with a ripple of 0.29 and 0.68 ns, against
3.98 ns at code 7 before the input follower and the gap ramp changed.

## Curves

The plots below are drawn by `make datasheet` (`python3 -m olatap.datasheet build/signoff/olatap`)
from the run folders of the sign-off run named above.

![Gain and group delay against frequency](datasheet_response.png)

Gain, and group delay less its own mean, from DC to 20 MHz at tt, trim code 0, for every delay code.
The lines are the model, fitted at tt in the same run. The dots are the delay bench's eight tones on
the transistors with the drawn array (gain at each tone, group delay between neighbouring tones). The
dashed lines are the ripple limit of ±1 ns.

![Gain against trim code](datasheet_trim.png)

Gain at 5 MHz against the trim code at each corner, from the model, whose trim curve comes from the
trim deck at that corner. The squares are the whole tap on the transistors at the code that the trim
search picked.

![Output spectrum of the worst mismatch sample](datasheet_images.png)

Output spectrum of the 3 MHz tone in the mismatch sample with the highest image, transistors with
the drawn array. The triangles mark the path-mismatch images at 10k ± 3 MHz that fall below 40 MHz
(k = 1 to 4, 37 MHz the last), and the squares the path-offset spurs at 10, 20, 30 and 40 MHz,
which the project's row offset_spur_mismatch holds to -46 dBc over the samples. The held output's
own images around 80 MHz lie above the plot.

![Path array layout](array_layout.png)

The path array, drawn in Magic from the kit's device generators: 32 MIM capacitors in a
common-centroid grid inside a ring of dummies, 270.6 × 265.1 µm (doc/layout.md).

![Routed sequencer](sequencer_layout.png)

The sequencer after the stock OpenROAD flow on sky130hd, 71.4 × 71.4 µm (doc/sequencer.md).

## Power

The analog blocks draw 3.07 to 3.08 mW at 1.8 V, 27 C and the typical process (tone bench,
supply current over the window, with IBIAS drawn from VDD). That includes the clock drivers, and
with them the SCLK inverter that drives the sequencer's clock net. The input followers take 0.9 mA of
it since they run at 450 µA each. The sequencer's standard cells are not simulated in ngspice. The
stock flow's power of the routed sequencer is 0.20 mW at tt_025C_1v80 with an 80 MHz clock
(OpenSTA's report_power on the routed netlist and parasitics, doc/sequencer.md). The tap therefore
takes about 3.3 mW in all.

| Part | Power at 1.8 V, 27 C, tt | Source |
|---|---|---|
| Analog blocks, clock drivers included | 3.07 to 3.08 mW | transistors, extracted array |
| Routed sequencer | 0.20 mW | OpenROAD flow, OpenSTA |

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
its own charge slot, so the output holds TPATH's sample through the whole path period. Only the
first read after TPATH's charge follows a bus reset, and like every read it keeps 1 to 2 % of the
level that the output held before (the output's memory of the last sample, doc/model.md). In use
that is a one-slot term that a DC input never shows, but test mode holds the read for the whole
period. The path period straight after a change of the input therefore reads 0.318 dB (tt) and
0.354 dB (ff) below the path's own DC gain in use, and the second period 0.044 and 0.063 dB below
it (tester bench, path 4 at delay code 4, first_period_error_db and second_period_error_db of the
sign-off run).

A tester holds each of two DC levels for three path periods, changing the level in the tested
path's charge slot, and averages the output over the second path period from the first read of
the tested path's new sample, so that every read in it follows a read of a sample at the same
level. The path's gain is the averaged step and its offset the averaged level less the level that
DELAY = 0 gives, with no scale factor. The project's row tester_reading holds this reading.

Production test reads all eight paths faster, in two sweeps, as the model bench does. The input is
held at one level while TPATH moves on in the middle of a slot, three slots before the next path's
first read after its own charge, so each path's period follows the last path's read at the same
level and is averaged as it is. The level changes in the last path's charge slot, and that path is
read once at the new level before the second sweep starts (doc/model.md). The model takes the
eight paths' readings, predicts the tap's gain at 5 MHz for every trim code and picks the code
nearest 1.0 dB. In production the code is searched once, at 27 C and 1.8 V, and then serves every
supply and temperature. The model bench searches at each corner's own supply and temperature (row
trimmed_gain), and the project's row trimmed_gain_held holds the tap's gain at fast transistors,
-40 C and 1.62 V with the code searched at fast transistors, 27 C and 1.8 V. In the sign-off run
the search picked code 5 there, and the tap read 1.097 dB.

## What was not run

- The blocks other than the path array are not drawn. They are simulated from their schematics
  with estimated wire and junction loads.
- The single-path tester reading is run at tt and ff and not at ss. The model bench's sweeps read
  all eight paths at all three corners. The code of the trim search is held to -40 C and 1.62 V only at fast
  transistors. At tt and ss it is searched and run at the corner's own supply and temperature.
- Mismatch is run only in the spur bench (ten fixed-seed samples at tt, delay code 7). The model's
  images at the corners come from the drawn array's own spread.
- The model's block runs drive the switches from bench sources with the clock drivers' timing at
  tt at every corner, while their transistors run at the corner.
- The crossed corners of supply, temperature and passives (doc/corners.rst) were run by `make
  corners` at commit 702d8e2, the circuits of the sign-off run: the tone bench at delay code 7 at
  five crossings and the delay bench at ss, 85 C, every row met there. They do not run the spur,
  model or noise benches. The followers block deck at ss_85C_1v62 ended with an ngspice error that
  was not traced (signoff/pending), and the block decks' margins in doc/corners.rst are from
  commit 7d0ed12.
- No periodic noise analysis was run; the noise figure is the estimate described above.
- The gate-level netlist of the routed sequencer was not simulated. The RTL that the flow reads runs
  in every transistor bench.
- The single-tone runs (`make single-tones`) were run once, at commit 702d8e2. The 5.4 µs
  test-mode run of every path (`make testmode`) and the tone windows run (`make windows`) are
  outside CI and were not run on the present design.
