Crossed corners
===============

The locked corners pair slow transistors with the lowest supply, the cold end and high resistors
and capacitors (ss), and fast transistors with the highest supply, the hot end and low resistors
and capacitors (ff). The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the
crossings below, where the timing of the clock drivers, the headroom of the followers and the
balance of MIM capacitance against switch resistance move in other directions. They are run
outside CI by ``make corners`` and leave the locked corners as they are.

``make corners`` also runs the delay bench at slow transistors, 1.62 V and 85 C, codes 1 and 7,
where the latency is longest.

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
these runs. In the tone runs the path array is its extracted layout (bench/crossed.toml names it as
the models configuration does) and the other blocks are their schematics; the block decks use
the schematics.

Results on the present design
-----------------------------

One ``make corners`` run at commit 702d8e2, whose circuits and benches are those of the sign-off run
of commit 73fae1f, one run at a time beside other work on the machine. The whole tap's tone bench at
delay code 7, extracted array:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - hd3_dbc
     - offset_spur_dbc
     - latency_ns
     - gap_margin_ns
     - held_plate_mv
     - tail_headroom_mv
     - pullup_headroom_mv
     - power_mw
   * - ss_n40C_1v98
     - 3.12
     - -55.7
     - -64.3
     - 2.24
     - 0.264
     - 85
     - 83
     - 675
     - 3.36
   * - ff_85C_1v62
     - 2.21
     - -59.7
     - -65.0
     - 2.72
     - 0.799
     - 250
     - 245
     - 493
     - 2.77
   * - ss_85C_1v62
     - 2.91
     - -52.8
     - -67.4
     - 3.23
     - 0.299
     - 129
     - 104
     - 416
     - 2.68
   * - ss_rc_low
     - 2.68
     - -58.5
     - -66.8
     - 2.87
     - 0.432
     - 77
     - 74
     - 353
     - 2.58
   * - ff_rc_high
     - 2.63
     - -64.7
     - -58.9
     - 2.48
     - 0.808
     - 272
     - 272
     - 799
     - 3.62

The delay bench at slow transistors, 1.62 V and 85 C, extracted array:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - gd_ripple_ns
     - delay_error_ns
     - floor_uv
     - gap_margin_ns
   * - ss_85C_1v62
     - 1
     - 0.294
     - 3.251
     - 93
     - 0.293
   * - ss_85C_1v62
     - 7
     - 0.676
     - 3.380
     - 66
     - 0.292

Every row that the sign-off holds is met at these crossings, with the gap margin at least 0.264 ns
(ss_n40C_1v98) against 0.2 ns, HD3 at most -52.8 dBc (ss_85C_1v62) against -46 dBc, the offset spur
at most -58.9 dBc (ff_rc_high) against -55 dBc and the delay error at most 3.38 ns against 4 ns. The
block decks ran at every crossing. The followers deck at ss_85C_1v62 printed all its figures, but
its log also holds ngspice's "incomplete or empty netlist ... no simulations run" and lacks the
closing note of the other crossings, so ``make corners`` counts it as failed and ended in error. Its
cause was not traced, and the row corners_followers_ss_85C on signoff/pending holds it. The block
decks' margins in the tables below were not updated from this run.

Results at commit 7d0ed12
-------------------------

The figures below are from one ``make corners`` run at commit 7d0ed12, whose circuits are those of
the sign-off run of commit 1c365e1, one deck at a time. In that run the clock-driver deck still
timed its muted run, whose failed measures (no reset edge to find) made ``make corners`` end in
error; the deck times only the runs that read since commit 1c365e1, and its error counts are
unchanged by that.

Whole tap, tone bench at delay code 7, extracted array (``signoff sim bench/crossed.toml tone``):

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
     - 3.21
     - -59.2
     - 0.243
     - 71
     - 79
     - 670
     - 2.70
   * - ff_85C_1v62
     - 2.28
     - -53.8
     - 1.104
     - 248
     - 241
     - 490
     - 2.22
   * - ss_85C_1v62
     - 3.00
     - -53.6
     - 0.736
     - 117
     - 101
     - 406
     - 2.16
   * - ss_rc_low
     - 2.80
     - -50.9
     - 0.622
     - 67
     - 70
     - 349
     - 2.06
   * - ff_rc_high
     - 2.73
     - -57.6
     - 0.928
     - 268
     - 267
     - 791
     - 2.87

Block decks (``make corners``, plain ngspice). The switch deck reads the on resistance of a
charge, read and reset gate at 0.55 V. The clock-driver deck counts wrong charge, read, gap and
reset states over four sequences (delay codes 1, 7 and 0, and test mode at code 3 with TPATH 5)
and reads the gap margin with estimated gate loads. The followers deck reads the least
Vds - Vdsat of the input tails and the output pull-ups.

.. list-table::
   :header-rows: 1

   * - Corner
     - charge, read, reset gate (ohm)
     - clock-driver errors
     - gap margin (ns)
     - tail, pull-up margin (mV)
   * - ss_n40C_1v98
     - 68, 289, 102
     - 0
     - 0.42
     - 99, 632
   * - ff_85C_1v62
     - 136, 547, 204
     - 0
     - 1.33
     - 258, 417
   * - ss_85C_1v62
     - 183, 769, 276
     - 0
     - 1.01
     - 115, 350
   * - ss_rc_low
     - 123, 557, 185
     - 0
     - 0.92
     - 83, 298
   * - ff_rc_high
     - 86, 339, 130
     - 0
     - 1.11
     - 290, 742

Findings
--------

Every crossing samples, holds and reads, the gain is at least 2.28 dB and HD3 at most -50.9 dBc,
every held plate stays at least 67 mV above ground, and the gap margin of the whole tap is at
least 0.243 ns.

- In the first cut the gap between the sequencer's enables and the window opening shrank when
  slow transistors ran at the highest supply or hot: -0.100 ns at ss_n40C_1v98 and 0.185 ns at
  ss_85C_1v62 in the whole tap. The pfet ramp of the gap timer ran twice as fast at 1.98 V as at
  1.62 V. A long nfet_01v8_lvt ramp now sets t2, and the two crossings are held by the project's
  rows gap_margin_slow_high_supply and gap_margin_slow_hot (gap bench at ss with the crossing's
  supply or temperature): 0.245 ns and 0.743 ns in `signoff sim` runs on the extracted array.
- The lowest gain, 2.28 dB, is at fast transistors hot at the lowest supply (1.16 dB in the first
  cut, before the output follower's gate was held through the reset).
- The clock-driver deck counted one wrong reset state in its test-mode run at the three slow
  crossings. Traced to slot 2, the first slot in which the codes have passed the sequencer's two
  flip-flops: the sequencer's MUTE output falls tseq after that slot's clock edge, and the clock
  drivers hold the bus reset while MUTE is high, so the reset of that one slot lasts until about
  1.1 ns (1.04 ns of tseq at ss_n40C_1v98), past the deck's check point in the middle of the
  reset, and is over by the check 7 ns into the slot. This happens once, as the tap leaves the
  muted state, in which the output carries no sample; the deck expected a test-mode slot with no
  reset from the first slot on. The deck no longer judges the middle of
  slot 2's reset, and still checks every level in the window of that slot, where no error is
  found at any crossing.
- The followers deck aborted at ff_85C_1v62, ss_85C_1v62 and ff_rc_high with a time step too
  small, which ngspice laid at a pulse source of the settling fixture but which followed the
  kit's deep n-well diodes of the input followers: without the fixture's own follower the deck
  ran, and with the KLU solver the stall moved into one of those diodes. The deck now runs on KLU
  with a truncation tolerance of 1, which runs at every crossing and moves the margins at the
  crossings that ran before by at most 3 mV.

The clock-driver and followers figures in the table above are from the two decks rerun alone at
every crossing after these two changes (plain ngspice, two runs at a time, at the commit
that made them); the other columns are from the ``make corners`` run named above.
