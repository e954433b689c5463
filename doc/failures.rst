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

Group delay from neighbouring tones
-----------------------------------

The first tone plan of the delay bench had neighbours only 312.5 kHz apart (38, 39 and 40 times
the grid). A phase error of 3 mrad between such neighbours reads as 1.5 ns of group delay. The
tones are now at least 1.25 MHz apart (1, 5, 9, 13, 17, 21, 25, 29, 36, 40, 44, 50, 54, 58 and 62
times 312.5 kHz) and still clear of one another's 10 MHz images. The tone plan changed in the
same step as the bus reset, so its own share of the earlier ripple was not measured apart.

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
brought ff to 0.088 dB, at a cost of 0.02 dB of gain in use. That change belongs to the clock
drivers and is not in this revision, so the row stays pending.
