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
134), for about 1.5 times more. The whole tap still simulates at only about 0.24 us per CPU
minute at ss, a third of the plan's figure, and this stays open (README, Run time).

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

Offset spurs and the Newton tolerance
-------------------------------------

The spur bench's figures at tt, delay code 7, moved with the solver setting of the transient
benches (Newton tolerance in the tone bench's HD3). With reltol 2e-3 and trtol 1 mismatch sample
1 read an image of -57.7 dBc and an offset spur of -67.2 dBc, and sample 2 -58.4 and -68.7 dBc.
With reltol 1e-4 and trtol 40 they read -60.6 and -64.4 dBc, and -58.7 and -60.4 dBc. An offset
spur near -60 dBc comes from a path offset near 1 mV, below the 2 mV that a Newton tolerance of
2e-3 allows on a node near 1 V. The image row's worst sample in the sign-off run (-56.6 dBc,
sample 7) has not been rerun.
