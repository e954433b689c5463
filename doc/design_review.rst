Design review
=============

The plan of the tap was reviewed before design work by reviewers who had only the specification
and the plan. Each finding names a failing case that the reviewers worked through by hand, the
fix that the plan took, and the run or test that covers it. A second reading of the plan found
R8, the review of the first landing found R9 to R14, and the review of the landing of the model and
logic found R15 to R21. Results are from simulations of the
whole tap with the sequencer in the loop (`signoff sim` or `signoff run` as named). Where they
say extracted, the path array is its extracted layout and every other block its schematic; where
they say schematic, the array is its schematic too.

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
     - The bus is reset before every read in every mode, and a muted tap holds it in reset. Test
       mode reads only TPATH, every path still charges, and the output holds TPATH's sample
       through all eight slots, so the reading is the averaged step as it is (R10).
     - testmode_error row (model bench, all eight paths) and the model bench's trimmed_gain and
       model_agreement rows at tt, ss and ff; the 5.4 us `make testmode` run is outside CI
     - met: model bench, extracted array (`signoff sim`): test-mode error 0.036, 0.051 and
       0.044 dB, trimmed gain 1.01, 0.94 and 0.89 dB, model less transistors 0.005, 0.040 and
       0.016 dB at tt, ss and ff (README, Model). `make testmode` was not rerun on the final design
   * - R2
     - d_cosim's own delay (1 ns by default) put the enables' mid-rail after the window opened,
       so an ideal bench delay set the sampling edge.
     - high
     - d_cosim's delay is set from the corner's clock-to-output, the adc_bridge delays are 10 ps
       and the dac_bridge edges 100 ps, and an enable must reach mid-rail 0.2 ns before t2.
     - gap_margin_ns from the tone and delay benches at every corner, measured to the charge
       window's drive wcharge and held by the project's row gap_margin (at least 0.2 ns); the gap
       bench at the two crossings of R14's corners
     - the first cut measured the margin to the reset's rise and reported 0.47, 0.45 and 0.40 ns
       while the windows opened earlier (doc/failures.rst). Final design, tone bench, extracted
       array, sign-off run of commit 1c365e1: at least 0.622 ns (ss, code 1); gap bench at ss,
       85 C 0.743 ns and at ss, 1.98 V 0.245 ns
   * - R3
     - Image bins at 10k ± 3 MHz for every k counted the held output's own sampling images near
       80 MHz, which fail the image row with no mismatch at all.
     - medium
     - Image bins are 10k ± 3 MHz for k = 1 to 7 only.
     - tests/test_measure.py on a synthetic eight-path held waveform, with equal paths and with
       one path 1 % high; tests/test_post.py on the spur post script
     - passes: no image with equal paths, and the 1 % path within 0.05 dB of its expected
       -58.2 dBc
   * - R4
     - Counted row by row, a sign-off run cost about 306 CPU minutes.
     - high
     - Runs are shared between rows with the same bench and conditions, windows are short, the
       delay bench holds seven tones in 1.6 us, and the solver follows a truncation tolerance of
       4e-3 at a Newton tolerance of 1e-4 (doc/failures.rst).
     - the README's run-time table and the wall time of .ci/run
     - met: .ci/run took 1142 s (19.0 minutes) on 8 cores on a clean clone of commit ce6b93a, about
       115 CPU minutes under full load, no run over 6 minutes; the same circuits took 1154 and
       1293 s in two earlier runs (README, Run time)
   * - R5
     - Closing corners, drawing and extracting the array in one piece of work took three whole
       sign-off runs.
     - high
     - Corners are closed bench by bench with `signoff sim`, the array is drawn in parallel from
       script parameters, and the whole configuration runs once at the end.
     - the plan of work
     - the array was drawn by layout/olatap_array.tcl in three passes while the circuits changed,
       and both configurations ran in the .ci/run of commits 1c365e1, 2cd0d70 and ce6b93a, which
       gave the same table
   * - R6
     - At ss, 1.62 V, -40 C a follower overdrive of 0.12 V left the input tail 40 mV short of
       saturation at the 0.8 V trough, and the pull-up had been checked at the wrong peak.
     - medium
     - Follower overdrive at most 80 mV and tail Vdsat at most 0.14 V at ss. The pull-up is
       checked at its own side's positive peak.
     - the least Vds - Vdsat of each tail and pull-up over the tone window, printed by the tone
       bench at every corner (tail_headroom_mv, replica_headroom_mv, pullup_headroom_mv), against
       the plan's bound of more than 0 mV at the 0.8 V trough and the 1.0 V peak; the followers'
       block deck at the crossed corners
     - tone bench, extracted array, code 1 or 7: input tails 151, 70 and 266 mV, replica tail 256,
       171 and 371 mV, pull-ups 588, 337 and 797 mV at tt, ss and ff. The followers' block deck
       reads an overdrive of at most 80 mV at the crossed corners (doc/corners.rst)
   * - R7
     - A 1.3 ns charge time constant at ss missed 0.1 % settling, and the latency reached
       4.07 ns against the delay row's 4 ns.
     - medium
     - Input follower at 300 uA, charge switches at most 200 Ω at ss, latency at most 3.6 ns
       at ss.
     - the delay and delay_all_codes rows (0 to 4 ns) and the gd_ripple rows (at most 1 ns)
     - met: sign-off run of commit 1c365e1, extracted array: delay error 2.78 to 3.39 ns (worst at
       ss, code 7), under the plan's 3.6 ns at ss; ripple 0.15 to 0.99 ns (R12). The latency grew
       with the later t2 of the new gap timer and fell with the earlier read
   * - R8
     - The gap was sized for one bare flip-flop. A routed sequencer adds clock-tree and output
       buffers (about 0.6 ns at ss), which would move its enables past t2, while every bench,
       using the flip-flop alone, still passed.
     - high
     - The sequencer's clock-to-output allowance is tseq = 1.8 × tlogic (0.63, 1.35 and
       0.43 ns at tt, ss and ff), which every bench gives d_cosim as its delay and from which t2
       is sized. The flow constrains the routed sequencer's outputs to tseq from its own clock
       pin SCLK. The clock drivers' delay from CLK to SCLK is simulated in every bench ahead of
       d_cosim's clock, so it is not taken off tseq a second time.
     - gap_margin row at every corner; the flow bench's slack rows at ss_n40C_1v60 and
       ff_100C_1v95
     - met with tseq at every corner (R2)
   * - R9
     - Gain against the bus capacitance of the drawn array. Every 10 fF on a bus costs about
       0.15 dB. The first drawing put 74 to 76 fF on each bus against an estimate of 8 fF, and
       with the first cut's 1.5 ns reset dip the tone run at tt (code 4) read 1.15 dB.
     - high
     - The sides take opposite halves of each row pair, so each bus spans four columns (44 to
       48 fF). The reset moved into the gap before t2, and a switch at the output follower's gate
       lets the gate go at the clock edge, so the output holds its sample through the reset and
       the dip is gone (about +1.1 dB).
     - gain and gain_all_delays rows on the extracted array at every corner; the aim is at least
       1.8 dB
     - met: sign-off run of commit 1c365e1, extracted array: 2.38 dB at worst (ff, code 7), 2.85 to
       2.90 dB over the seven codes at tt, and 3.15 dB at ss, which also meets the stretch row
       gain_slow (3 dB)
   * - R10
     - The test-mode agreement of R1 was run at tt alone, in a 5.4 us run outside CI, so a corner
       where a path's reading departs from the gain in use would pass unseen.
     - medium
     - A short test-mode bench (code 1, in use, then paths 2 and 5 alone, 350 ns a level, 2.1 us)
       runs in CI at tt, ss and ff under the project's row testmode_error (at most 0.1 dB). The
       reading of each tested path is compared with that path's own held level in use, taken
       from the slots where its read enable is high, because the drawn array's paths differ
       from one another in the whole tap by more than the row allows.
     - testmode_error row, now from the model bench, which reads all eight paths; the short
       bench stays as a deck outside CI
     - met: 0.054, 0.048 and 0.090 dB at tt, ss and ff (sign-off run of commit 1c365e1, extracted
       array). With the bus floating through the seven slots the first design read 0.161 dB at ff,
       because the drawn array's switching lines stepped it by about 2 mV a slot. Test mode now
       reads TPATH in every slot but its charge slot, so the path's stack holds the bus
       (doc/failures.rst). The model bench reads every path at 0.036, 0.051 and 0.044 dB at
       worst (`signoff sim`, extracted array)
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
     - met: -51.4 and -50.6 dBc, 0.84 dB apart, gain 3.160 and 3.158 dB (`make windows`, final
       design, extracted array). On the first cut's schematic before the fix the windows read
       -51.1 and -55.6 dBc
   * - R12
     - The benches ran at a relative tolerance of 2e-3 against tones of 5 mV, and the 0.68 ns
       ripple at ff, code 1 was unexplained.
     - medium
     - The delay bench at ff, code 1 was rerun at 1e-4. The Newton tolerance is now 1e-4 in every
       bench with a truncation tolerance of 4e-3 (xtrtol 40), and the delay bench holds seven
       tones at least 2.5 MHz apart.
     - one run each (doc/failures.rst, Solver tolerance against small tones)
     - old bench: 0.680 ns at 2e-3 and 1.005 ns at 1e-4. The group delay zigzagged across single
       tones, a phase error of about 5 mrad on one tone read over a 1.25 MHz span; its source
       was not isolated. New bench, first cut: 0.200 ns. HD3 at tt had been the solver's (-54.9
       against -72.0 dBc at a tight reference). Final design, sign-off run of commit 1c365e1,
       extracted array: 0.992 ns at ff, code 1, again a zigzag between neighbouring tone pairs
       (0.46 ns with the array's schematic), met by 0.008 ns. Sign-off run of commit 50bc589,
       after the trim unit and the SCLK driver changed: 0.69 ns at ff, code 1 and 0.80 ns at ff,
       code 7, the worst, with the same zigzag, against 0.13 to 0.14 ns in the model
   * - R13
     - At the sampling edge the floating pair b2, a2 dropped by about 0.27 V, so b2 reached about
       4 mV at tt and -59 mV at ss at the negative peak, where the off nfets on it begin to
       conduct.
     - medium
     - A 1 um keeper driven from RDB holds the middle node a2 on VREF from the charge until the
       read. Only b2's own gate then injects, into the held 1 pF.
     - held_plate row (tone bench, at least 0 mV, every corner, delay codes 1 and 7), with the
       plates probed under their extracted names
     - met: at least 68.8 mV (ss, code 1) in the sign-off run of commit 1c365e1, extracted array;
       67 mV or more at the crossed corners (doc/corners.rst). HD3 at ss, code 7 on the extracted array went
       from -46.0 to -53.9 dBc with the keeper
   * - R14
     - Newcomer trial and measurement tests: post.delay and post.spur had no tests, a cut raw
       file gave a traceback, `signoff sim` needed a separate `make rtl`, plain `pytest` did not
       find the package, the block decks named a fixed kit path, and R6 and R7 did not say what
       was run against which bound.
     - low
     - Tests of a known delay and ripple, a factor of 2, a swapped sign and image bins against
       offset bins; the raw reader names the short file; each sequencer bench builds the
       library under a lock; pytest.ini; the block decks take the kit from $PDK_ROOT through
       bench/blocks/corners.lib; R6 and R7 above name their runs and bounds.
     - tests/ (pytest), and the benches of the final .ci/run on a clean clone
     - passes (pytest)
   * - R15
     - In the extracted array INP coupled 12.8 fF to RDB3, the last drive track beside it, so path
       (d + 3) mod 8 sat 3.9 to 6.5 mV off the others and the offset spurs at 10 and 20 MHz reached
       -42.7 dBc at ff, code 1, inside the band.
     - high
     - INP and INN lie between a VSS shield and VREF with the same neighbours, the buses share one
       line, and every drive track runs the whole channel, so no drive couples more than 1 fF to
       an input or unequally by more than 0.1 fF to the buses.
     - tests/test_coupling.py on the extraction; offset_spur row (tone bench, at most -55 dBc,
       codes 1, 4 and 7, every corner) and offset_spur_mismatch row (spur bench, at most -46 dBc
       over the mismatch samples)
     - met: largest drive coupling 0.720 fF to INP and 0.712 fF to INN (RDB3), buses within 0.001 fF
       (extraction of commit f287da3, pytest). Sign-off run of commit 73fae1f, extracted array:
       offset spur at most -60.0 dBc (ff, code 7) against -55 dBc, and -64.2 dBc over the mismatch
       samples against -46 dBc; tone at ff, code 1 -42.7 before and -63.7 dBc after the shield
       (`signoff sim`)
   * - R16
     - The group-delay ripple row read a noise floor: 87 uV rms beside 12.7 mV tones at ff, code 7,
       moving with the ripple from run to run.
     - medium
     - Tones as large as full scale allows (eight of 32 mV a side, peak of the sum 193 mV), the
       floor printed beside the ripple (floor_uv), single-tone runs at 3.125 and 8.125 MHz in
       `make single-tones`.
     - the delay bench at every corner; `make single-tones` outside CI
     - met: sign-off run of commit 73fae1f, ripple 0.71 ns at worst (tt, code 6) with floors of 57 to
       133 uV beside tones of about 80 mV. The transistors keep a bump of 0.4 to 0.7 ns at the 6.25
       to 8.75 MHz pair at every code that the model (0.09 to 0.17 ns) does not show, its source not
       isolated. `make single-tones` at ff, code 7 (commit 702d8e2) read the single tones at 3.125 and
       8.125 MHz within 1.4 and 0.5 mrad of the eight-tone bench's phase delay, so the bump is the
       tap's own response and not a residual of the other tones
   * - R17
     - The model's offset spurs took half the one-sided amplitude, so they read 6 dB low (-49.4
       against -43.4 dBc at ff), and the model's own test expected the same figure.
     - medium
     - The one-sided amplitude at every k.
     - tests/test_model.py compares the model with the spur measurement on one synthetic held
       stream with one path offset
     - passes (pytest), within 0.01 dB at every k. Model bench at tt, commit ecc4284: worst model
       offset spur -61.4 dBc after the shield (R15)
   * - R18
     - Every bench released RST_N on a rising CLK edge, the flow did not time the release, and the
       first reads after a reset came from paths charged before it.
     - medium
     - A two-flip-flop synchroniser with asynchronous assertion; a slot stays muted until its path
       has been charged since the release; the harness releases RST_N in the low phase; the flow
       times the release with no false path.
     - sequencer bench and reset test (Icarus); flow rows; the reset bench at tt (row
       reset_stale_slots)
     - met: sign-off run of commit 73fae1f, 57685 checks with 0 failures and 0 unknown outputs,
       slack 0.085 ns (removal at ss_n40C_1v60) and 0.057 ns (ff_100C_1v95) with no false path, 0
       stale slots after a release at tt (9 muted, then fresh). The RTL before the change read 5
       stale slots in a copy
   * - R19
     - The clean-clone sign-off cost about 285 CPU minutes, so on a 2-core machine it would run
       past the 120-minute cut of CI.
     - high
     - Bypass in the whole-tap benches but the gap bench and the model bench's decks, and the
       delay bench on eight tones at the odd multiples of 1.25 MHz in a 0.8 us record.
     - the side-by-side table in the README
     - not met: weighted ratio 0.81 against 0.5 (README, Cost of the sign-off), listed as cost_half on
       signoff/pending with the attempts in doc/failures.rst. `.ci/run` took 28 minutes on 8 cores
   * - R20
     - A delay code of 9 ran for 268 s and passed the gain row while the sequencer ran code 5, and a
       missing PDK_ROOT gave a Magic error that did not name it.
     - low
     - The harness stops a run whose delay or trim code is out of range before it simulates, the
       model bench checks its codes, and every target that needs the kit names a missing
       PDK_ROOT.
     - tests/test_codes.py (ngspice on the harness with good and bad codes; `make -n` of every kit
       target without PDK_ROOT)
     - passes (pytest); `signoff sim signoff/olatap.toml gap --corner tt --at code=9` stops in
       about 10 s with "delay code 9 is not a whole number from 0 to 7"
   * - R21
     - At slow transistors, 1.62 V and 85 C the delay bench read a delay error of 3.983 ns at code 7
       against the 4 ns limit, because the follower's gm falls and the gap ramp slows when hot.
     - high
     - The input follower at 450 uA (150 um, the same density), and a 20 uA bias mirror beside the
       gap ramp's lvt nfet (now 10 um long), which shortens the gap when hot and holds it at
       1.98 V.
     - latency_slow_hot row (tone bench at ss, 85 C, code 7, at most 3.35 ns, which is 3.6 ns of
       delay error less the 0.23 ns by which the tone's phase delay reads under the delay bench
       there); the delay bench at that crossing in `make corners`
     - met: latency_slow_hot 3.23 ns against 3.35 ns in the sign-off run of commit 73fae1f; delay
       bench at ss, 1.62 V, 85 C 3.25 ns at code 1 and 3.38 ns at code 7 (`signoff sim
       bench/crossed.toml`, commit 1ed167f) against 3.98 ns before.
       The shorter gap cost 7 to 12 dB of HD3 (-56.7 dBc at worst in the sign-off run)
   * - R22
     - Readings averaged straight after a level change read 0.32 dB low; their trim code gave
       1.33 dB at ff, -40 C, 1.62 V.
     - low
     - Average the second path period.
     - tester_reading, trimmed_gain_held
     - met: 0.044 and 0.063 dB at tt and ff; code 5 gives 1.097 dB (sign-off run of 3ea921e)
   * - R23
     - Worst HD3 (-56.7 dBc, ff, code 7) comes from the tone bench's 0.5 ns step, unsettled; 50 ps
       steps read a few dB higher.
     - low
     - README and datasheet say so.
     - documents only
     - not rerun at a finer step

Changes to the plan
-------------------

The architecture changed in the following points, each for the reason given.

- d_cosim's delay is tseq = 1.8 × tlogic instead of tlogic (R8). An enable therefore reaches
  mid-rail 0.79, 1.53 and 0.57 ns after the clock edge at tt, ss and ff.
- The sequencer has no clock tree. With the stock flow's tree, two levels of clkbuf_16 for its 35
  flip-flops, the routed enables reached mid-rail 1.80 ns (ss_n40C_1v60) and 0.61 ns
  (ff_100C_1v95) after SCLK against tseq of 1.35 and 0.432 ns, and the tree alone took 0.71 and
  0.24 ns. SCLK is now driven off CLK by its own two inverters (the last one 12 um nfet and 24 um
  pfet) into the 35 clock pins and the clock net, about 100 fF, and no longer loads clkb. Its delay
  from CLK stays within 3 ps of the old driver's at tt, ss, ff and ss_n40C_1v98 in the
  clock-driver block deck, and the gap row at ss and 1.98 V reads 0.245 ns as before.
- track, launched on the falling edge, is budgeted to the next rising edge less 1 ns in the flow,
  and not to tseq after the falling edge. Every gate in the clock drivers that track reaches is
  held by CLK low through the second half of the slot: the read window by its CLK pfet, the bus
  reset by the delayed clock in its pull-down, and the follower switches by the read window.
- The gap is timed by one ramp instead of an inverter chain, because the chain's toggling set most
  of the simulator's time points. A long nfet_01v8_lvt (l = 9 um) discharges it. A pfet ramp,
  whose threshold lies near 1 V at ss and -40 C, ran twice as fast at 1.98 V as at 1.62 V, while
  the logic runs only about 1.3 times as fast, and left the enables behind at the crossed corners.
  t2 (wcharge at mid-rail) is 1.67, 2.20 and 1.54 ns at tt, ss and ff, and 1.45 ns at ss, 1.98 V.
- The bus reset runs from four gates after the clock edge to t2 (0.38 to 1.73 ns at tt, 0.53 to
  2.31 ns at ss), through every slot of a muted tap, and not at all in a test-mode slot with no
  read. The plan's reset from t2 lay in the middle of the output's hold.
- A switch at the output follower's gate (nfet_01v8_lvt, 1 um, with a half-width dummy driven
  after it) lets the gate go at the clock edge, before the read gates shut, and takes it back just
  after the next read gates open. The output therefore holds each sample until the next one is on
  the bus and never dips to the reset level, which won about 1.1 dB. The gate keeps about 10 fF
  that does not follow the source, so a read also takes about 1.8 % of the previous sample,
  which is the same in use and in test mode at DC.
- Test mode reads TPATH in every slot but its own charge slot, whatever the delay code, and every
  path still charges as in use, so the input follower and VREF see the same load and the first
  reads after test mode are fresh. Only the first read after TPATH's charge follows a bus reset,
  as every read in use does. In the other slots the read gate stays on across the clock edge and
  the path's stack holds the bus, and in the charge slot the bus floats with the sample. The
  output therefore carries TPATH's sample through the whole path period. A tester reads the
  path's gain as the averaged step and its offset as the averaged level less the level that
  DELAY = 0 gives, with no factor of eight, over the second path period after a step of the input.
- The sequencer has two more outputs: mute (delay code 0, on the rising edge with the enables) and
  track (low in every test-mode slot but the first read after TPATH's charge). track is set on the
  falling edge, half a slot early, because the clock drivers use it from the clock edge on,
  before the other outputs move. With track low the clock drivers neither reset the bus nor shut
  the read window or the follower switches at the clock edge.
- A keeper holds the middle node of each path's stacked pair on VREF from the charge until the
  read (R13), and unused trim capacitors are shorted onto the bus rather than left floating
  (R11).
- The switches are nfet_01v8_lvt, which need half the width of nfet_01v8 for the same
  resistance at ss. The pfets of the transmission gates stay off at the buffered signal's levels
  (0.25 to 0.55 V) and cancel the nfets' overlap feedthrough on complementary drives.
- The tone bench's window is 0.4 us after 0.3 us (two periods of 5 MHz) instead of 0.8 us after
  0.2 us, and a start-up offset that lasts about 0.25 us at ss stays out of it. The delay bench
  holds seven tones on a 625 kHz grid in 1.6 us after 0.3 us (R12).
- The planted circuit fault moved from the array, which is now simulated from its layout, to the
  clock drivers: the gap timer's long nfet drawn 4 um long instead of 9 um, which the gap row at
  slow transistors and 1.98 V must catch in one short run (-0.41 ns in a faulted copy).
- A tester reads one path over the second path period after each change of level, or all eight
  in two sweeps at held levels over one period from each path's first read, and the model takes
  the readings as they are, with no factor of eight, at every corner. The model bench's test-mode
  run is such a sweep. It changes TPATH in the middle of a slot, so the next path is read straight
  after its own charge, and steps the input only where the next window starts from a sample at its
  own level, because every read keeps 1 to 2 % of the last one. The whole-tap part of the model
  bench is 2.735 us a corner instead of the plan's 5 us.
- The trim unit is 24 fF instead of 20 fF, with the other bits scaled to match. With the output
  follower and its gate switch on the bus the 20 fF unit gave 2.9 dB from code 0 to code 15 at ff,
  short of the plan's 3 dB (doc/failures.rst).
- The input follower runs at 450 uA (150 um in 12 fingers, tail of 90 mirror units) instead of
  300 uA, at the same current density, so the replica and VREF are unchanged. Its gm falls when
  hot, and at slow transistors, 1.62 V and 85 C the sampling lag alone had grown by 0.30 ns (R21).
  The analog blocks now draw about 3.1 mW at tt.
- The gap ramp has a 20 uA bias mirror beside its long lvt nfet, which is now 10 um long, so the
  clock drivers take NBIAS. The lvt ramp alone slowed when hot while the logic barely moved, and t2
  grew by 0.16 ns at ss and 85 C. t2 is now about 1.55, 1.99 and 1.41 ns at tt, ss and ff. The
  earlier charge window costs 7 to 12 dB of HD3, which is still met with at least 8.9 dB of margin
  in the runs of the change, and its cause is not isolated (doc/failures.rst).
- The path array's channel holds INP and INN between a VSS shield and VREF, the two buses on one
  line, and every drive and supply track across the whole channel (R15).
- RST_N is released through a two-flip-flop synchroniser, and each slot stays muted until its path
  has been charged since the release (R18). The sequencer has 38 flip-flops.
- The delay bench holds eight tones of 32 mV a side at the odd multiples of 1.25 MHz in a 0.8 us
  record, which fall on one another's path-rate images but not on their own (R16, R19).
