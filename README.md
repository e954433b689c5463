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
| TRIM3..0 | input | gain trim, 0 gives the highest gain, each code lowers it by about 0.25 dB (3.4 to 3.7 dB from code 0 to code 15 in the trim bench) |
| TEST, TPATH2..0 | input | production test: only path TPATH is read, and the output holds its sample through the whole path period; every path still charges as in use |
| RST_N | input | sequencer reset, active low, asynchronous; its release is not timed, so the chip releases it away from a rising CLK edge |

Static pins pass two flip-flops in the sequencer and take effect at a slot boundary. In test mode
TPATH is read in every slot but its own charge slot, and only its first read after the charge
follows a bus reset, so the output holds TPATH's sample through the whole path period. A tester
applies two DC levels and averages the output over one path period from the first read of the
tested path's sample at each level. It reads the path's gain as the averaged step, with no factor
of eight, and its offset as the averaged level at zero input. With DELAY = 0 the bus is held at
VREF and the output rests at its zero level.

Each output follower has a switch at its gate that lets the gate go at the clock edge, before the
paths' read gates shut, and takes it back just after the next read gates open. The bus is reset to
VREF in between, so it carries no memory of the last sample, while the output holds that sample
until the next one is on the bus and never dips to the reset level.

The top cell spice/olatap.spice only wires the leaf cells in spice/ (one block a file) and the
sequencer's stand-in spice/olatap_seq.spice, which runs rtl/olatap_seq.sv through d_cosim with
adc_bridge and dac_bridge elements.

## Results

The table is signoff's spec/table.md from the sign-off run of `.ci/run` on a clean clone of
commit 50bc589 with an empty HOME (ngspice 45, sky130A). The same run of commits 7cf7bc8 and d86c179,
which changed only documents, the datasheet's generator, plot scripts, the command benches' entry
point and size comments, gave the same two tables. The run of d86c179 was made in a clone with
nothing beside it, so its lock check had no shared folder to compare and was not applicable. The
path array is simulated from its
extracted layout (capacitance only), and every other block from its schematic netlist with
estimated wire and junction loads. signoff's Status column says "on the schematic" because those
blocks have no layout. The last lines of that run were SIGNOFF PASS for olatap and SIGNOFF PASS for
the array's own configuration (Path array layout), and all four planted faults were caught. The
same table, with the source of each figure (model, transistors with the extracted array, the RTL
in Icarus or the routed netlist), is in doc/datasheet.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 5 MHz, trim code 0, shortest and longest delay | at least 1 | 2.3765 | dB | ff code=7 | 2.3765 | 3.1903 | met on the schematic |
| Gain at 5 MHz, trim code 0, all seven delays | at least 1 | 2.8326 | dB | tt code=7 | 2.8326 | 2.8856 | met on the schematic |
| Group-delay ripple from DC to 20 MHz about its mean, shortest and longest delay | at most 1 | 0.80219 | ns | ff code=7 | 0.28281 | 0.80219 | met on the schematic |
| Group-delay ripple from DC to 20 MHz about its mean, all seven delays | at most 1 | 0.70705 | ns | tt code=7 | 0.22802 | 0.70705 | met on the schematic |
| HD3 of a 400 mVpp differential 5 MHz tone | at most -46 | -51.661 | dBc | ff code=1 | -59.411 | -51.661 | met on the schematic |
| Worst path-mismatch image of a 3 MHz input, before trim, over the mismatch samples | at most -38 | -52.741 | dBc | tt code=7 sample 3 | -60.142 | -52.741 | met on the schematic |
| Supply power at 1.8 V, 27 C | at most 4 | 2.5059 | mW | tt code=1 | 2.5008 | 2.5059 | met on the schematic |
| Tap gain after the trim search on test-mode readings (model) | at least 0.7, at most 1.3 | 0.88365 | dB | ff | 0.88365 | 0.99362 | met on the schematic |
| Magnitude of model less transistor gain at 5 MHz | at most 0.5 | 0.038114 | dB | ff | 0.0020156 | 0.038114 | met on the schematic |
| Input-referred noise at 5 MHz, estimated from .noise plus sampled kT/C | at most 30 | 21.244 | nV/rtHz | ff | 13.681 | 21.244 | met on the schematic (stretch) |
| Gain at 5 MHz at the slow corner | at least 3 | 3.1563 | dB | ss code=7 | 3.1563 | 3.1903 | met on the schematic (stretch) |
| Mean group delay less (code - 1/2) x 12.5 ns, all seven delays | at least 0, at most 4 | 2.9713 | ns | tt code=7 | 2.7826 | 2.9713 | met on the schematic |
| Mean group delay less (code - 1/2) x 12.5 ns, shortest and longest delay | at least 0, at most 4 | 3.3853 | ns | ss code=7 | 2.7967 | 3.3853 | met on the schematic |
| Failed checks of the self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Checks made by the self-checking sequencer bench | at least 1000 | 11364 |  | tt | 11364 | 11364 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack of the routed sequencer at ss_n40C_1v60 with 5 % derate | at least 0 | 0.2671 | ns | tt | 0.2671 | 0.2671 | met |
| Worst setup or hold slack of the routed sequencer at ff_100C_1v95 with 5 % derate | at least 0 | 0.06253 | ns | tt | 0.06253 | 0.06253 | met |
| Routing, DRC and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Least time from an enable's mid-rail to the window opening of its slot, with the routed sequencer's allowance | at least 0.2 | 0.61587 | ns | ss code=1 | 0.61587 | 0.92326 | met on the schematic |
| Least time from an enable's mid-rail to the window opening of its slot, slow transistors at 85 C | at least 0.2 | 0.73603 | ns | ss code=7 temp=85 tlogic=7.8e-10 | 0.73603 | 0.73603 | met on the schematic |
| Least time from an enable's mid-rail to the window opening of its slot, slow transistors at 1.98 V | at least 0.2 | 0.24492 | ns | ss code=7 tlogic=5.8e-10 vdd=1.98 | 0.24492 | 0.24492 | met on the schematic |
| Least voltage of any path's floating plates over the tone window | at least 0 | 69.775 | mV | ss code=7 | 69.775 | 268.33 | met on the schematic |
| Averaged DC step of each of the eight paths alone in test mode less its own DC gain in use | at most 0.1 | 0.058551 | dB | ss | 0.037916 | 0.058551 | met on the schematic |
| Largest drop of the gain between neighbouring trim codes | at most 0.4 | 0.3271 | dB | tt | 0.29547 | 0.3271 | met on the schematic |
| Gain at trim code 0 less the gain at code 15 | at least 3 | 3.3949 | dB | ff | 3.3949 | 3.7307 | met on the schematic |
| Largest rise of the gain between neighbouring trim codes | at most 0 | -0.13624 | dB | ff | -0.18775 | -0.13624 | met on the schematic |

The supply power row is the analog blocks on the transistors, clock drivers included. The routed
sequencer's standard cells add 0.19 mW at tt_025C_1v80 by the flow's own power report (Routed
sequencer), about 2.7 mW for the tap in all. The noise figure is an estimate (see Benches). The
trimmed gain is the whole tap on the transistors
at the trim code that the model's search picked, and the model less transistor row compares the
model with that run (Model). The rows from the gap margin on are the project's own: the gap between
the sequencer's enables and the window opening, at the locked corners and with slow transistors hot
or at 1.98 V, the least voltage of any held plate, the agreement of every path's test-mode reading
with its own gain in use, and the trim bank's steps and range.

![5 MHz tone at tt, delay code 4](doc/tone_tt.png)

The plot is drawn by `python3 -m olatap.plot` (which `make sim` runs) from the tt, delay code 4
tone run of the same sign-off run, with the extracted array. Each output holds the sample read
from the path charged d slots earlier until the next read, about 2 ns into the following slot;
the bus reset before each read does not reach the output.

## Path array layout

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
switch drives, INP, INN, VREF and the buses, and each bus ends at its reset gate in a dummy column.
C1's top plate b1 reaches the strip of its C2 on metal4 and metal3 through a channel between the
two halves. Each of the sixteen b1 tracks there runs the whole width of the channel between VREF
shields, whatever the columns that it joins, so that every b1 carries the same length of metal3.
The MIM bottom plates (metal3) are VREF for C1 and a2 for C2. Every port is labelled on metal1 at
the left edge, except the buses, whose labels are at their reset gates.

![Path array layout](doc/array_layout.png)

The figure is drawn by `make layout-plot` from the GDS (metal3 and metal4 as outlines, MIM areas
filled). The array measures 267 × 267 µm.

The capacitances below are from `signoff extract signoff/olatap_array.toml olatap_array`
(parasitics "c"). A net's total counts its coupling to every other net. The totals of b1, b2 and
a2 include 44.5 fF that Magic extracts between metal4 and metal3 over the area of each MIM, in
parallel with the capacitor itself.

| Net | Total (fF) | To VSS (fF) |
|---|---|---|
| BUSP | 44.4 | 20.8 |
| BUSN | 48.0 | 21.1 |
| VREF | 1798 | 285 |
| INP, INN | 136, 126 | 18.4, 12.5 |
| b1, paths with C1 in the outer row (0 to 3) | 118.2 to 119.0 | 13.9 to 15.8 |
| b1, paths with C1 in the inner row (4 to 7) | 105.7 to 106.8 | 7.0 to 8.6 |
| b2 of each path | 53.9 to 55.0 | 1.5 to 2.3 |
| a2 of each path | 63.5 to 66.3 | 9.1 to 11.3 |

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
the sixteen single-ended gains also moves with the common mode and is held only to 5 %. The results
below are from `signoff run signoff/olatap_array.toml` on the extracted array, at commit 1f4d606
with the bench's follower load of 20 fF. The 20 fF stand for the output follower's gate, which sits
behind its switch and is bootstrapped by the follower, so a settled read sees about 10 fF of it,
and for the switch's junctions. The run passed DRC with no violation and LVS, met both rows at
every corner and caught the planted layout fault, so its last line was SIGNOFF PASS, as in the
sign-off run of commit 50bc589, which read the same spreads. The sign-off
run of commit 1c365e1, whose bench still loaded each bus with the 160 fF of the follower's whole
gate, read differential spreads of 0.43, 0.37 and 0.48 % and also passed.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Spread of the eight differential gains (%) | at most 1 | 0.38 | 0.33 | 0.43 |
| Spread of the sixteen stacked gains (%) | at most 5 | 1.32 | 1.24 | 0.73 |
| Mean differential gain | | 1.614 | 1.639 | 1.586 |

On the schematic, which has no wire loads, the same bench gives a mean stacked gain of 1.736 at tt
with a differential spread of 0.008 % (`signoff sim --schematic`). On the extracted array the paths
whose C1 lies in the outer row (0 to 3) read within 0.06 % of one another, paths 5 to 7 read about
0.2 % lower, and path 4 reads 0.38 to 0.43 % lower. With the earlier 160 fF load path 4's deficit
lay almost all on its P side. Its cause has not been found.

The off charge switches couple IN to the held plates, by 2.8 fF to b1 and 4.2 fF to b2 of every
path in the extraction, so a step of the input between a path's sample and its read lowers that
path's reading of the step by about 0.35 %. In use the input moves during the hold of every path,
so the coupling acts alike on all of them. An earlier form of the bench stepped its input in the
gap between the sample and the read of path 7, which alone picked up the step, and read path 7
0.3 to 0.4 % below paths 5 and 6. That deficit came from the bench and not from the drawing.

One whole-tap tone run on this extracted array (`signoff sim signoff/olatap.toml tone --corner ss
--at code=7`) gave a gain of 3.16 dB, HD3 at -53.9 dBc against the specification's -46 dBc, 2.03
mW and a held-plate margin of 68.6 mV. The same run read HD3 at -46.0 dBc on the drawing before
the keeper. Every row of the Results table above comes from this drawing, extracted, in the
sign-off run of commit 50bc589.

## Routed sequencer

The sequencer rtl/olatap_seq.sv is synthesised, placed and routed by the stock flow of
OpenROAD-flow-scripts for sky130hd, and the routed netlist is then timed by OpenSTA at each corner
on its own. `flow/run.sh` (or `make flow`) runs the flow in build/flow with flow/config.mk and the
constraints flow/olatap_seq.sdc, times the result with flow/sta.tcl, checks its routing with
flow/check.tcl and prints the figures through `python3 -m olatap.flow`. The run takes about two
minutes on two cores. It is the bench flow of signoff/olatap.toml, which holds the figures
slack_slow_ns, slack_fast_ns and violations to the specification's rows.

| Figure | Value |
|---|---|
| Flip-flops | 35 (34 dfrtp, one dfrtn for track) |
| Cells, without fill and tap cells | 90 |
| Their area | 1350 µm² |
| Die | 68.5 × 68.5 µm |
| Clock buffers | none (the clk port drives the 35 clock pins) |
| Power at tt_025C_1v80, 80 MHz | 0.188 mW |

The clock net has no buffer because the clock drivers' SCLK inverter drives it directly. That
inverter (12 µm nfet and 24 µm pfet, with its own pre-driver off CLK) carries an estimated 100 fF
on SCLK in every transistor bench, against the 90 to 104 fF of the routed clock net in the results
below (clock_net_ff).

### Constraint

Every transistor bench lets the sequencer's enables move tseq = 1.8 × tlogic after the SCLK edge,
where tlogic is the clock-to-output of dfrtp_1 at 10 fF, and the analog gap is sized on that delay.
The routed sequencer must therefore bring charge, read and mute to mid-rail within tseq of the
rising SCLK edge at its clk port, with the clock propagated and each enable loaded as in the clock
drivers. The SDC gives them an output delay of 12.5 ns less tseq and an output hold of 0. The
budget counts from SCLK at mid-rail, so the clk port gets an edge and not the SCLK inverter's
delay. The edge is 0.15 ns rise and fall at every corner, above that inverter's 20-80 % edges into
100 fF in the clock-driver block deck (at most 0.058 ns rising and 0.038 ns falling, at ss).

track is launched on the falling edge. Every gate in the clock drivers that takes it is held while
CLK is low: the read window by its CLK pfet, the bus reset by clock_late, and the follower gate
switches (through trackb) by wread and follow_late. track therefore only has to settle before the
next rising edge. It gets an output delay of 1.0 ns against that edge, which leaves it 5.25 ns,
and an output hold of 0. CLK rises ahead of SCLK and releases those gates, and the 1 ns covers
that lead.

| Corner | Liberty | tlogic (ns) | tseq (ns) |
|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | 0.75 | 1.35 |
| fast | sky130_fd_sc_hd__ff_100C_1v95 | 0.24 | 0.432 |
| typical | sky130_fd_sc_hd__tt_025C_1v80 | 0.35 | 0.63 |

Each enable's load is the gate width that it drives in the clock drivers at 1.4 fF/µm, plus a
wire estimate.

| Enable | Gates in the clock drivers | Gate width (µm) | Wire (fF) | Load (fF) |
|---|---|---|---|---|
| charge[k] (CEk) | charge drive of path k | 14 | 15 | 35 |
| read[k] (REk) | read drive of path k | 10 | 15 | 29 |
| mute | bus reset | 9.5 | 15 | 28 |
| track | read window, bus reset and trackb inverter | 33 | 20 | 66 |

The static pins delay, test and tpath change rarely and at any time, and each passes two
flip-flops, so no clock edge is theirs. They get an input delay of 0 and a 2 ns bound to the first
flip-flop, which only keeps that route short, and no hold check. rst_n is asynchronous, and its
release is not timed here, so it has no recovery or removal check.

The flow runs with CORNERS = slow fast and the two Liberty files of the table. Its one SDC carries
the slow corner's budget, where the delays are longest, and the fast corner is judged after the
route. TritonCTS always builds a tree, so the hook flow/post_cts.tcl (POST_CTS_TCL) removes its
buffers, stops the flow if the clk net then reaches anything but a register's clock pin,
legalises the placement again and runs the repair that the stock step would have run after the
tree (SKIP_CTS_REPAIR_TIMING = 1). The tree is built without dummy loads, which remove_buffers
would leave on the net. The repair keeps a setup margin of 0.3 ns at the slow corner, because a
flip-flop into an enable load comes closer to tseq at the fast corner, which the SDC does not
carry. Other settings are a hold margin of 0.05 ns, no port buffers, so that the flip-flops drive
the enables themselves, and no set flip-flops (dfstp, dfsbp, dfbbp, dfbbn), whose clock to a rising
Q takes about 1.4 ns at ss_n40C_1v60. mute and track are therefore reset flip-flops with an
inverter. The detailed router's seed is fixed. The flow extracts one set of parasitics with
OpenRCX and the platform's rules, which both corners use. The timing after the route loads one
corner's Liberty, the routed netlist and those parasitics, and derates every delay by 5 % early and
late.

### Results

| Figure | slow | fast |
|---|---|---|
| tseq (ns) | 1.35 | 0.432 |
| Clock-to-output, charge (ns) | 1.083 | 0.370 |
| Clock-to-output, read (ns) | 1.054 | 0.353 |
| Clock-to-output, mute (ns) | 1.082 | 0.366 |
| Clock-to-output, track, from the falling edge (ns) | 1.644 | 0.550 |
| Worst setup slack (ns) | 0.267 | 0.063 |
| Worst hold slack (ns) | 0.706 | 0.240 |
| Clock net, pins and wire (fF) | 90.3 | 103.9 |

The router left no DRC violation, no antenna violation and no unrouted net, and both slack rows are
met. The worst path at both corners is a charge enable, driven straight from its dfrtp_2, and the
fast corner keeps the smaller margin. Every launching clock path in the timing after the route runs
from the clk port to the flip-flop's clock pin with no cell between them, and `python3 -m
olatap.flow` fails otherwise. The wire adds at most 4 ps to the clock.

The clock net's capacitance is OpenSTA's report_net on the routed parasitics, the larger of its rise
and fall figures. 33.1 fF of it is wire, and the rest is the 35 clock pins, which are larger in the
fast Liberty. clock_net_ff is the larger of the two corners, 103.9 fF.

The power is OpenSTA's report_power at tt_025C_1v80 on the routed netlist and the flow's
parasitics, with the 80 MHz clock and the activity of use with a fixed delay code: each charge and
read flip-flop toggles 0.25 times a clock cycle, the slot counter's bits 1, 0.5 and 0.25 times, and
the static pins, their flip-flops, mute and track not at all. OpenSTA carries these through the
logic. Four fifths of the power is in the flip-flops. The clock net's own switching, about 0.025 mW
into 98.5 fF at tt_025C_1v80, is supplied by the SCLK inverter and is not in the figure.

![Routed sequencer](doc/sequencer_layout.png)

The figure is drawn by `make flow-plot` from the flow's GDS (diffusion, poly, li1 and metal1 to
metal5).

## Running it

Two commands do everything on a machine that has the tools below; they install the Python
packages that the project imports (requirements.txt) on first use.

| Command | What it does |
|---|---|
| `make sim` | The main job: builds the sequencer, runs the tone bench at tt with delay code 4, prints its figures, and writes build/sim/tone.png (output against input). |
| `make delay` | The delay bench at tt with delay code 4, which prints the group delay of each tone pair, the ripple and the delay error. |
| `make check` | The tests (`pytest`) and then `signoff run` on each configuration in signoff/. |

`.ci/run` installs make and g++ from Debian's packages when they are missing, checks that ngspice,
Verilator, Icarus Verilog, Magic, Yosys, OpenROAD and signoff are on the machine and that
$PDK_ROOT and $FLOW_HOME exist (it stops with an error that names what is missing otherwise), and calls `make check`,
which installs the Python packages of requirements.txt on first use. `make check` runs the two
sign-off configurations side by side and prints each one's log when it ends. `.ci/run` then
prints signoff/pending and fails on SIGNOFF FAIL or ERROR.

Other targets: `make rtl` (the Verilator library of the sequencer for ngspice's d_cosim, in
build/rtl), `make layout` (the array's GDS, in build/gds), `make layout-plot` (doc/array_layout.png),
`make testmode` (the test-mode agreement run at tt, 5.4 us, outside CI), `make corners`
(the block decks and the tone bench at the crossed corners, outside CI, results in doc/corners.rst),
`make windows` (HD3 in two windows of one 1.1 us tone run at ss, delay code 7), `make seq-bench`
(the sequencer's Icarus benches, see Benches), `make flow` (the routed sequencer and its figures,
in build/flow), `make flow-plot` (doc/sequencer_layout.png), `make datasheet` (the datasheet's
table and plots from the last whole sign-off run, see doc/datasheet.md), `make clean`.
While designing, one bench runs at one corner with
`signoff sim signoff/olatap.toml BENCH --corner tt --at code=4`. A bench that runs the sequencer
calls `make rtl` itself before its analysis, under a lock on build/rtl.lock, so that it also
works in a fresh clone and when several runs start together.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs every bench at the corners and holds each figure to the specification's limits in signoff/olatap.limits.toml. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. |
| ngspice 45 | Every circuit simulation, with XSPICE d_cosim for the sequencer |
| Verilator | Builds the sequencer for d_cosim (`ngspice vlnggen`) |
| Icarus Verilog 13 | Runs the sequencer's self-checking bench and reset test |
| SKY130 (sky130A) | Device models, Magic technology and device generators under $PDK_ROOT |
| Magic | Draws the path array from layout/olatap_array.tcl and writes its GDS |
| KLayout | Draws doc/array_layout.png and doc/sequencer_layout.png through its Python module ($PYTHON_EXE) |
| OpenROAD-flow-scripts | The stock flow for sky130hd in $FLOW_HOME (Yosys with read_slang, OpenROAD) places and routes the sequencer, and OpenSTA times it at each corner |
| Python 3 with numpy, scipy, matplotlib, pytest | Measurements (olatap/), plots and tests |

## Benches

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

### Sequencer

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

### Run time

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

## Model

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
the input over the slots in which their samples were charged.

The model bench (`python3 -m olatap.model_bench model`) runs both block decks beside the
test-mode run, fits the model, predicts the gain of the 400 mVpp 5 MHz tone at every trim code and
takes the code nearest 1.0 dB. It then runs one whole-tap tone at that code (bench/model_tone.spice,
window 0.3 to 0.5 µs) and compares. It writes every fitted parameter and the predicted curves (gain
and group delay from DC to 20 MHz for delay codes 1 to 7, the gain at each trim code, the images of
a 3 MHz tone and the noise) to model.json in its run folder. The trim bench
(`python3 -m olatap.model_bench trim`) runs the trim deck alone for the rows trim_step,
trim_range and trim_monotonic.

The figures below are from the model and trim benches of the sign-off run of commit 50bc589 (see
Results), with the extracted array.

| Figure | tt | ss | ff |
|---|---|---|---|
| Model gain of the 400 mVpp 5 MHz tone at trim code 0 (dB) | 2.846 | 3.165 | 2.395 |
| Trim code of the search | 7 | 8 | 6 |
| Model gain at that code (dB) | 0.996 | 0.981 | 0.922 |
| Whole-tap tone at that code (dB) | 0.994 | 0.944 | 0.884 |
| Model less tone, magnitude (dB) | 0.002 | 0.037 | 0.038 |
| Test-mode reading less own gain in use, worst of eight paths (dB) | 0.038 | 0.059 | 0.051 |
| Worst image of a 3 MHz tone (dBc) | -60.6 | -58.2 | -55.4 |
| Worst offset spur against a 400 mVpp 3 MHz tone (dBc) | -52.7 | -53.9 | -49.4 |
| Mean group delay less (d - 1/2) × 12.5 ns, DC to 20 MHz (ns) | 2.76 | 3.21 | 2.68 |
| Group-delay ripple, DC to 20 MHz, worst delay code (ns) | 0.13 | 0.07 | 0.14 |
| Sampled kT/C noise, input-referred (nV/√Hz) | 10.7 | 8.9 | 12.6 |
| Charge-path time constant τ (ns) | 0.547 | 0.534 | 0.547 |
| Output's memory of the last sample (%) | 1.62 | 0.80 | 1.69 |
| Trim range, code 0 less code 15 (dB) | 3.58 | 3.73 | 3.39 |
| Largest drop and largest rise between neighbouring codes (dB) | 0.33, -0.16 | 0.30, -0.19 | 0.31, -0.14 |

In that run the model bench took 4.2 to 4.4 minutes a corner under the full load of the sign-off
run, for 2.735 µs of whole-tap simulation a corner, and the trim bench 0.3 to 0.4 minutes. Run
alone (`signoff sim signoff/olatap.toml model --corner tt`, before the last change of the clock
drivers' SCLK inverter) it took 247 to 290 s, of which the test-mode run took 195 to 238 s and the
tone 46 to 47 s, with the block decks beside the test-mode run.

The planted fault tests/faults/trim_msb_drawn_small.patch draws the largest trim capacitor at the
size of the next one down. In signoff's faulted copy the trim bench then read 2.55 to 2.86 dB from
code 0 to code 15 over the three corners, so trim_range failed at each of them, and a run at tt also
read a rise of 0.77 dB from code 7 to code 8.

The model's group delay at tt agrees with the delay bench's 2.81 to 2.93 ns. Single reads of the
block decks scatter by about 0.4 % from slot to slot at every solver setting that was tried
(reltol 1e-4 and 1e-5, trtol 7 and 40, trapezoidal and Gear integration), so a trim step is known
to about ±0.06 dB. The model leaves out any skew of the sampling edge between paths, so its images
come from the path gains alone. The image of the 5 MHz tone about the 10 MHz path rate falls on
5 MHz itself, which the model's tone gain leaves out (about -57 dBc, so at most 0.02 dB).

## Documents

- doc/datasheet.md: the datasheet, with every row's figure, its source and the run that made it, and the main curves
- doc/design_review.rst: the design review's findings and what covers each
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/corners.rst: the crossed corners of supply, temperature, transistors and passives, with their results
- signoff/pending: every row or part of the specification that is not met or not built yet (empty at commit 50bc589's sign-off run but for the datasheet, which came after it)
