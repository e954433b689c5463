# Routed sequencer

The sequencer rtl/olatap_seq.sv is synthesised, placed and routed by the stock flow of
OpenROAD-flow-scripts for sky130hd, and the routed netlist is then timed by OpenSTA at each corner
on its own. `flow/run.sh` (or `make flow`) runs the flow in build/flow with flow/config.mk and the
constraints flow/olatap_seq.sdc, times the result with flow/sta.tcl, checks its routing with
flow/check.tcl and prints the figures through `python3 -m olatap.flow`. The run takes about two
minutes on two cores. It is the bench flow of signoff/olatap.toml, which holds the figures
slack_slow_ns, slack_fast_ns and violations to the specification's rows.

| Figure | Value |
|---|---|
| Flip-flops | 38 (37 dfrtp, one dfrtn for track) |
| Cells, without fill and tap cells | 114 |
| Their area | 1475 µm² |
| Die | 5103 µm² (71.4 × 71.4 µm) |
| Clock buffers | none (the clk port drives the 38 clock pins) |
| Power at tt_025C_1v80, 80 MHz | 0.204 mW |

The clock net has no buffer because the clock drivers' SCLK inverter drives it directly. That
inverter (12 µm nfet and 24 µm pfet, with its own pre-driver off CLK) carries an estimated 100 fF
on SCLK in every transistor bench, against the 99 to 114 fF of the routed clock net in the results
below (clock_net_ff).

## Constraint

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
flip-flop, which only keeps that route short, and no hold check.

RST_N is asserted asynchronously and reaches only the two flip-flops of the reset synchroniser,
whose output resets every other flip-flop and is timed from the clock like any other path
(recovery and removal). The chip releases RST_N in the low phase of CLK, at least 2 ns before the
rising edge, so rst_n gets an input delay of 0 to 4.25 ns after the falling edge. A release
outside that window is still safe, because the second flip-flop resolves a metastable first one,
and the tap then starts one slot later. No path of the sequencer is a false path.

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

## Results

| Figure | slow | fast |
|---|---|---|
| tseq (ns) | 1.35 | 0.432 |
| Clock-to-output, charge (ns) | 1.086 | 0.373 |
| Clock-to-output, read (ns) | 1.066 | 0.361 |
| Clock-to-output, mute (ns) | 1.096 | 0.375 |
| Clock-to-output, track, from the falling edge (ns) | 1.690 | 0.575 |
| Worst setup slack (ns) | 0.255 | 0.057 |
| Worst hold or removal slack (ns) | 0.085 | 0.117 |
| Clock net, pins and wire (fF) | 98.8 | 113.6 |

The figures are from `make flow` at commit 2245292. The router left no DRC violation, no antenna
violation and no unrouted net, and both slack rows are met. The worst setup path at both corners is
an enable driven straight from its flip-flop, and the fast corner keeps the smaller margin. The
worst hold-side check is the removal of the synchronised reset at the static pins' first
flip-flops: the synchroniser's dfrtp_2 takes 1.07 ns from the clock at ss_n40C_1v60 against a
removal time of 0.99 ns. Every launching clock path in the timing after the route runs from the
clk port to the flip-flop's clock pin with no cell between them, and `python3 -m olatap.flow` fails
otherwise. The wire adds at most 5 ps to the clock.

The clock net's capacitance is OpenSTA's report_net on the routed parasitics, the larger of its rise
and fall figures. The rest beside the wire is the 38 clock pins, which are larger in the fast
Liberty. clock_net_ff is the larger of the two corners, 113.6 fF.

The power is OpenSTA's report_power at tt_025C_1v80 on the routed netlist and the flow's
parasitics, with the 80 MHz clock and the activity of use with a fixed delay code: each charge and
read flip-flop toggles 0.25 times a clock cycle, the slot counter's bits 1, 0.5 and 0.25 times, and
the static pins, their flip-flops, mute and track not at all. OpenSTA carries these through the
logic. The clock net's own switching, about 0.025 mW
into about 100 fF at tt_025C_1v80, is supplied by the SCLK inverter and is not in the figure.

![Routed sequencer](sequencer_layout.png)

The figure is drawn by `make flow-plot` from the flow's GDS (diffusion, poly, li1 and metal1 to
metal5).

