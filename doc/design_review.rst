Design review
=============

The plan of the tap was reviewed before design work by reviewers who had only the specification
and the plan. Each finding names a failing case that the reviewers worked through by hand, the
fix that the plan took, and the run or test that covers it. A second reading of the plan found
R8. Results are from schematic simulations of the whole tap with the sequencer in the loop
(`signoff sim` or `signoff run` as named), unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - Test mode reset the bus only before the tested path's read while use resets it in every
       slot, so the test reading sat 0.56 dB above the gain in use at tt (1.02 dB at ss) and a
       trim aimed at 1.0 dB missed at every corner. TEST = 1 with DELAY = 0 left the bus floating.
     - high
     - The bus is reset in every slot in every mode. Test mode only suppresses the other paths'
       charges and reads, and the reading is eight times the averaged step.
     - testmode bench at tt (`make testmode`): eight times each path's averaged DC step against
       the in-use DC gain, within 0.1 dB
     - met at tt (`make testmode`, schematic): in-use DC gain 2.14 dB, each path's reading 2.08 to 2.14 dB, worst difference 0.06 dB. With the planned 0.4 ns reset the same run missed by 2.7 dB (doc/failures.rst)
   * - R2
     - d_cosim's own delay (1 ns by default) put the enables' mid-rail after the window opened,
       so an ideal bench delay set the sampling edge.
     - high
     - d_cosim's delay is set from the corner's clock-to-output, the adc_bridge delays are 10 ps
       and the dac_bridge edges 100 ps, and an enable must reach mid-rail 0.2 ns before t2.
     - gap_margin_ns from the tone and delay benches at every corner, held by the project's own
       row gap_margin (at least 0.2 ns)
     - met: 0.47 ns at tt, 0.45 ns at ss and 0.40 ns at ff (tone bench, `signoff sim`, schematic)
   * - R3
     - Image bins at 10k ± 3 MHz for every k counted the held output's own sampling images near
       80 MHz, which fail the image row with no mismatch at all.
     - medium
     - Image bins are 10k ± 3 MHz for k = 1 to 7 only.
     - tests/test_measure.py on a synthetic eight-path held waveform, with equal paths and with
       one path 1 % high
     - passes: no image with equal paths, and the 1 % path within 0.05 dB of its expected
       -58.2 dBc
   * - R4
     - Counted row by row, a sign-off run cost about 306 CPU minutes.
     - high
     - Runs are shared between rows with the same bench and conditions, windows are short, and a
       whole-tap run must simulate at least 0.7 us per CPU minute at ss.
     - the README's table of CPU minutes per bench and the wall time of .ci/run
     - missed: the whole tap simulates at about 0.24 us per CPU minute at ss (delay bench, 3.5 us in 14.5 minutes), and .ci/run took 38 minutes on 8 cores against the 30-minute aim (README)
   * - R5
     - Closing corners, drawing and extracting the array in one piece of work took three whole
       sign-off runs.
     - high
     - Corners are closed bench by bench with `signoff sim`, the array is drawn in parallel from
       script parameters, and the whole configuration runs once at the end.
     - the plan of work
     - the array is drawn from script parameters and signed off as a block of kind analog (signoff/olatap_array.toml); the whole configuration has not been run on the extracted array yet (signoff/pending)
   * - R6
     - At ss, 1.62 V, -40 C a follower overdrive of 0.12 V left the input tail 40 mV short of
       saturation at the 0.8 V trough, and the pull-up had been checked at the wrong peak.
     - medium
     - Follower overdrive at most 80 mV and tail Vdsat at most 0.14 V at ss. The pull-up is
       checked at its own side's positive peak.
     - the followers' block deck (bench/blocks/followers.spice) at tt, ss and ff, and the
       headroom figures of the tone bench (tail_headroom_mv, replica_headroom_mv,
       pullup_headroom_mv)
     - followers' block deck: least Vds - Vdsat of the input tails 176, 88 and 295 mV at tt, ss and ff, overdrive at most 69 mV at ss. Whole tap (tone bench, `signoff sim`, schematic): input tails 145, 66 and 259 mV, replica tail 261, 173 and 374 mV, pull-ups 601, 350 and 812 mV at tt, ss and ff
   * - R7
     - A 1.3 ns charge time constant at ss missed 0.1 % settling, and the latency reached
       4.07 ns against the delay row's 4 ns.
     - medium
     - Input follower at 300 uA, charge switches at most 200 Ω at ss, latency at most 3.6 ns
       at ss.
     - the delay and gd_ripple rows at every corner
     - met on the schematic in the sign-off run of .ci/run: delay error 2.53 to 3.69 ns (worst at ss) and ripple 0.27 to 0.68 ns (worst at ff) over every corner and code run
   * - R8
     - The gap was sized for one bare flip-flop. A routed sequencer adds clock-tree and output
       buffers (about 0.6 ns at ss), which would move its enables past t2, while every bench,
       using the flip-flop alone, still passed.
     - high
     - The sequencer's clock-to-output allowance is tseq = 1.8 × tlogic (0.63, 1.35 and
       0.43 ns at tt, ss and ff), which every bench gives d_cosim as its delay and from which t2
       is sized. The flow must constrain the routed sequencer's outputs to tseq less the clock
       drivers' td.
     - gap_margin row at every corner; the flow's output constraint is not built yet
       (signoff/pending)
     - met with tseq at every corner (gap_margin above)
   * - R10
     - The test-mode agreement of R1 was run at tt alone, in a 5.4 us run outside CI, so a corner
       where a path's reading departs from the gain in use would pass unseen.
     - medium
     - A short test-mode bench (in use, then paths 2 and 5 alone, 250 ns a level, 1.5 us) runs
       in CI at tt, ss and ff under the project's own row testmode_error (at most 0.1 dB).
     - testmode_error row, testmode_short bench
     - met at tt (0.052 dB) and ss (0.005 dB), missed at ff (0.175 dB, the readings 1.5 to 2 %
       low) in `signoff sim` runs on the schematic. The path array and trim bank of the first
       cut give 0.125 dB there too. The echo onto the unread bus after the tested path's read
       takes part in it (Design failures, Test-mode echo at the fast corner), and the row is
       pending
   * - R11
     - Moving the tone window from 0.2 to 0.3 us took HD3 at ss, delay code 7 from -45.6 to
       -51.1 dBc, with spurs of equal size at 2.5, 7.5 and 12.5 MHz: a gain still drifting, not
       a decaying offset.
     - medium
     - The drifting node was the floating bottom plate of every unused trim capacitor, which sat
       below ground and recharged through its off switch. Unused capacitors are now shorted onto
       the bus.
     - tone_windows bench (`make windows`): HD3 in 0.3 to 0.7 us and 0.7 to 1.1 us of one run at
       ss, delay code 7, within 1 dB
     - met: -60.6 and -61.1 dBc, 0.42 dB apart, gain 2.013 and 2.010 dB (`make windows`,
       schematic). At this level HD3 is near the simulator's accuracy: with an earlier variant
       of the R13 fix the same run read -63.3 and -62.0 dBc at the benches' relative tolerance
       of 2e-3, -61.8 and -59.3 dBc at 5e-4 and -60.6 and -62.5 dBc at 1e-4
   * - R13
     - At the sampling edge the floating pair b2, a2 dropped by about 0.27 V, so b2 reached about
       4 mV at tt and -59 mV at ss at the negative peak, where the off nfets on it begin to
       conduct.
     - medium
     - A 1 um keeper driven from RDB holds the middle node a2 on VREF from the charge until the
       read. Only b2's own gate then injects, into the held 1 pF.
     - held_plate row (tone bench, at least 0 mV, every corner, delay codes 1 and 7), with the
       plates probed under their extracted names
     - met: 109 mV at tt, 38 mV at ss and 216 mV at ff at delay code 7, 38 mV at ss and 216 mV at
       ff at code 1 (`signoff sim`, schematic), and 32.7 mV or more at the crossed corners (Crossed
       corners)

Changes to the plan
-------------------

The architecture changed in the following points, each for the reason given.

- d_cosim's delay is tseq = 1.8 × tlogic instead of tlogic (R8). An enable therefore reaches
  mid-rail at td + tseq + 60 ps, 0.78 ns at tt and 1.53 ns at ss.
- The clock drivers time the gap and the reset with two ramps of long-channel devices instead
  of an inverter chain, because the chain's toggling set most of the simulator's time points.
  td is about 0.09 ns rather than 0.2 ns, which only adds gap margin, and t2 is 1.16, 1.84 and
  0.89 ns at tt, ss and ff.
- The bus reset lasts about 1.5 ns (from 1.3 to 2.9 ns after the clock edge at tt, 2.1 to 3.9 ns
  at ss), and the read opens 0.2 to 0.3 ns after it ends. The output follower's gate
  capacitance (about 160 fF) is larger than the bus, and with the planned 0.4 ns reset it
  carried -0.39 of each slot into the next (doc/failures.rst). The longer dip costs 0.3 to
  0.8 dB of gain and adds about 0.5 ns (tt) to 1.2 ns (ss) of latency, which the gain and delay
  rows still hold.
- A keeper holds the middle node of each path's stacked pair on VREF from the charge until the
  read (R13), and unused trim capacitors are shorted onto the bus rather than left floating
  (R11). Together they cost about 0.04 dB of gain at ss and 0.08 dB at ff (delay code 7).
- The switches are nfet_01v8_lvt, which need half the width of nfet_01v8 for the same
  resistance at ss. The pfets of the transmission gates stay off at the buffered signal's levels
  (0.25 to 0.55 V) and cancel the nfets' overlap feedthrough on complementary drives.
- The tone bench's window is 0.4 us after 0.3 us (two periods of 5 MHz) instead of 0.8 us after
  0.2 us. The whole tap simulates at about 0.2 to 0.3 us per CPU minute rather than the planned
  0.7 us, and a start-up offset that lasts about 0.25 us at ss must stay out of the window.
- The delay bench's 15 tones are at least 1.25 MHz apart (1, 5, 9, 13, 17, 21, 25, 29, 36, 40,
  44, 50, 54, 58 and 62 times 312.5 kHz), still clear of one another's 10 MHz images, because
  neighbours 312.5 kHz apart turn small phase errors into nanoseconds of group delay.
- The test-mode run (R1) takes 5.4 us and runs as `make testmode`, outside CI, with its result
  recorded above.
