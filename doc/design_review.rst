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

Review of the first cut
-----------------------

The first cut on schematics was reviewed in the same way, from its netlists, benches and
whole-circuit waveforms, with runs at the five corners and at four crossings. Each case below
has the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E1
     - Three schematics and four symbols were typed out by a Python schematic writer.
     - style
     - The writer is removed. ikalna_att, ikalna_det and ikalna_cmp are kept by hand like the
       other leaves, with the reason for each size beside its device.
     - ``make netlist`` runs xschem on every leaf in CI.
   * - E2
     - At tt the whole circuit's 25 dB step read 51 mV against the 60 mV threshold, about 2
       combined sigma of detector and comparator mismatch, because the detector's level at
       -19 dBm spread from 120 mV (tt) to 76 mV (ss_hot).
     - major
     - The detector's bias now tracks temperature. Three reference units carry about 25 uA from
       rref, and the signal gates sit roff (about 110 mV at 27 C) below the diode, so their
       current rises with temperature and offsets the fall of the law's gain with n Ut. The load
       rose to 168 kohm in three units. On the extracted core at -19 dBm the level reads 87.5 mV
       (tt) and spreads from 79.0 mV (ss_hot) to 96.3 mV (ss_cold), 17 mV where it was 44 mV
       (``signoff run signoff/ikalna.toml`` in CI at commit 65ccbff). The 25 dB step reads
       30.8 mV at tt, 9 combined sigma (1.86 mV of detector, 2.65 mV of comparator) below the
       threshold.
     - ``make sequence-mismatch`` runs the whole circuit at tt over 10 fixed-seed samples and
       records how many read 10 (doc/runs/sequence_mismatch.txt): 10 of 10.
   * - E3
     - The filtered outputs carried about 10 mV peak to peak of 2.44 GHz ripple at the high
       level, and the strobe pulled frep - fdet by up to 40 mV.
     - major
     - Each detector drain now reaches its filter node through 100 kohm of res_high_po, so the
       drain's carrier is filtered twice, and the filter is 0.36 pF to vdd on each side. The
       comparator's kick still reaches the filter node, but it is the same on both sides (E7)
       and it settles within one clock period. On the extracted core the ripple is at most
       0.35 mV and the kick leaves at most 0.65 mV at the next decision (ss_hot), in the CI run
       at commit 65ccbff.
     - ``detector`` prints ripple_mv and kick_residual_mv; rows decision_ripple (1 mV at most)
       and kick_settling (1 mV at most) at every corner.
   * - E4
     - The sequence bench anchored vthp at 0.736 vdd + 0.187 V, a fit to schematic runs.
     - minor
     - testgain prints the zero-state vrep (vrep_zero_v). On the extracted core at the five
       corners it is 1.6575 V (tt), 1.4074 V (ss_hot), 1.5031 V (ss_cold), 1.8122 V (ff_hot)
       and 1.9022 V (ff_cold), from ``signoff sim signoff/ikalna.toml testgain``. The bench now
       sets vthp to 1.1165 vdd - 0.3559 V - 0.742 mV/K (T - 27 C), which fits those within
       3.7 mV, and states that error beside it. The error moves the threshold pair's common
       mode, not vthp - vthn. Those readings came from a three-sample extrapolation of a tester
       line that had far from settled; the held zero state read settled at the pins is 1.6445 V
       at tt, and the fit is now 1.1255 vdd - 0.3846 V - 0.744 mV/K (T - 27 C), within 3.3 mV.
     - ``sequence`` at every corner, and ``make sequence-mismatch``.
   * - E5
     - testgain's hold run fell to 5 to 14 ps steps while a step was on.
     - major
     - ngspice cuts trtol from 7 to 1 in any circuit that holds XSPICE devices, and the hold
       run carries ikalna_seq in d_cosim. ``set xtrtol=7`` restores the tolerance of the law
       run, which has no such device, so the law and the held readings are now taken with the
       same error. The hold run at tt fell from 518 s to 259 s, and its 25 dB reading moved from
       51.6 mV to 50.1 mV. The sequence bench takes the same setting.
     - CI prints the time of each bench (tools/bench_times.py).
   * - E6
     - The bias's series switch passed about 37 uA at ss_cold, and the benches' ideal iref source
       drove the pin to 6.18 V on a 1.62 V supply.
     - blocker
     - The switch is removed, pd pulls the diode node low, and every bench feeds iref from a
       pmos mirror on vdd (benches/reference.spice) that pd gates off. At ss_cold the pin sits at
       0.92 V and S21 on the schematics rose from 13.6 dB to 16.3 dB.
     - Every bench prints v_iref. The row iref_headroom holds vdd - v(iref) to 0.2 V or more in
       ``sparam``, and signoff/ikalna_bias.toml holds the extracted mirror to 4.0 to 5.5 mA.
   * - E7
     - The offset bench drove the comparator through 25 kohm and 4 pF, while the detector's
       outputs are softer, so the threshold-gain ratio read 1.066 at tt behind the detector's own
       network, outside 0.95 to 1.05.
     - major
     - The threshold pair's gates now sit behind a copy of the detector's load and filter inside
       ikalna_cmp, so both pairs see the same kick. The offset bench drives the comparator
       through the detector's exact load resistors and filter capacitors. thr_gain_ratio reads
       1.0002 at every corner, with an offset sigma of 2.35 to 3.20 mV over 30 samples (CI run
       at commit 65ccbff). Since review case F8 the bench drives the comparator from the
       detector itself at zero input and takes the ratio with vthp 20 mV above and below frep
       (doc/failures.rst, "Offset bench beside the detector's levels").
     - ``offset`` at every corner; rows threshold_gain and offset_corners.
   * - E8
     - The replica's tap capacitor went to vss while the signal's goes to the drain, which
       follows vdd at low frequency, so 30 mV peak of 50 MHz on vdd shifted vrep - vdet by
       +5.9 mV toward a pass.
     - major
     - The replica's tap has its top plate on vdd. With the same ripple the shift is -0.06 to
       -0.10 mV over the five corners on the extracted core (CI run at commit 65ccbff).
     - ``supply_ripple`` prints ripple_shift_mv; row supply_shift (within 1 mV) at every corner.
   * - E9
     - A start edge while pd was high left done high with the last result, so a powered-down part
       read a pass.
     - major
     - A start edge under pd ends at once in done with 00.
     - tb/ikalna_seq_tb.sv: a run that reads 10, then pd and a new start, must give 00 with done.
       The case fails on the first cut's sequencer.
   * - E10
     - The kit's nfet model and a capacitance-only extraction carry no gate resistance, so M1's
       poly gate was noiseless.
     - major
     - M1 and M2 are contacted at both ends of every finger with two contacts a bar.
       ikalna_lna carries the drawn gate resistance as 5.6 ohm (M1) and 7.5 ohm (M2), from a
       model of the drawn network (finger poly, contacts, li and met1 buses). Magic's resistance
       extraction with each finger lumped at one node gives 8.7 and 10.5 ohm, which the same
       model reproduces within 2%.
     - ``noise`` includes rg1 and rg2 at every corner.

Review of the drawn core
------------------------

The landed design with its core drawn and extracted was reviewed in the same way. The cases below
are those that the work on the sign-off's time, the test mode's benches and the datasheet took
up. The others (F2 to F4, F6, F7, F9 to F11), which wait for the package, ratings and low-gain
work, and what remains of F5 are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - On 8 cores that other runs also used, testgain had not finished a corner after 45 minutes,
       so the sign-off failed. Unloaded it took 1171 to 1202 s a corner and .ci/run 1783 to 1839 s.
     - blocker
     - testgain reads each law point and held state from short runs of the whole circuit at
       ikalna's pins, each started with the vdet line preset to a trial level and settled by its
       one-pole remainder, so it simulates about 1.7 us a corner in place of 7.7 us. KLU solves
       the long transient decks, the ripple bench takes its clean level from the operating
       point, the longest benches start first, and the drawn cells' configurations and the unit
       tests run beside the whole circuit's sign-off.
     - CI prints each bench's time and the total (tools/bench_times.py); the times are recorded
       in doc/runs/ci_times.txt and doc/runs/testgain.rst.
   * - F5
     - The datasheet said result[1] means at least 11 dB; at 60 mV it flips at 9.3 to 10.8 dB.
     - major
     - The datasheet states each corner's flip gain; the 11 dB threshold is pending.
     - Law and step-loss tables, CI at commit 766b432.
   * - F8
     - The offset bench set the signal pair 0.15 to 0.35 V below vdd, while the zero-input frep
       sits 62 mV below vdd at ff_cold, and it placed vthp at the signal pair's level, so the
       threshold gain read 1.0002 at every corner.
     - minor
     - The bench drives the comparator from ikalna_det at zero input, so its levels are the
       detector's own at every corner and sample, and reads the threshold gain with vthp 20 mV
       above and below frep. At those levels the offset sigma read 4.23 mV at ff_cold, over the
       4 mV row, so the comparator's pairs now run from current sources in place of their
       degeneration resistors (doc/failures.rst, Offset at the detector's level).
     - ``offset`` at every corner: sigma 2.36 to 3.93 mV, threshold gain 0.959 to 0.977; rows
       offset, offset_corners and threshold_gain. tests/test_offset_bench.py.
   * - F12
     - meas/rf.py and meas/stress.py opened with docstrings that summarised their modes,
       benches/reference.spice with a summary, and the model carried long derivations in its
       comments.
     - style
     - Rewritten as labels, with a reason only where a reader would not expect the line. The
       model and the reference deck are unchanged but for their comments.
     - Reading; the model bench's figures are unchanged to the last digit at tt.
   * - F13
     - On a machine whose python3 is the distribution's own, .ci/run stopped at its first step,
       since pip refuses to install into an externally managed environment.
     - minor
     - .ci/run installs pytest into a virtual environment under build/, and installs the
       distribution's python3-venv first where the venv module is missing.
     - .ci/run with /usr/bin/python3 (Python 3.13, externally managed) first on PATH and an empty
       HOME.

Review of the plan for the low-gain setting and the package
------------------------------------------------------------

Two cases of that review concern the sign-off's time and the test mode's reading rule. The
others wait for the package, ratings and low-gain work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - G7
     - The loaded CI run slowed testgain 2.25 times, so a 20 minute aim becomes 45 minutes on
       such a machine.
     - minor
     - testgain within 5 minutes a corner and .ci/run within 13 minutes on 8 cores.
     - ``testgain`` at every corner, times in doc/runs/testgain.rst; doc/runs/ci_times.txt.
   * - G10
     - The tester read the step whose level lay between 40 and 300 mV, but at tt the high step
       gives 378 mV and the low step 30 mV, so no step qualified. The plan gave the detector
       about 10 uA a branch where the built one runs near 0.8 uA.
     - minor
     - The tester reads the high step. The law is tabulated at the pins from -23 to -11 dBm into
       the rfout load, which covers a part of 8 dB up to the highest gain of the corners, and
       testgain prints the detector's load and branch current, which the datasheet states.
     - ``testgain`` at every corner; tests/test_law.py.
