Crossed corners
===============

The locked corners pair slow transistors with the lowest supply, the cold end and high resistors
and capacitors (ss), and fast transistors with the highest supply, the hot end and low resistors
and capacitors (ff). The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the
crossings below, where the timing of the clock drivers, the headroom of the followers and the
balance of MIM capacitance against switch resistance move in other directions. They are run
outside CI by ``make corners`` and leave the locked corners as they are.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - R and C
     - tlogic (ns)
   * - ss_n40C_1v98
     - ss
     - 1.98
     - -40
     - high
     - 0.58 (ss_n40C_1v76)
   * - ff_85C_1v62
     - ff
     - 1.62
     - 85
     - low
     - 0.32 (ff_100C_1v65)
   * - ss_85C_1v62
     - ss
     - 1.62
     - 85
     - high
     - 0.78 (ss_100C_1v60)
   * - ss_rc_low
     - ss
     - 1.62
     - -40
     - low
     - 0.75 (as ss)
   * - ff_rc_high
     - ff
     - 1.98
     - 85
     - high
     - 0.24 (as ff)

tlogic is the slower of the rise and fall clock-to-output arcs of sky130_fd_sc_hd__dfrtp_1 at
10 fF in the named Liberty of the kit, the nearest that the kit has. No Liberty of the kit lies at
1.98 V for slow transistors, so the one at 1.76 V stands in, which makes the logic slower than it
would be there. Every bench still gives d_cosim tseq = 1.8 × tlogic.

Runs
----

The block decks in bench/blocks/ are plain ngspice decks that take their corner from a section of
bench/blocks/corners.lib, which includes the kit's model files the way the sign-off tool does.
``make corners`` copies each deck with the crossed section named and runs it from the project's
root. The whole tap's tone bench runs at delay code 7 through
``signoff sim bench/crossed.toml tone --corner NAME --at code=7``, where bench/crossed.toml lists
the same crossings as corners of its own and is never run by CI. Every figure below comes from
these runs on the schematic netlists with their estimated wire, junction and bottom-plate loads.
None is extracted.

Results
-------

Whole tap, tone bench at delay code 7 (``signoff sim bench/crossed.toml tone``):

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - hd3_dbc
     - gap_margin_ns
     - held_plate_mv
     - tail_headroom_mv
     - pullup_headroom_mv
     - power_mw
   * - ss_n40C_1v98
     - 2.58
     - -78.1
     - **-0.100**
     - 33
     - 74
     - 671
     - 2.62
   * - ff_85C_1v62
     - 1.16
     - -73.6
     - 0.709
     - 200
     - 236
     - 492
     - 2.13
   * - ss_85C_1v62
     - 1.48
     - -65.7
     - **0.185**
     - 82
     - 97
     - 411
     - 2.07
   * - ss_rc_low
     - 1.72
     - -61.6
     - 0.450
     - 36
     - 66
     - 353
     - 1.97
   * - ff_rc_high
     - 1.83
     - -64.9
     - 0.404
     - 218
     - 260
     - 795
     - 2.76

Block decks (``make corners``, plain ngspice). The array deck reads the stacked step gain at trim
code 0 against the ideal 2 and the gain lost over the whole trim range. The switch deck reads the
on resistance of a charge, read and reset gate at 0.55 V. The clock-driver deck reads the gap
margin with estimated gate loads and counts wrong charge, read and reset windows over four
sequences. The followers deck reads the largest input follower overdrive and the least
Vds - Vdsat of the input tails and the output pull-ups.

.. list-table::
   :header-rows: 1

   * - Corner
     - step gain (dB)
     - trim range (dB)
     - charge, read, reset gate (ohm)
     - gap margin (ns)
     - window errors
     - overdrive (mV)
     - tail, pull-up margin (mV)
   * - ss_n40C_1v98
     - -1.22
     - 3.51
     - 68, 289, 102
     - **0.155**
     - 0, two paths charge in test mode
     - 80
     - 99, 637
   * - ff_85C_1v62
     - -1.44
     - 3.21
     - 136, 547, 204
     - 0.711
     - 0
     - not run
     - not run
   * - ss_85C_1v62
     - -1.27
     - 3.26
     - 183, 769, 276
     - 0.244
     - 0
     - 134
     - 115, 374
   * - ss_rc_low
     - -1.52
     - 3.18
     - 123, 557, 185
     - 0.467
     - 0
     - 76
     - 83, 307
   * - ff_rc_high
     - -1.14
     - 3.53
     - 86, 339, 130
     - 0.409
     - 0
     - 165
     - 289, 753

At ff_85C_1v62 the followers deck stopped at 0.54 us (time step too small at the pulse sources of
its bus stand-in), so its figures there are not given. The charge-settling figures of that deck
are left out of the table. With kit switches in its path stand-in, the 0.2 mV band is crossed
again late in the window (11.0 ns for the falling step at tt), which was not traced.

Findings
--------

Every crossing samples, holds and reads, and HD3 stays at -61.6 dBc or below. The findings are the
following.

- The gap between the sequencer's enables and the window opening shrinks when slow transistors
  run at the highest supply or hot. The whole tap reads -0.100 ns at ss_n40C_1v98, so the enables
  move after the window has opened, and 0.185 ns at ss_85C_1v62 against the 0.2 ns of the
  project's gap row. The clock-driver deck agrees in direction, and at ss_n40C_1v98 it sees a
  second path charge in test mode. The gap timer of the clock drivers speeds up with supply and
  temperature more than the logic does. Both cases are rows of the project's own
  (gap_margin_slow_high_supply and gap_margin_slow_hot, on the short gap bench, -0.089 and
  0.191 ns) and stand in the pending list. Lengthening the gap ramp's pfet from 1.25 to 2 um in a
  trial copy of the clock drivers gave 0.253 ns at ss_n40C_1v98, but moved t2 by about 0.75 ns at
  the locked slow corner, which the delay row's latency can't bear, so the timer itself must
  track the supply.
- Fast transistors at the lowest supply give the least gain of any corner, 1.16 dB at delay
  code 7 against the 1 dB row. Shorting the unused trim capacitors onto the bus and the keeper on
  the middle node cost 0.08 dB of gain at ff (1.61 to 1.53 dB at delay code 7).
- The least plate voltage, 33 mV at ss_n40C_1v98 and 36 mV at ss_rc_low, stays above ground.
- The input follower's overdrive reaches the plan's 80 mV at ss_n40C_1v98 and exceeds it only
  where the transistors are hot or fast, where the tails keep at least 115 mV of margin.
