Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. The table keeps each fault they showed, its fix and the run or test that covers it. Cases
D1 and D2 come from a second review of the plan and are kept in the same way. A run named as
``BENCH`` is a bench of signoff/ikalna.toml, run by ``signoff run`` at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A detector at rfout with Rload x Id = 0.35 V gives 36 to 72 mV at the 11 dB level when
       hot, below the 60 mV row at ss_hot and ff_hot.
     - blocker
     - The detector taps the cascode drain through a capacitive divider that gives its gate
       about 1.5 times the rfout amplitude, with Rload x Id near 0.25 V.
     - ``detector`` prints dv_11db_mv beside tap_mv at every corner. The CI run of 2026-12-24
       gave 76.1 mV at ss_hot, above the row but short of the 80 mV target.
   * - R2
     - A detector bench driven from 50 ohm with no rfout load reads about 4 times high.
     - major
     - The bench sets -19 dBm delivered into the 50 ohm rfout load by the whole LNA, measured as
       voltage times load current, and prints it.
     - ``detector`` prints p_rfout_dbm; tests/test_detector_bench.py removes the load from a copy
       of the deck and expects the run to fail.
   * - R3
     - With Rload x Id of 0.6 to 0.7 V the detector drain falls below its gate bias at ss_cold and
       the law flattens.
     - blocker
     - Rload x Id near 0.25 V keeps the drain well above the gate bias. The law is tabulated over
       -38 to -5 dBm at rfout and must rise monotonically.
     - ``testgain`` fails on a law that does not rise. The crossing runs are not made yet
       (pending).
   * - R4
     - Detector mismatch of about 10 mV on a 60 mV reading was in no budget.
     - major
     - The zero reading in the hold state is subtracted, and sigma(vrep - vdet) at zero input is
       budgeted at 6 mV.
     - ``make det-mismatch``: 3.72 mV over 30 samples at tt (doc/runs/det_mismatch.txt).
   * - R5
     - No static level for the tester's DC reading, and a 20 pF tester line on the filter nodes
       slowed the strobes.
     - blocker
     - The pins connect through transmission gates only in the hold state, which ikalna_seq keeps
       while start stays high, with the step chosen by hold_sel.
     - ``sequence`` carries the 20 pF and 10 Mohm pin model; ``testgain`` reads the held states
       through ikalna_seq.
   * - R6
     - A threshold pair at a common mode 0.2 V from vrep scales the 60 mV threshold to about
       80 mV.
     - major
     - The tester places vthp at the zero-state vrep and vthn one threshold below it, so at the
       trip point both pairs see the same levels. The threshold gain must lie within 5% of the
       signal pair's at both ends of the vrep range.
     - ``offset`` prints thr_gain_ratio, held to 0.95 to 1.05 by the row threshold_gain.
   * - R7
     - A series Cout with a shunt Lout steps the load down, so the load power fell 4.5 to 6.4 dB.
     - major
     - Ld is the drain shunt, Cout the series element and Lout a shunt DC return at rfout, all
       from the sizing sweep.
     - ``sparam`` prints s22_db and rd_ohm, held to 300 ohm or more by the row drain_load.
   * - R8
     - With Lg + Ls = 4 nH the gain fell to 10.3 dB at the worst corner and the M1 noise grew.
     - major
     - Lg + Ls of 6 to 7.5 nH with a drain resistance of 600 ohm or more. A sizing point is kept
       only if it gives 12.5 dB and 4.0 dB at ss_hot.
     - ``make sweep``, recorded in sweep/results.txt.
   * - R9
     - A source at the corner temperature makes a true 5.0 dB read 4.4 dB at 85 C.
     - major
     - The source and load of the noise bench are noiseless and meas/rf.py adds the source's
       noise at 290 K.
     - tests/test_rf.py runs tests/cases/pad_85c.sp, a matched 3.01 dB pad at 85 C, which must
       read 3.49 dB.
   * - R10
     - The test-mode error terms are biases of unknown sign, and the 15 dB step leaves the LNA a
       41.8 ohm source.
     - major
     - Budget of 0.8 dB over step loss, law, source mismatch and loading.
     - ``testgain`` prints the step losses, the levels, the AC S21 and the error.
   * - R11
     - With no pd input the sequencer strobes a comparator that never evaluates, and a short start
       ends the run early.
     - major
     - ikalna_seq takes pd and aborts to 00 with done; the comparator's latch is cleared while
       test_en is low; done and result hold until the next start edge.
     - tb/ikalna_seq_tb.sv (pd mid-run, 1 us start); ``make pd-abort`` on the whole circuit
       returns 00 with done 444.7 ns after start (doc/runs/pd_abort.txt).
   * - R12
     - The sign-off run was estimated at 140 to 160 CPU-minutes.
     - major
     - Offset by bisection in one run per sample; testgain tabulates the law in one run and reads
       the held states in another.
     - CI prints the time of each bench. The CI run of 2026-12-24 took 874 s on 8 cores; testgain
       is the longest bench at up to 713 s a corner.
   * - R13
     - ss with low resistors when hot, and ff at -40 C and 1.62 V with high resistors, are in no
       corner.
     - major
     - The locked corners stay. Both cases are among the crossing runs made before the corners
       are closed.
     - Not run yet (pending).
   * - D1
     - The 40 to 300 mV reading window leaves gains (about 13.4 to 15.5 dB at 27 C) at which
       neither step lies inside it.
     - major
     - The tester uses the high step if its level is at most 300 mV, else the low step, with no
       lower floor; the law reaches down to about 20 mV.
     - ``testgain`` prints the error of both steps where the law covers them, and error_db for
       the step the rule picks; tests/test_law.py checks the rule at 300 and 301 mV.
   * - D2
     - No row holds the injector to its 15 and 25 dB losses or to its isolation, so a 12 dB step
       would pass every row.
     - major
     - Rows of the project's own at every corner: each step within 0.5 dB of its loss, and at
       least 40 dB from tport to rfin in normal operation.
     - ``att`` prints loss_hi_db, loss_lo_db and iso_db; rows loss_high, loss_low, isolation.
