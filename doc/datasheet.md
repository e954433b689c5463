# olatap datasheet

olatap is a baseband true-time-delay tap for the self-interference canceller of a full-duplex
receiver, on SKY130 at 1.8 V. Each side of the differential input is buffered by an nfet source
follower and sampled in turn onto eight paths of two 1 pF MIM capacitors. A path charges both
capacitors in parallel between the buffered input and the common-mode reference VREF, holds them,
and d slots of the 80 MHz clock later reads them stacked in series on VREF, which doubles the held
signal and keeps the common mode. A pfet source follower on each side drives the weighting stage.
The tap delays the signal by 12.5 to 87.5 ns in 12.5 ns steps with about 3 dB of passive gain,
which a 4-bit trim lowers to the 1 dB that the canceller expects.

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
| RST_N | input | sequencer reset, active low, asynchronous |

DELAY, TEST and TPATH pass two flip-flops in the sequencer and take effect at a slot boundary. A
change disturbs the output for at most one path period (100 ns). TRIM switches capacitors on the
stacked nodes directly and is meant to be static. RST_N is asserted asynchronously. Its release
is not timed in the sequencer's flow, so it must be released away from a rising edge of CLK, for
example by the chip's reset synchroniser.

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
sample for one slot, so the measured group delay is (d - 1/2) × 12.5 ns plus a fixed analog
latency of about 2.8 ns at tt and 3.4 ns at ss, the same for every code.

| Code | Nominal delay (ns) | (d - 1/2) × 12.5 ns |
|---|---|---|
| 0 | output muted at its zero level | |
| 1 | 12.5 | 6.25 |
| 2 | 25 | 18.75 |
| 3 | 37.5 | 31.25 |
| 4 | 50 | 43.75 |
| 5 | 62.5 | 56.25 |
| 6 | 75 | 68.75 |
| 7 | 87.5 | 81.25 |

## Performance

RUN_PARAGRAPH

<!-- performance table: written by python3 -m olatap.datasheet -->
<!-- end of performance table -->

SOURCE_PARAGRAPH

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
held output's own images around 80 MHz lie above the plot.

![Path array layout](array_layout.png)

The path array, drawn in Magic from the kit's device generators: 32 MIM capacitors in a
common-centroid grid inside a ring of dummies, 267 × 267 µm.

![Routed sequencer](sequencer_layout.png)

The sequencer after the stock OpenROAD flow on sky130hd.

## Power

POWER_PARAGRAPH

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

NOT_RUN_PARAGRAPH
