# Behavioural model

The behavioural model in olatap/model.py describes path k of each side by the sample that it
holds for the side's input x about the common mode,

    v(k) = g(k) (u(x) + r(x)) + o(k)

where u is the input as the charge path delivers it and r is the bend of the charge injection
beyond the straight line through the two test levels. The charge path lags the input with the
time constant τ and leaves ε = exp(-W/τ) of the path's sample of one path period earlier at the
close of its window W. The output holds the differential stream of samples from their read in slot
n + d. Within a slot it is α(u) Y(n-1) + β(u) v(n), with Y the level held late in a slot, so its
memory of the last sample is the late value of α. The tap's response at delay code d is then

    H(f) = mean(g) / (1 + j2πfτ) × (1 - ε) / (1 - ε exp(-j2πf·8T)) × Hout(f) × exp(-j2πf((d - 1)T - tc))

with T the slot, tc the sampling edge after the clock edge and Hout the held output's response made
from α and β. The eight path gains put images of a tone at f at 10k ± f MHz (k = 1 to 7) in the
ratio of their k-th Fourier coefficient to their mean, weighted by Hout at the image, and the
offsets put spurs at 10k MHz. A trim code scales the gain by its factor from the trim deck. The
sampled noise is kT/C1 + kT/C2 of each stacked pair with the bus reset's kT/C shared onto it,
referred to the input and spread over the 40 MHz Nyquist band.

| Term | Taken from, at the corner of the run |
|---|---|
| g(k), o(k) of each side | test-mode readings of the whole tap, used as they are |
| τ, and ε through W | settling of the differential stacked sample in the paths deck, W and tc from the charge drive of the test-mode run |
| r | cubic fit of the jump of the stacked sample at the close of the charge window, at five levels of the paths deck |
| α, β | the in-use levels and the first read after the input steps, test-mode run |
| trim factors | gain of each code against code 0 in the trim deck |
| C1, C2 and the bus | MIM sizes and extracted capacitance in the simulated netlist, MIM density of the corner's models |

The readings are DC, so they already hold the DC part of injection and settling and the gain of
both followers. τ, ε and r add only what a DC reading cannot see, and none of them moves the gain at
DC.

The trim deck and the paths deck (bench/model_trim.spice and bench/model_paths.spice) include
bench/model_block.spice, the path array with its input and output followers, trim banks and bias
generator, switched from bench sources with 100 ps edges at the clock drivers' typical timing.
Paths 0 and 1 take turns. The trim deck reads every code at two levels while the trim pins count
up once a slot, and the paths deck charges both paths at five levels from -100 to +100 mV a side.

The test-mode run (bench/model_testmode.spice, delay code 1, trim code 0) holds level A (+100 mV)
and then B (-100 mV) in use for one path period each, and then tests each path alone at B and,
after one more step of the input, again at A. Each window is one path period from the first read
of the tested path's sample. TEST and TPATH move in the middle of a slot, so the next path is read
straight after its own charge and each change of path costs one slot, in which the output shows the
last path's next sample. The output keeps about 1 to 2 % of the last sample on every read (α late
in the slot), so the input steps only where the following windows then start from a sample at
their own level: in use, and in path 7's own charge slot at the turn from B to A. The readings take
the input over the slots in which their samples were charged. The run is the two sweeps of
production test (doc/datasheet.md, Production test and trim).

The model bench (`python3 -m olatap.model_bench model`) runs both block decks beside the
test-mode run, fits the model, predicts the gain of the 400 mVpp 5 MHz tone at every trim code and
takes the code nearest 1.0 dB. It then runs one whole-tap tone at that code (bench/model_tone.spice,
window 0.3 to 0.5 µs) and compares. It writes every fitted parameter and the predicted curves (gain
and group delay from DC to 20 MHz for delay codes 1 to 7, the gain at each trim code, the images of
a 3 MHz tone and the noise) to model.json in its run folder. The trim bench
(`python3 -m olatap.model_bench trim`) runs the trim deck alone for the rows trim_step,
trim_range and trim_monotonic.

The held bench (`python3 -m olatap.model_bench held`) fits the model in the same way at fast
transistors, 27 C and 1.8 V, where production test trims, searches the trim code, and runs the
whole-tap tone at that code with the corner's header moved to -40 C and 1.62 V (tlogic 0.32 ns,
the slower clock-to-output arc of dfrtp_1 in the kit's ff_n40C_1v65 Liberty). It prints trim_code,
trimmed_model_gain_db, held_gain_db and testmode_error_db.

The figures below are written by `make datasheet` from the model bench's model.json at each corner
of the sign-off run that doc/datasheet.md names, with the extracted array.

<!-- model table: written by python3 -m olatap.datasheet -->
| Figure | tt | ss | ff |
|---|---|---|---|
| Model gain of the 400 mVpp 5 MHz tone at trim code 0 (dB) | 2.794 | 3.103 | 2.333 |
| Trim code of the search | 7 | 8 | 5 |
| Model gain at that code (dB) | 0.951 | 0.917 | 1.082 |
| Whole-tap tone at that code, transistors (dB) | 0.910 | 0.848 | 1.024 |
| Model less tone, magnitude (dB) | 0.041 | 0.069 | 0.058 |
| Test-mode reading less own gain in use, worst of eight paths, transistors (dB) | 0.066 | 0.059 | 0.059 |
| Worst image of a 3 MHz tone (dBc) | -58.8 | -57.8 | -58.1 |
| Worst offset spur against a 400 mVpp 3 MHz tone (dBc) | -61.4 | -59.2 | -52.6 |
| Mean group delay less (d - 1/2) x 12.5 ns, DC to 20 MHz (ns) | 2.53 | 2.98 | 2.48 |
| Group-delay ripple, DC to 20 MHz, worst delay code (ns) | 0.12 | 0.09 | 0.17 |
| Sampled kT/C noise, input-referred (nV/rtHz) | 10.8 | 8.9 | 12.6 |
| Charge-path time constant (ns) | 0.411 | 0.396 | 0.404 |
| Output's memory of the last sample (%) | 1.51 | 1.11 | 2.06 |
<!-- end of model table -->

The planted fault tests/faults/trim_msb_drawn_small.patch draws the largest trim capacitor at the
size of the next one down, which moves the model's trim curve. signoff's faulted copy must fail the
row trim_range, and did in the sign-off run of commit 3ea921e.

In the sign-off run of commit 3ea921e the model's delay error at tt, 2.53 ns, lies within 0.15 ns of
the delay bench's 2.55 to 2.68 ns over the seven codes. Single reads of the
block decks scatter by about 0.4 % from slot to slot at every solver setting that was tried
(reltol 1e-4 and 1e-5, trtol 7 and 40, trapezoidal and Gear integration), so a trim step is known
to about ±0.06 dB. The model leaves out any skew of the sampling edge between paths, so its images
come from the path gains alone. The image of the 5 MHz tone about the 10 MHz path rate falls on
5 MHz itself, which the model's tone gain leaves out (about -57 dBc, so at most 0.02 dB).

