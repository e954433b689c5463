Design failures
===============

Each failure met while the tap was brought up, with its cause and its fix. Runs are schematic
simulations at tt unless a corner is named.

Trim memory at code 15
----------------------

The first trim switches (0.42 to 1 um) left 8 % of the previous sample on the bus after the
0.4 ns reset at trim code 15. That first-order memory hid about a fifth of the trim range and
would have added group delay at high codes. The switches were scaled with their capacitors
(0.5 to 4 um), and the bus reset nfet was widened to 8 um. In the array block deck the residue
is now 0.4 % at tt and 0.8 % at ss.

Bus reset held for half a slot
------------------------------

The first whole-tap tone run gave a gain of -16.5 dB. It had picked up an unfinished clock-driver
netlist whose bus reset drive stayed high for about 5.6 ns of every slot instead of 0.4 ns, so the
bus sat on VREF for most of each read window. With the finished clock drivers, which open and
close the reset from taps of the same delay chain as the windows, the same run gives +2.39 dB.
A reset drive of that kind fails the gain rows at every corner.

Whole-tap simulation far slower than planned
--------------------------------------------

The first tone run took 13 CPU minutes for 1 us at tt, against the plan's 0.7 us per CPU
minute at ss. A 50 ps print step capped every time step at 50 ps, and about 21,700 time points a
microsecond remained after that cap was lifted, each costing about 20 ms for some 450 BSIM4
instances. The benches now use a 0.5 ns print step, KLU and a relative tolerance of 2e-3, which
moved the tone figures by 0.01 dB (gain) and 0.8 dB (HD3) at tt. The clock drivers' 16-stage
delay chain, which set most of the time points, was replaced by two ramps (202 devices down to
134), for about 1.5 times more. The whole tap then simulated at only about 0.24 us per CPU
minute at ss, a third of the plan's figure. A Newton tolerance of 1e-4 with a truncation tolerance
of 4e-3 and a shorter delay bench later brought the whole sign-off run within 20 minutes on 8
cores (README, Run time).

Newton tolerance in the tone bench's HD3
----------------------------------------

XSPICE lowers trtol from 7 to 1 in any circuit with an A device, so with reltol = 2e-3 the time
step followed a truncation tolerance of 2e-3 and Newton converged to 2e-3 as well. At that
setting the tone bench's HD3 at tt, delay code 4, was set by the solver, not by the circuit. The
table gives the tone bench at tt, code 4, and at ss, code 7, with each setting (schematic,
`signoff sim` decks run with signoff's ngspice settings). Points and iterations are for the
0.7 us run.

.. list-table::
   :header-rows: 1

   * - reltol, trtol
     - tt gain (dB)
     - tt HD3 (dBc)
     - tt power (mW)
     - tt points
     - tt iterations
     - ss gain (dB)
     - ss HD3 (dBc)
   * - 2e-3, 1 (before)
     - 2.007
     - -54.9
     - 2.340
     - 14011
     - 81368
     - 2.049
     - -51.1
   * - 1e-4, 1 (reference)
     - 2.032
     - -72.0
     - 2.351
     - 46430
     - 252524
     -
     -
   * - 1e-4, 20
     - 2.048
     - -75.9
     - 2.340
     - 13680
     - 73960
     - 2.049
     - -51.5
   * - 1e-4, 40 (now)
     - 2.052
     - -65.1
     - 2.341
     - 9789
     - 59216
     - 2.045
     - -51.1
   * - 1e-4, 70
     - 2.107
     - -46.0
     - 2.347
     - 7726
     - 43174
     -
     -

The error came from Newton's tolerance, not from the time step: with Newton at 1e-4 and the old
truncation tolerance (trtol 20) HD3 fell to -75.9 dBc on as many points as before. With trtol 7
at reltol 2e-3 the tt run read -42.6 dBc, and ngspice's bypass option at reltol 2e-3 read
-57.2 dBc at tt and -48.9 dBc at ss, so neither is used. The ss HD3 of -51 dBc is the
circuit's, since the three settings run there agree on it. The benches now run reltol = 1e-4
with xtrtol = 40, a truncation tolerance of 4e-3. That cuts the iterations of a run by about a
quarter against the old setting and holds the tt gain within 0.02 dB of the reference. HD3 at
tt still reads about 7 dB above the reference, but the HD3 row is set at ss, code 7. At tt,
code 7, the gain moved from 2.002 to 2.047 dB and HD3 from -52.8 to -73.0 dBc, while power and
gap margin moved by less than 0.01 mW and 0.01 ns. The tone bench at ff has not been rerun.

Echo of the last slot through the output follower
-------------------------------------------------

The first test-mode run at tt read each path 2.7 dB below the gain in use, and the delay bench gave
1.5 to 2.5 ns of group-delay ripple at ss and ff against the 1 ns limit. In test mode the slots
after the tested path's read did not rest at the zero level but carried an alternating echo of
-0.39, -0.15 (relative), and so on. The pfet follower's gate capacitance (about 160 fF for
w = 80 um, l = 0.35 um) is larger than the bus (about 64 fF). With a 0.4 ns bus reset the output
was still moving towards its reset level when the bus was released, and the follower's gate
pulled the floating bus after it, so every slot kept an inverted fraction of the one before. The
clock drivers now hold the reset for about 1.5 ns (1.3 to 2.9 ns after the clock edge at tt,
2.1 to 3.9 ns at ss) and open the read 0.2 to 0.3 ns after it ends. The echo fell to -1.2 % at
tt, -0.3 % at ss and -1.8 % at ff in the short test-mode run. The longer dip costs gain, most at
ss, where the read now opens 4.3 ns after the clock edge.

Start-up transient in the tone window
-------------------------------------

With the tone window shortened to 0.4 us after 0.2 us, the ss run at delay code 7 read an HD3 of
-47.8 dBc, and -45.6 dBc after the reset change, against -53 dBc at code 1. The output spectrum
had spurs of the same size at 2.5, 7.5 and 12.5 MHz, which are no harmonics of 5 MHz. A
differential offset of about 1.4 mV that decays by 0.25 us after start-up leaked across the
short window. The window now starts at 0.3 us.

A run at ss, code 7, with both inputs at 0.9 V shows where the start-up comes from. The paths
start from their operating-point voltages, and their first charges after the reset pull VREF
about 17 mV low for one path period (slots 2 to 9). The paths charged in that period carry the
error into their reads until about 0.21 us, and from 0.22 us on the bus settles within 2 mV. The 0.3 us start of the tone and delay windows keeps about 80 ns of margin at that
worst case, and starting them at 0.25 us would save about 3 % of the sign-off run's simulated
time, so the starts were kept. The spur bench runs at tt only, where the start-up is shorter.

Group delay from neighbouring tones
-----------------------------------

The first tone plan of the delay bench had neighbours only 312.5 kHz apart (38, 39 and 40 times
the grid). A phase error of 3 mrad between such neighbours reads as 1.5 ns of group delay. The
tones are now at least 1.25 MHz apart (1, 5, 9, 13, 17, 21, 25, 29, 36, 40, 44, 50, 54, 58 and 62
times 312.5 kHz) and still clear of one another's 10 MHz images. The tone plan changed in the
same step as the bus reset, so its own share of the earlier ripple was not measured apart.

Bus load of the first drawn array
---------------------------------

The first drawing put the two sides in a checkerboard, so each bus ran across all eight columns
of the upper rows, with BUSP and BUSN on neighbouring tracks 0.3 um apart and VREF next to BUSP.
Extraction gave 74 fF on BUSP and 76 fF on BUSN, 19 fF of it between the two buses, which loads
the differential signal twice. The array bench read a mean stacked gain of 1.26 against 1.40 on
the schematic, and the whole-tap tone run at tt (delay code 4) gave 1.15 dB against about 2.0 dB.
The sides now take opposite halves of each row pair, so each bus spans four columns and ends at
its own reset gate in a dummy column, and every bus track keeps 2 um from its neighbours. Each bus
now carries 44 to 48 fF, the stacked gain is 1.33 and the same tone run gives 1.57 dB. In the
same step VREF shields were put between the b1 tracks, which had coupled neighbouring paths by up
to 13 fF.

Gap margin measured against the reset
-------------------------------------

The project's row gap_margin took the rising edge of the bus reset as the opening of the slot's
windows. In the first cut the reset rose two gates after the charge window had already opened, so
the row reported 0.47, 0.45 and 0.41 ns at tt, ss and ff. Measured against the charge window's own
drive (wcharge) in a clock-driver run with the sequencer, the margin was 0.28, 0.185 and 0.25 ns, and
ss lay under the 0.2 ns limit while the row passed. The tone and delay benches now measure the
margin to wcharge, and the gap ramp's pfet was lengthened from 1.25 to 1.8 um, which gives 0.40,
0.37 and 0.31 ns in the same clock-driver run.

Reset moved into the gap, with the follower on the bus
------------------------------------------------------

The first attempt at a shorter dip reset the bus from the clock edge to t2, with the output
follower's gate still on the bus. The reset then lasted only 0.88 ns at tt and 0.63 ns at ff,
against an output time constant near 0.33 ns. A short test-mode run (path 0 alone, DC input) read
an echo of -7.4 % (tt) and -28.8 % (ff) of the tested sample in the following slot, and 0.0 % at ss,
where the gap is 1.5 ns. In a slot with no read the bus floated after the reset, so the reset
switch's charge and the follower's gate (about 107 fF against 64 fF of bus) dragged it after the
still settling output. Two changes followed: a slot with no read keeps the bus in reset, and the
follower's gate is let go during the reset (next note).

Test mode read low with the held gate
-------------------------------------

With the follower's gate held through the reset, the output no longer dips, and the same short run
gave 3.51 dB in use at tt against 3.19 dB for eight times the test-mode step (0.32 dB apart, and
0.27 and 0.32 dB at ff and ss). Two causes were found. The trim bank's floating bottom plates
leaked within each slot, which took 0.1 dB and is entered as R11. The held gate carries about 10 fF
that does not follow the source, so a read also takes about 1.8 % of the previous sample. In use
that sample is the same at DC, while in test mode it was the reset level. The gate now stays on the
tested path's sample through the seven slots with no read (the sequencer's track output), so the
tester reads the averaged step as it is, and the previous sample on the gate is the same as in use.

Charge left on the held gate
----------------------------

In the same test-mode run at ss the output crept up by 3 % over the first slot in which the gate
was held, and stayed there for seven slots, so the reading sat 0.18 dB above use. The gate switch
leaves half its channel charge on the gate, which grows as the gate's voltage falls, and the pfet
partner has no channel at the bus's levels (0.05 to 0.65 V) to cancel it. A half-width nfet dummy on
the gate now takes that charge back. It first missed because its drive led the switch's by one
gate and drew its charge from the bus, and it is now driven by an inverter after FOLLOW. The run
then agreed within -0.049, +0.004 and +0.047 dB at tt, ff and ss, with the trim bank's off
capacitors shorted to the bus in that run.

Stale paths in test mode
------------------------

In the plan, test mode suppressed the charges of every path but the tested one, so the other
seven paths kept stale plates. Every path now charges in test mode as in use. This keeps the input
follower's and VREF's load the same in both modes and makes the first reads after test mode fresh,
but it did not close the gap between the modes at ss (-0.099 dB before the change and -0.121 dB
after it, in the short test-mode run); that droop came from the trim bank.

Unequal b1 wiring of the first drawn array
------------------------------------------

On the first drawn array each b1 track in the channel between the two halves ran only from its
C1's column to its C2's, so b1 carried 65 to 113 fF from path to path. The array bench read a
spread of the sixteen stacked gains of 2.8 % (tt) to 4.4 % (ff), and the whole-tap tone run at ss
(delay code 7) read HD3 at -46.0 dBc, because HD3 of a 5 MHz tone falls on the first path-rate
image at 15 MHz. Every b1 track now runs the whole width of the channel, which leaves b1 within
1.3 fF inside each of the two groups of paths (C1 in the outer or the inner row) and 12 fF apart
between them. Part of the first spread was the simulator's. At the default relative tolerance of
1e-3 single paths moved by up to 0.6 % on the array bench's 100 mV step, so the bench now runs at
1e-5. The spread of the eight differential gains is 0.68 to 0.90 %, inside the array's own limit
of 1 %, which keeps the drawing's image at 15 MHz 10 dB under the HD3 limit.

Group-delay ripple from single-tone phase errors
------------------------------------------------

The sign-off run read the worst group-delay ripple, 0.68 ns, at ff, delay code 1, on the plan of
15 tones 1.25 MHz or more apart over a 3.2 us record. Its group delay against frequency is no
smooth curve but a zigzag between neighbouring pairs, the sign of a phase error on a single tone.
At reltol 2e-3 the pair at 0.94 MHz read 8.11 ns and the pair at 5.94 MHz 9.35 ns about a mean of
8.79 ns. The same run at reltol 1e-4 (trtol 1, 28 CPU minutes) read a ripple of 1.01 ns, with its
outliers moved to the pairs on either side of the 9.06 MHz tone (7.71 and 9.31 ns), while the mean
delay error moved only from 2.54 to 2.47 ns. A phase error of about 5 mrad on one tone, read over
a 1.25 MHz span, makes that ripple. Its source in the simulation was not isolated, but a tighter
Newton and truncation tolerance does not remove it, so the ripple of that plan reads noise rather
than the tap's group delay.

The delay bench now records 1.6 us and places 7 tones on a 625 kHz grid (1, 5, 9, 13, 20, 26 and
30 times the grid, 0.625 to 18.75 MHz), 2.5 to 4.4 MHz apart. Each of the 10 MHz image classes
±k mod 16 holds one tone, so no tone lies on another's image, with images below DC folded back.
The same phase errors then read two to three times smaller. At ff, code 1, the group delay of the
six pairs lies between 8.69 and 9.02 ns and rises at the top of the band in every setting run.

.. list-table::
   :header-rows: 1

   * - Bench and solver setting (ff, code 1)
     - Ripple (ns)
     - Delay error (ns)
     - CPU (min)
   * - 15 tones over 3.2 us, reltol 2e-3, trtol 1 (before)
     - 0.680
     - 2.537
     - 7.1
   * - 15 tones over 3.2 us, reltol 1e-4, trtol 1
     - 1.005
     - 2.467
     - 28
   * - 7 tones over 1.6 us, reltol 2e-3, trtol 1
     - 0.214
     - 2.588
     - 3.0
   * - 7 tones over 1.6 us, reltol 1e-4, trtol 20
     - 0.436
     - 2.556
     - 3.0
   * - 7 tones over 1.6 us, reltol 1e-4, trtol 40 (now)
     - 0.200
     - 2.573
     - 2.5

With reltol 1e-4 and trtol 1 the 7-tone run stopped at 0.71 us with a time step too small in the
input buffer's p-well diode, so that setting has no figure on the new plan. The spread of the
ripple between settings, about 0.2 ns, is its run-to-run noise. At tt, code 4, the new bench read
a ripple of 0.27 ns and a delay error of 2.81 ns (2.84 ns in the sign-off run), and at ss, code 1,
0.19 ns and 3.64 ns (3.69 ns).

On the final design with the extracted array the zigzag is back at ff, delay code 1: the sign-off
run of commit 1c365e1 read pairs of 8.77, 9.78, 8.49, 9.38, 8.04 and 9.71 ns, a ripple of 0.992 ns
against the 1 ns limit, and the same run with the array's schematic reads 0.46 ns. The drawn
array's images of the seven tones fall on no tone, so the source of these phase errors is still
not isolated. The sign-off run of commit 50bc589, after the trim unit grew from 20 to 24 fF and
SCLK got its own driver, read 9.33, 8.80, 9.74, 8.63, 8.95 and 8.86 ns at ff, code 1 (0.69 ns) and
a ripple of 0.80 ns at ff, code 7, the worst of the row, with the same zigzag. The model, whose
response is smooth by construction, gives 0.13 to 0.14 ns over the same band. The zigzag therefore
moves by some tenths of a nanosecond with small changes anywhere in the tap, which marks it as a
phase error of a few milliradians on single tones of the transistor run, and the row is met with
0.2 ns to spare at its worst.

Offset spurs and the Newton tolerance
-------------------------------------

The spur bench's figures at tt, delay code 7, moved with the solver setting of the transient
benches (Newton tolerance in the tone bench's HD3). With reltol 2e-3 and trtol 1 mismatch sample
1 read an image of -57.7 dBc and an offset spur of -67.2 dBc, and sample 2 -58.4 and -68.7 dBc.
With reltol 1e-4 and trtol 40 they read -60.6 and -64.4 dBc, and -58.7 and -60.4 dBc. An offset
spur near -60 dBc comes from a path offset near 1 mV, below the 2 mV that a Newton tolerance of
2e-3 allows on a node near 1 V. The image row's worst sample in the sign-off run (-56.6 dBc,
sample 7) has not been rerun.

Floating trim bottom plates
---------------------------

With every trim bit off, the bottom plates of the trim capacitors had no DC path. They followed
the bus below ground (-0.2 to -0.44 V at ss), where the off switches to VSS conducted, and they
recharged over microseconds. The gain therefore drifted through the tone window. In one 1.1 us
tone run at ss, delay code 7, HD3 read -45.6 dBc in the window 0.2 to 0.6 us, -51.1 dBc in 0.3 to
0.7 us and -55.6 dBc in 0.7 to 1.1 us, with spurs at 2.5, 7.5 and 12.5 MHz of about the size of
HD3 in the earliest window. An unused capacitor is now shorted onto the bus by a small nfet
driven from its inverted bit, so its bottom plate follows the bus. With that and the keeper of
the next section the same run reads -62.5, -60.6 and -61.1 dBc, the spurs at 2.5 and 7.5 MHz
stay below -72 dBc, and the gain is 2.01 dB in every window. The shorted plates add their
parasitics to the bus, which costs 0.02 dB of gain at ss, delay code 1.

Held pair below ground
----------------------

After the sampling edge the pair b2, a2 of a path floated with only a few tens of fF to ground,
so the channel charge of its two charge gates pulled both plates down by about 0.27 V. At the
negative peak of the 400 mVpp tone b2 reached 4 mV at tt and -59 mV at ss (1.1 us tone run,
delay code 7), where the off nfets on it, whose gates sit at VSS, begin to conduct.

Driving the middle node's own charge gate xcn3 from RDB, so that it held a2 on VREF until the
read, kept every plate above ground (47 mV at ss) but cost 0.19 dB of gain at ss, delay code 1
(2.04 against 1.85 dB with the new trim bank in both runs). Its 12 um channel was still
conducting while the read gates opened. A keeper of 1 um (xcn4, driven from RDB) now holds a2
on VREF from the charge until the read instead, and xcn3 is driven from CH as before. The same
run then gives 2.01 dB, and the least plate voltage over the window is 109 mV at tt, 38 mV at ss
and 216 mV at ff, delay code 7 (held_plate_mv of the tone bench). At ss that least value is b2 at
the start of a read at the negative peak, once a2 has joined b1 and before b2 has shared its
charge with the bus.

Test-mode echo at the fast corner
---------------------------------

The short test-mode bench reads paths 2 and 5 at 1.41 and 1.45 dB at ff against 1.58 dB in use
(testmode_error_db 0.175 dB, over the 0.1 dB row), while tt and ss stay within 0.06 dB. The
first cut's path array and trim bank give 0.125 dB there, so the cause is older than either
change. In the slot after the tested path's read no path is read, and once the bus reset ends
the output follower's gate pulls the floating bus by about -1.5 % of the reading for the rest of
that slot. In use the next path's stack sits on the bus and takes most of that charge, so the
echo is far smaller there and the two modes differ. A trial copy of the clock drivers that holds
the bus reset through every slot without a read (RS held high while no read enable is asserted)
brought ff to 0.088 dB, at a cost of 0.02 dB of gain in use. The final design goes further: the
output follower's gate is let go through the reset, and in test mode the tested path's stack
holds the bus (next note).

Floating bus in test mode at the fast corner
--------------------------------------------

In the first version of the held output, test mode skipped the reset in the seven slots without a
read and left the bus floating with the tested sample on about 70 fF. On the extracted array the
short test-mode bench read path 2 0.161 dB above its own gain in use at ff (0.068 and 0.052 dB at
tt and ss), because the drawn array's switching lines stepped the floating bus by about 2 mV at
slot boundaries. Test mode now reads TPATH in every slot but its charge slot, so the path's 0.5 pF
stack holds the bus, and only the first read after the charge follows a reset. The same bench
then read 0.054, 0.048 and 0.090 dB, after its levels were lengthened to 350 ns, because the first
read after a step of the input carries about 1.8 % of the previous level on the held gate, which
test mode then keeps for a whole path period.

Trim range short at the fast corner
-----------------------------------

The first trim deck, which switches the extracted array with its followers, trim banks and bias
generator from bench sources, read 3.06 dB from trim code 0 to code 15 at tt, 3.23 dB at ss and
2.90 dB at ff with the 20 fF unit, against the plan's 3 dB. The array's block deck had read 3.2 to
3.5 dB with a 15 fF stand-in for the follower's gate and nothing behind it. The unit is now 24 fF,
with the other three bits scaled to 48, 96 and 192 fF and their bottom-plate estimates with them,
and the trim bench reads 3.58, 3.73 and 3.39 dB with steps of at most 0.33 dB. At code 0 the unused
capacitors are shorted onto the bus, so only their bottom plates (about 0.5 fF more a bus) reach
the gain in use.

Model offset spurs 6 dB low
---------------------------

The model took each offset spur as ``|O_k| |Hout(10k MHz)|``, half the held output's one-sided
line, against the tone's one-sided amplitude, and its own test expected the same figure. One path high
by e puts e/4 at every 10k MHz, k = 4 included, because the held output is continuous and its
40 MHz line is no Nyquist bin. The model bench at ff (schematic blocks with the extracted array,
offsets from the test-mode run of 0dcecff) gave a worst spur of -49.4 dBc, and -43.4 dBc at
20 MHz with the one-sided amplitude. A test now holds the model to the spur measurement on a
synthetic held stream with one path offset, within 0.01 dB at every k.

Stale samples after a reset
---------------------------

Every bench released RST_N from 25.0 to 25.1 ns, as CLK rose, and the flow kept the release out
of timing. The release reached the sequencer about 0.1 ns before SCLK rose, so the whole-tap runs
took that edge as the sequencer's first. After a release the sequencer read each path as soon as the delay code reached it, so the
first reads came from paths charged before the reset. RST_N now passes a two-flip-flop
synchroniser, and a slot stays muted, with the bus held in reset as at code 0, until the path
that it reads has been charged since the release. The harness releases RST_N at 9.375 ns, in the
first low phase of the clock, so the sequencer's first slot begins at 37.5 ns and path p is
charged in slot 3 + p + 8k, one slot later than before. The model bench's test-mode run moved its
test pins and its second input step one slot later to follow.

The later start moves the model bench's per-path readings by up to 0.6 mV and 0.06 dB, because the
in-use windows from 200 ns on still carry part of the start-up and each path now sits one slot
further along it. The table gives the model bench at tt (schematic blocks, extracted array) on
0dcecff and after the change, with the offset spur at the one-sided amplitude in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - 0dcecff
     - after
   * - Test-mode reading less own gain in use, worst path (dB)
     - 0.038
     - 0.052
   * - Model less tone at the trimmed code (dB)
     - 0.002
     - 0.007
   * - Model worst offset spur (dBc)
     - -46.7
     - -44.1
   * - Model mean group delay less (d - 1/2) T (ns)
     - 2.764
     - 2.805
   * - Model group-delay ripple, worst code (ns)
     - 0.132
     - 0.141

The gap bench's window (0.1 to 0.2 us, delay code 7) now holds the last muted slots after the
release, in which the charge window opens 15 to 20 ps earlier against the enables than in a slot
that reads, as at code 0. The gap rows at ss read 0.234 ns at 1.98 V (0.245 ns on 0dcecff) and
0.730 ns at 85 C (0.736 ns), with the least margin in the last muted slot at 1.98 V. The reading
slots of the same run keep 0.239 to 0.247 ns.

The reset bench (tt, delay code 7) charges every path at +100 mV, asserts RST_N and releases it
with the input at -100 mV. With the previous sequencer it counts 5 output slots after the release
at the earlier level (142 mV) before the first fresh one, 91 ns after the release. With the
synchroniser and the muting it counts none, and the first fresh slot follows 116 ns after the
release.

The flow now times the release. rst_n reaches only the synchroniser, and its recovery and removal
checks take a release in the low phase of the clock, at most 4.25 ns after the falling edge
(2.44 ns of recovery slack at ss_n40C_1v60). The synchroniser's output releases every other
flip-flop and is timed from the clock like any other path. The worst slack at the slow corner
went from 0.267 ns (setup, a charge enable) to 0.085 ns (removal at a static pin's first
flip-flop), and at the fast corner from 0.063 to 0.057 ns (setup, mute), with no routing
violation. The clock net carries three more flip-flops, 98.8 and 113.6 fF at the slow and fast
corners against 90.3 and 103.9 fF.

A delay code of 9 simulated
---------------------------

`signoff sim` of the tone bench at delay code 9 ran for 268 s and passed the gain row, with 3.6 V
on DELAY2 while the sequencer ran code 5. The harness now stops ngspice before the run with an
error that names any delay code outside 0 to 7 or trim code outside 0 to 15, or one that is not
a whole number, and the model bench's command runs check the codes that they are handed in the
same way. The gap bench at code 9 now stops in about 10 s. A missing PDK_ROOT gave a Magic error
that did not name it, and every make target that needs the kit now stops with a message that does.

Offset spur from the read drive beside INP
------------------------------------------

In the extracted array INP coupled 12.8 fF to RDB3, the last drive track of the upper group, which
ran beside it along the whole channel, while every other drive coupled at most 0.92 fF to INP and
RDB3 coupled 0.72 fF to INN. RDB3 rises at the sampling edge of path (d + 3) mod 8, so that path's
differential sample, and with it the output, sat 3.9 to 6.5 mV off the others. The tone bench at ff,
delay code 1, read the worst offset spur of 10 to 40 MHz at -42.7 dBc, inside the band. The drive
tracks also ended at their last drop, so a drop of BUSP crossed fewer of them than a drop of BUSN,
and the two buses took up to 0.26 fF apart from one drive.

INP and INN now lie between a VSS shield track and VREF, each with the same neighbours. BUSP and
BUSN share one line of the channel, each in its own half, and every drive and supply track runs the
whole width of the channel, as far past the BUSP reset gate as past the BUSN one. The extracted array
then couples at most 0.72 fF from any drive to INP or INN, and each drive couples equally to the two
buses within 0.001 fF. A test reads the extraction and holds both rules. The runs below are
`signoff sim` tone runs on the extracted array of commit 0dcecff (before) and of the shielded
channel (after).

.. list-table::
   :header-rows: 1

   * - Tone bench, extracted array
     - Gain (dB)
     - HD3 (dBc)
     - Offset spur (dBc)
   * - tt, delay code 4, before
     - 2.862
     - -54.4
     - -46.1
   * - tt, delay code 4, after
     - 2.802
     - -59.6
     - -65.5
   * - ff, delay code 1, before
     - 2.447
     - -51.7
     - -42.7
   * - ff, delay code 1, after
     - 2.378
     - -68.0
     - -63.7

The kick had also been the largest part of HD3 at ff. The gain fell by 0.06 to 0.07 dB because BUSP
now has a VSS track on both sides at the same spacing as BUSN, which adds 3.9 fF to BUSP.

Latency at slow transistors and 85 C
------------------------------------

At slow transistors, 1.62 V and 85 C the delay bench read a mean group delay 3.983 ns past
(code - 1/2) x 12.5 ns at delay code 7 and 3.922 ns at code 1, against the specification's 4 ns.
Tone runs with the follower outputs, buses and clock-driver nodes saved split the latency (phase
delay of the 5 MHz tone less the nominal delay) at delay code 7 into the lag of the held sample
behind the clock edge, the window opening t2, and the read and output follower after it.

.. list-table::
   :header-rows: 1

   * - Slow transistors, 1.62 V, code 7 (ns)
     - -40 C
     - 85 C
   * - Phase delay of the input follower's output
     - 0.633
     - 0.789
   * - Lag of the sample read on the bus
     - 0.206
     - 0.508
   * - t2 (charge window opening)
     - 2.180
     - 2.337
   * - Output step (t2, read and output follower)
     - 2.965
     - 3.220
   * - Latency
     - 3.250
     - 3.816

From -40 to 85 C the sample's lag grew by 0.30 ns, because the input follower runs near weak
inversion, where its gm at a fixed current falls with temperature, and t2 grew by 0.16 ns, because
the long lvt nfet of the gap timer slows when hot while the sequencer's clock-to-output hardly
moves. The gap margin there was 0.74 ns, against 0.25 ns at slow transistors and 1.98 V. Four
changes were tried, each in one tone run at 85 C on the extracted array.

.. list-table::
   :header-rows: 1

   * - Change
     - Latency (ns)
     - HD3 (dBc)
     - Kept
   * - None
     - 3.816
     - -65.1
     - reference
   * - Input follower at 1.5 times the width and current (450 uA)
     - 3.647
     - -65.3
     - yes
   * - Input follower at twice the width and current (600 uA)
     - 3.546
     - -67.2
     - no, 1.1 mW more
   * - Twice the follower, output gate switches closed with the read gates
     - 3.491
     - -59.4
     - no, 0.1 dB of gain lost for 0.06 ns
   * - Twice the follower, charge window closed two gates after the clock edge
     - 3.446
     - -59.4
     - no

The gap timer's lvt ramp now shares its discharge with four bias mirror units (20 uA), which are
steady with temperature and supply, and its length went from 9 to 10 um to hold the gap at 1.98 V.
With the 1.5 times follower the gap margin at slow transistors and 85 C fell from 0.74 to 0.31 ns
and rose from 0.245 to 0.261 ns at 1.98 V, t2 at 85 C fell from 2.34 to 1.91 ns, and the latency
to 3.21 ns. The delay bench at the same crossing then read 3.440 ns at delay code 7, against
3.983 ns before. HD3 at that crossing moved from -65.1 to -53.2 dBc with the shorter gap, and the
15 and 25 MHz images of the tone rose with it, so part of it is a path-dependent gain error whose
cause has not been found. A ramp with a 60 um res_high_po in place of the mirror gave -51.8 dBc
with a gap margin of 0.13 ns and was not kept. At the locked corners the tone bench then read HD3
of -74.5 and -62.2 dBc at tt (delay codes 1 and 7), -58.9 and -56.6 dBc at ss and -57.3 and
-60.4 dBc at ff, where ff, delay code 1, had read -68.0 dBc with the shielded channel alone. The
supply power at tt rose from 2.53 to 3.08 mW, and the gap margins of the locked corners fell to
0.72, 0.43 and 0.81 ns at tt, ss and ff.

Charge tolerance at the slow corner
-----------------------------------

Most time points of a whole-tap run fall within 2.5 ns of the clock's two edges, where the step is
set by the truncation error of small charges, the gates of the logic and of the path switches. A
charge tolerance (chgtol) of 5e-14, five times the default, therefore nearly halved the time points,
and with bypass it cut the tone bench to about 0.43 of its time. At tt it moved no tone figure by
more than the spread between settings that should not matter. At ss, delay code 7, it set HD3. The
table gives the tone bench of commit 0dcecff (extracted array, schematic blocks, 0.7 us run) with
each setting, in plain ngspice runs of the deck that signoff wrote.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt gain (dB)
     - tt HD3 (dBc)
     - tt gap margin (ns)
     - tt time points
     - ss gain (dB)
     - ss HD3 (dBc)
     - ss gap margin (ns)
   * - default
     - 2.864
     - -56.5
     - 0.855
     - 10456
     - 3.156
     - -59.4
     - 0.616
   * - default, 0.49 ns step cap
     - 2.866
     - -55.2
     - 0.838
     - 10302
     -
     -
     -
   * - bypass (now)
     - 2.868
     - -57.5
     - 0.850
     - 10237
     - 3.164
     - -60.0
     - 0.618
   * - chgtol 5e-14
     -
     -
     -
     -
     - 3.174
     - -51.8
     - 0.646
   * - chgtol 5e-14, bypass
     - 2.872
     - -56.6
     - 0.836
     - 5925
     -
     -
     -
   * - chgtol 2e-14, bypass
     -
     -
     -
     -
     - 3.152
     - -56.2
     - 0.611
   * - chgtol 1e-13
     - 2.857
     - -50.8
     - 0.770
     - 5125
     -
     -
     -

The ss default is signoff's own run. The same deck gives slightly different figures under signoff
and in plain ngspice (at tt, default: 2.862 dB, -54.4 dBc and 0.846 ns under signoff), by about as
much as the step cap moves them, so settings are compared within one of the two.

The channel charge of a charge gate is about 20 fC, under the looser tolerance, so the tolerance
reaches the sampling edge itself. The same setting moved the gap bench at ss, 1.98 V, from 0.245 to
0.231 ns, against 0.247 and 0.249 ns with a truncation tolerance of 1e-3 or a charge tolerance of
1e-15. On the delay bench with full-scale tones at ss, code 7, it moved the mean delay error from
3.420 to 3.477 ns and the floor from 36 to 55 uV. The whole-tap benches keep the default charge
tolerance and use bypass alone, which costs about 30 % less time on the same points. Bypass moved
the model bench's test-mode readings of single paths by up to 0.05 dB at tt (testmode_error_db from
0.038 to 0.068 dB, against the 0.1 dB row), so the model's whole-tap runs go without it, and so does
the gap bench, whose margin at 1.98 V lies within 0.05 ns of the limit. A 0.25 ns or 2 ns step cap,
vntol 1e-5, xmu 0.45 and gear integration each took more iterations than the default.

Tone record of one period
-------------------------

The tap's output repeats every 200 ns, one period of the 5 MHz tone and two path periods, so a
record of one period was tried in the tone bench. In the run of commit 0dcecff at ss, delay code 7
(default solver), HD3 read -56.8 dBc over 0.3 to 0.5 us, -61.5 dBc over 0.4 to 0.6 us and -60.7 dBc
over 0.5 to 0.7 us, against -59.4 dBc over the 0.4 us window from 0.3 us, while the gain stayed
within 0.005 dB of 3.156 dB. The spread is no start-up transient. The held output of one slot
differs from the same slot 200 ns later by 0.2 to 1.2 mV in no order through the whole run, which
is the solver's own noise, and a record half as long averages it over half as many samples. The
tone bench therefore keeps its 0.4 us window from 0.3 us.

Delay bench tones at full scale
-------------------------------

With tones of 5 mV a side the group-delay ripple read the solver's noise floor, as the zigzag of the
previous notes showed. Each of the seven tones is now 26 mV a side. Their phases start from
Schroeder's and were moved to lower the peak of the sum, which reaches 193 mV of the 200 mV that the
400 mVpp differential full scale allows (crest factor 1.98). The bench prints the floor beside the
ripple (floor_uv), the rms of the output's one-sided amplitudes in the bins below 40 MHz that hold
no tone, no image of a tone about any multiple of the 10 MHz path rate and no multiple of the path
rate itself. On the 625 kHz grid these are the bins at 5, 15, 25 and 35 MHz. The bench also prints
each tone's phase delay (pd_..._ns).

.. list-table::
   :header-rows: 1

   * - Run (schematic blocks, extracted array)
     - Ripple (ns)
     - Delay error (ns)
     - Floor (uV)
     - Tone at the output (mV)
   * - tt, code 4, 5 mV tones, commit 0dcecff
     - 0.508
     - 2.920
     - 28
     - 12.5 to 14.0
   * - tt, code 4, 26 mV tones
     - 0.477
     - 2.864
     - 41
     - 65.2 to 72.6
   * - ss, code 7, 26 mV tones (record from 0.25 us)
     - 0.355
     - 3.420
     - 36
     - 67.6 to 75.4

The floor of the first run is computed from its raw file with the same bins. The floor rose by
about 45 % with five times the tones, so the phase noise of a tone fell from about 2 mrad to about
0.6 mrad. The delay error moved by 0.056 ns. The old floor alone accounts for about 0.02 ns of that,
and the rest was not split between the larger tones and bypass, which came in the same step.
The ripple at tt, code 4, did not fall with the floor. The group delay of the six pairs (46.50,
46.47, 46.80, 47.09, 46.69 and 46.14 ns) is now a smooth hump with its top near 10 MHz, no zigzag,
so about 0.48 ns of ripple there is the transistors' own response and not noise. The model gives
0.13 to 0.14 ns over the same band.

Single tones of the delay bench
-------------------------------

With 5 mV and 20 mV tones the phases at 3.125 and 8.125 MHz sat about 5 mrad off a smooth curve at
ff, delay code 7. `make single-tones` runs the delay bench and each of those two tones alone at that
corner, at the level of each of the delay bench's tones, and prints each tone's phase delay, so that
a residual that the other tones cause can be told from the tap's own. At tt, delay
code 4 (schematic blocks, extracted array), the single tones gave phase delays of 46.287 ns at
3.125 MHz and 46.542 ns at 8.125 MHz, against 46.337 and 46.520 ns for the same tones among the
seven, 1.0 and 1.1 mrad apart, against a floor of about 0.6 mrad. At that setting the other tones
leave no residual of the size seen at ff.

`make single-tones` at commit 702d8e2 (ff, delay code 7, 32 mV a side, schematic blocks and
extracted array) gave 83.378 ns at 3.125 MHz and 83.869 ns at 8.125 MHz. The eight-tone bench of
the same run read phase delays of 83.111, 83.375, 83.676 and 83.919 ns at 1.25, 3.75, 6.25 and
8.75 MHz, and 83.80 to 83.78 ns above. Read between its tones, that bench gives about 83.31 and
83.86 ns at the single tones' frequencies, within 1.4 and 0.5 mrad of them. The phase delay itself
rises by 0.8 ns from 1.25 to 8.75 MHz and then stays flat, so the group delay of the 6.25 to
8.75 MHz pair sits about 0.8 ns above the pair above it with single tones too. The ripple that the
row reads at ff, code 7 (0.70 ns) is therefore the tap's own response and not a residual of the
other tones. The model, whose response comes from the charge path's time constant and the held
output, gives 0.17 ns there, and the part of the circuit that bends the phase between 1 and 9 MHz
has not been found.

Delay bench record on a coarser grid
------------------------------------

The delay bench was the largest share of a sign-off run (eleven runs of 1.9 us), and its 1.6 us
record was set by the 625 kHz grid that kept seven tones off one another's path-rate images. With
INP and INN shielded, the drawn array's own images lie near -70 dBc (differential spread of 0.23 to
0.25 %), so a tone on another tone's image moves that tone's phase by about 0.3 mrad, or a few tens
of picoseconds of group delay over a 2.5 MHz pair. The bench now holds eight tones at the odd
multiples of 1.25 MHz (1.25 to 18.75 MHz, 2.5 MHz apart) in a 0.8 us record after 0.3 us, each 32 mV
a side, with the peak of the sum at 193 mV. No tone lies on its own image, and the third harmonic of
a 64 mV tone (about -80 dBc) is left out of the plan's rules. The floor bins are now the even
multiples of 1.25 MHz that are not multiples of 10 MHz, which carry the even-order products of the
tones, so the floor reads about three times the old plan's odd multiples of 5 MHz.

The table compares the two plans on the same circuits (commit ecc4284 for the 625 kHz plan, the
same circuits with the new plan), schematic blocks and extracted array, `signoff sim` one run each.

.. list-table::
   :header-rows: 1

   * - Run
     - Ripple, 625 kHz plan (ns)
     - Ripple, 1.25 MHz plan (ns)
     - Delay error, 625 kHz plan (ns)
     - Delay error, 1.25 MHz plan (ns)
     - CPU time a run (s)
   * - tt, code 4
     - 0.492
     - 0.488
     - 2.586
     - 2.655
     - 308 and 189
   * - ff, code 7
     - 0.510
     - 0.698
     - 2.580
     - 2.578
     - 332 and 183

At ff, code 7 the new plan reads 0.19 ns more ripple, a zigzag around the 8.75 MHz tone, which is
the 10 MHz image of the 1.25 and 11.25 MHz tones. The old plan also zigzagged around its 8.125 MHz
tone there (84.34 and 83.52 ns on either side). The other settings of the new plan at one run each
read 0.195 (tt, code 1), 0.489 (tt, code 7), 0.194 (ss, code 1), 0.406 (ss, code 7) and 0.308 ns
(ff, code 1). The row keeps at least 0.30 ns of margin, and the reading errs high rather than low.
The single-tone runs at 3.125 and 8.125 MHz keep their own 1.6 us record.

Cost of the sign-off
--------------------

The sign-off of commit 0dcecff cost about 285 CPU minutes on a slow machine of the project's kind, and
the aim is at most half of that, measured bench by bench against 0dcecff on the same machine at the
same time and weighted by each bench's runs in a sign-off run. Most of a whole-tap run's time goes
to the clock's and the enables' edges: the tone bench at tt takes about 10 500 time points for
0.7 us, a quarter of them rejected, with about six Newton iterations a point and three quarters of
the time in device evaluation. The attempts so far:

1. A looser charge tolerance (5e-14) nearly halved the time points but set HD3 at ss, code 7 at
   -51.8 against -59.4 dBc, and still -56.2 dBc at 2e-14. Not kept.
2. A tone record of one period (0.2 us) read HD3 from -56.8 to -61.5 dBc over different windows of
   one ss run, against -59.4 dBc over 0.4 us. Not kept.
3. A cap on the time step (0.25 or 2 ns), vntol 1e-5, xmu 0.45, Gear integration and a larger
   itl4 each took more iterations. Not kept.
4. Bypass in the whole-tap benches, but not in the gap bench or the model bench's decks, where it
   moved the gap margin at 1.98 V and single paths' test-mode readings. Kept: about a quarter of a
   tone run on the same circuits.
5. The delay bench on eight tones at the odd multiples of 1.25 MHz in a 0.8 us record (Delay
   bench record on a coarser grid). Kept: 0.54 of the old delay run.

The side-by-side run of commit 702d8e2 against 0dcecff gives a weighted ratio of 0.81 (README, Cost
of the sign-off). The new rows add runs (the offset spur at code 4 at ss and ff, the latency at slow
and hot, the reset bench), and a tone, spur and model run of the present circuits cost 0.83, 0.84 and
1.02 of the old ones, where the tone bench on the cost changes alone had read 0.70. The side-by-side
ratios scatter by about 15 % (the same trim deck read 0.83 on both trees once). The tester and held
benches, which read production test and hold its trim code, bring the weighted ratio to 0.88. The
aim of 0.5 is not met and stays on signoff/pending. What is left to
try: start values for the held plates, so that the windows can start before 0.3 us (the first
charges pull VREF down by about 29 mV for one path period today); a test-mode run that reads each
path over a few slots rather than a path period, which would halve the model bench; and fewer edge
breakpoints a slot.

Test-mode reading straight after a change of level
--------------------------------------------------

Production test was documented to average one path period from the first read of the tested
path's new sample at each of two DC levels. On the tester bench (path 4, delay code 4, extracted
array) that period read 0.318 dB below the path's own DC gain in use at tt and 0.354 dB at ff. The
first read after the tested path's charge follows a bus reset, but the output follower's held gate
still carries the level of the period before, and the step came out 3.6 % short at tt, so each
level kept about 1.8 % of the other. Test mode keeps that read for the whole period, while in use
the same term lasts one slot and a DC input never shows it. The model bench's sweeps did not see it,
because each of their periods follows a read at its own level. Readings of all eight paths taken
the documented way at ff, 27 C and 1.8 V led the trim search to code 4, and the tap then read
1.330 dB at -40 C and 1.62 V against at most 1.3 dB (held bench on those readings).

Production test now averages the second path period after each change of level, which reads
0.044 dB (tt) and 0.063 dB (ff) below the gain in use, and the trim search takes the eight paths
from the two sweeps of the model bench. At ff, 27 C and 1.8 V the search then picks code 5, and
the tap reads 1.097 dB at -40 C and 1.62 V. The circuit is unchanged. The figures before the
change are `signoff sim` runs of commit 041f0a4, and those after it come from the sign-off run of
commit 3ea921e, all with the extracted array.
