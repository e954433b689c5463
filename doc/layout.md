# Path array layout

layout/olatap_array.tcl draws the path array in Magic from the kit's device generators, and
`make layout` turns it into build/gds/olatap_array.gds. Every device size is a parameter at the
top of the script.

The 32 capacitors sit in a grid of four rows and eight columns inside a ring of 28 dummy MIMs,
whose plates are shorted together and tied to VSS. C1 of every path is in the lower two rows and C2
in the upper two, point-symmetric about the grid centre, so that every pair has its centroid at the
centre. The C1s of each side take one half of the lower rows, so that its C2s take the opposite
half of the upper rows and its bus spans only four columns. The five transmission gates of a path
sit in a strip beside its C2, with the pfets in an n-well tapped to VDD and the nfets beside a
substrate tap to VSS. The keeper nfet of the middle node sits in the same strip, in line with the
read nfet between b1 and a2. Its gate has its own drop to the path's RDB track, its source is
strapped on metal1 to the VREF stripe of the third charge gate, and its drain joins the a2 stripe
of the read nfet on metal2. The strips of the two upper rows face one channel, which carries the
switch drives, INP, INN, VREF and the buses. INP and INN each lie between a VSS shield track and
VREF, in the order VSS, INP, VREF, INN, VSS, so the two inputs have the same neighbours and no drive
runs beside either. BUSP and BUSN share one line of the channel, each in its own half, and each ends
at its reset gate in a dummy column. Every drive and supply track runs the whole width of the
channel, as far past the BUSP reset gate as past the BUSN one, so that a drop of either bus crosses
the same tracks.
C1's top plate b1 reaches the strip of its C2 on metal4 and metal3 through a channel between the
two halves. Each of the sixteen b1 tracks there runs the whole width of the channel between VREF
shields, whatever the columns that it joins, so that every b1 carries the same length of metal3.
The MIM bottom plates (metal3) are VREF for C1 and a2 for C2. Every port is labelled on metal1 at
the left edge, except the buses, whose labels are at their reset gates.

![Path array layout](array_layout.png)

The figure is drawn by `make layout-plot` from the GDS (metal3 and metal4 as outlines, MIM areas
filled), with a scale bar. The array measures 270.6 × 265.1 µm (71 736 µm²).

The capacitances below are from `signoff extract signoff/olatap_array.toml olatap_array`
(parasitics "c"). A net's total counts its coupling to every other net. The totals of b1, b2 and
a2 include 44.5 fF that Magic extracts between metal4 and metal3 over the area of each MIM, in
parallel with the capacitor itself.

| Net | Total (fF) | To VSS (fF) |
|---|---|---|
| BUSP, BUSN | 48.3, 48.2 | 22.5, 22.4 |
| VREF | 1820 | 276 |
| INP, INN | 153.1, 153.0 | 37.5, 37.4 |
| b1, paths with C1 in the outer row (0 to 3) | 118.2 to 118.9 | 13.5 to 15.4 |
| b1, paths with C1 in the inner row (4 to 7) | 105.7 to 106.8 | 7.0 to 8.6 |
| b2 of each path | 53.9 to 55.0 | 1.5 to 2.3 |
| a2 of each path | 63.5 to 66.3 | 9.1 to 11.3 |

No clock, enable or switch drive couples more than 0.72 fF to INP or INN (RDB3, 0.720 and 0.712 fF),
and every drive couples to BUSP and to BUSN within 0.001 fF of each other, so its kick cancels in the
differential output. tests/test_coupling.py reads the extraction (`make extract`, which `make test`
runs first) through olatap/coupling.py and fails on any drive above 1 fF to an input or more than
0.1 fF apart between the two buses.

The b1 of an outer path rises past the inner row to reach the channel, which the inner paths do
not, so the two groups differ by about 12 fF. Within a group b1 differs by at most 1.3 fF, from
the paths beside the dummy column.

signoff/olatap_array.toml signs the array off as a block of kind analog: DRC in the kit's KLayout
deck and Magic's rules, LVS against spice/olatap_array.spice, and two rows from the array bench
bench/array_paths.spice. That bench drives the switch pins from sources with 100 ps edges and the
inputs through 200 Ω, loads each bus with 20 fF and a trim bank at code 0, charges every path at
two DC levels and reads it one slot later. The low readings are taken in the third cycle and the
high ones in the fifth, and the input steps in the middle of the fourth, where it reaches no sample
that is measured. It runs at a relative tolerance of 1e-5, because at the default 1e-3 the
simulator's error on the 100 mV step alone moved single paths by up to 0.6 %. olatap/paths.py takes
each path's stacked gain as its bus step over its input step, both against VREF, and its
differential gain as the P less N bus step over the P less N input step. It fails the run if the
input moves by more than 5 % of the step between a sample that it uses and the read of that sample.
The configuration has no locked limits file of its own, so its row limits are its own. A
differential gain error e on one path of eight puts an image near 20 log10(e/8) dBc. HD3 of a 5 MHz
tone lies on the first image at 15 MHz, so the spread of the eight differential gains is held to 1
% (about -58 dBc), which keeps the drawing's share 10 dB under the HD3 limit. The stacked spread of
the sixteen single-ended gains also moves with the common mode and is held only to 5 %.

The results below are from `signoff run signoff/olatap_array.toml` on the extracted array of the
shielded channel (commit f287da3), with the bench's follower load of 20 fF, which stands for the
output follower's gate behind its switch (bootstrapped, so a settled read sees about 10 fF of it)
and the switch's junctions. The run passed DRC with no violation and LVS, met both rows at every
corner and caught the planted layout fault, so its last line was SIGNOFF PASS.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Spread of the eight differential gains (%) | at most 1 | 0.23 | 0.21 | 0.25 |
| Spread of the sixteen stacked gains (%) | at most 5 | 0.82 | 0.79 | 0.36 |
| Mean differential gain | | 1.607 | 1.633 | 1.579 |

On the schematic, which has no wire loads, the same bench gives a mean stacked gain of 1.736 at tt
with a differential spread of 0.008 % (`signoff sim --schematic`). On the extracted array paths 4 to
7, whose C1 lies in the inner row, read about 0.2 % below paths 0 to 3.

The off charge switches couple IN to the held plates, by 2.8 fF to b1 and 4.2 fF to b2 of every
path in the extraction, so a step of the input between a path's sample and its read lowers that
path's reading of the step by about 0.35 %. In use the input moves during the hold of every path,
so the coupling acts alike on all of them.
