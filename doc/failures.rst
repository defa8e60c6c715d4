Design failures
===============

Each entry is a failure met while designing IKALNA, with its cause and the fix. Runs named here are
``signoff sim`` runs on the schematics unless another run is named.

LNA core
--------

Drain tank tuned high
   The first guess of Ld = 4 nH put the S21 peak at 3.22 GHz, with 9.6 dB at 2.44 GHz. The drain
   capacitance (M2, the detector tap, Cout and the wiring) was about 0.6 pF, twice the estimate.
   Ld was raised to 8 nH from the sizing sweep, which also raises the Q 10 parallel resistance to
   about 1.2 kohm.

Input match short of -12 dB
   With Cex = 300 fF the worst S11 in band was -8.9 dB at tt. The real part of Zin was below 50 ohm
   because gm Ls / Ct was too small against the inductor losses. The sweep moved Cex to 450 fF with
   Lg = 6 nH and Ls = 0.8 nH, which gives -17 dB at tt and -11 dB at ff_cold.

Drain load below 300 ohm
   With Cout = 0.5 pF the parallel resistance at the drain was 252 ohm, because the series Cout and
   shunt Lout stepped the 50 ohm load up to only about 340 ohm. Cout was cut to 0.35 pF, so the
   load steps up to about 600 ohm and the drain sees about 410 ohm at tt.

Mirror starved by its series switch
   The first bias passed the reference through an nfet switch with its gate at vdd and its source
   at the diode near 0.85 V. At ss_cold that switch had 0.77 V of gate drive against 0.85 V of
   threshold and passed about 37 uA, and the benches' ideal current source hid it by driving the
   iref pin to 6.18 V on a 1.62 V supply. The switch is gone. pd pulls the diode node low and the
   bench reference, a pmos mirror from vdd, is gated off with it. From that reference the pin sits
   at 0.92 V at ss_cold, and S21 there rose from 13.6 dB to 16.3 dB on the schematics.

Mirror ratio below 50
   With M1's stand-in at a fixed 0.6 V drain the bias bench read 4.27 mA at tt. The short devices
   have about 2.4 mA/V of output slope, and M1's drain sits at the cascode node, 0.63 to 1.06 V over
   corners, below or above the diode. The bench now puts M1 under an M2 stand-in with Ld and Ls, as
   in use, and reads 4.09 to 5.00 mA over the five corners.

Cascode node as a wire
   Drawn as one stack with the 50 cascode islands contacted and strapped on met1, the pair matched
   its schematic, but the strap added about 36 fF on the cascode node. Left uncontacted, each
   island is a net of its own, and netgen merges parallel devices but not series stacks, so the
   two-device schematic could not match. The schematic now draws 50 separate stacks (M1[49:0] and
   M2[49:0] on c[49:0]), and the islands are 0.21 um of bare diffusion with 3.9 fF on all of them.

Gate resistance of the drawn pair
   The first estimate of 1.6 ohm counted only the finger poly. Magic's table gives 152 ohm a poly
   contact, and the poly beyond the diffusion, the li risers and the met1 buses add as much again.
   A model of the drawn network gives 5.6 ohm for M1 and 7.5 ohm for M2, and Magic's resistance
   extraction gives 8.7 and 10.5 ohm with each finger lumped at one node, which the same model
   reproduces within 2%. ikalna_lna carries 5.6 and 7.5 ohm.

Gate bars too narrow for two contacts
   A bar over two fingers with 0.29 um islands is 0.59 um wide, and two poly contacts need 0.61 um.
   The contacted islands are 0.31 um.

Stale cell in the layout folder
   A script loaded an ikalna_pair.mag left by an earlier run and painted over it, which gave 2615
   Magic DRC errors and shorted every port. The scripts write only GDS.

Injector
--------

Step loss set by the resistor spread
   A plain series resistor from tport to rfin moved the 15 dB step by about 1 dB each way over
   corners with the res_high_po sheet spread. Each step now has a shunt leg at tport as well as a
   series leg, so the ratio sets the loss. The cost is a 36 ohm source left to the LNA on the 15 dB
   step, against 41.8 ohm for the series resistor.

Off capacitance at rfin
   A 26 um series switch put 37 fF on rfin at ss_hot. The series switches are 17 um and 10 um with
   L = 0.5 um resistors, which gives 27.4 fF at worst.

Switch on-resistance in the 15 dB step
   A hand estimate showed that a 25 to 45 ohm series switch moves the 15 dB step by more than
   0.5 dB over corners. The shunt leg of that step is a matched nfet, whose on-resistance tracks the
   series switch. The step still spreads 0.98 dB (14.49 dB at ff_hot to 15.47 dB at ss_hot in
   the att bench), which is listed as pending. A third try put half of the shunt in poly (a 28 um
   switch with four 101 ohm units in parallel) so that it would track the series poly; the spread
   stayed at 0.98 dB (14.99 dB at ff_cold to 15.97 dB at ss_hot) and the change was not kept.
   The crossing runs (doc/runs/crossings.txt) add one more miss: 15.76 dB at ff, -40 C and 1.62 V
   with high resistors, where the switches are slowest against the poly.

Resistor heads without a temperature coefficient
   The kit's head resistance of res_high_po has no temperature coefficient, so resistors with
   unequal head shares drift apart with temperature (read from the model, not isolated in a run).
   Every injector resistor is 0.5 um long.

25 dB shunt made of switch
   A shunt that was mostly switch read 23.8 dB at ff_hot. It is now an 80 um switch with 20 ohm of
   poly.

Steps applied without test_en
   The and2b cells on att_hi and att_lo took pd alone, so a step raised while test_en was low
   reached the injector. Through the whole top at tt, with tport from 50 ohm and rfin terminated,
   att_hi gave 15.2 dB and att_lo 25.0 dB from tport to rfin. Both lines now pass and3b_1 cells
   with pd on A_N and test_en on B, and the same runs give 68.2 dB at tt and 62.55 dB at worst
   (ss_hot) in the att bench at the five corners.

Detector
--------

Moderate inversion
   W 40, L 1 at 10 uA sat in moderate inversion (gate at 0.58 V) and read 43 mV at tt. The devices
   are W 60, L 1 at about 4 to 5 uA with 50 kohm loads.

Offset of short devices
   W 80, L 0.5 gave a zero-input sigma of 6.7 mV. W 60, L 1 gave 6.0 mV over 30 samples.

Time step blamed for a gate shift
   In the block's own deck a 2 ps step read the detector 60% high against 0.25 ps, with the gate
   mean above its bias, and the step was cut to 0.25 ps. The cause was the solver tolerance (see
   the entry above), and the benches run at reltol 1e-4 with 16 to 20 ps steps.

Level spread over corners
   The first detector read 120 mV at tt and 76 mV at ss_hot at -19 dBm, because the law's gain
   falls with n Ut and the devices ran at a fixed current. A typical part then carried twice the
   level it needed, and its 25 dB step sat about 2 combined sigma from the threshold. The signal
   gates now sit a fixed drop (roff) below a reference diode, so their current rises with
   temperature, and the loads are 168 kohm. On the extracted core the level spreads from 79.0 mV
   (ss_hot) to 96.3 mV (ss_cold), 87.5 mV at tt (CI run at commit 65ccbff).

Carrier on the filter node
   The drain of the detector device drove its filter capacitor directly, and 10 mV peak to peak of
   the 2.44 GHz carrier reached the comparator. A 100 kohm res_high_po between drain and filter
   node filters it twice. The ripple is now 0.27 mV at tt and at most 0.35 mV on the extracted
   core (CI run at commit 65ccbff).

Replica tap to vss
   The replica's tap capacitor went to vss while the signal's goes to the drain, which follows
   vdd through Ld. Supply ripple reached one gate only, and 30 mV peak at 50 MHz moved vrep - vdet by
   +5.9 mV. The replica's tap has its top plate on vdd, and the shift is -0.08 mV at tt
   (``supply_ripple``, CI run at commit 65ccbff).

Comparator
----------

Output flipped after the strobe
   200 fF test capacitors on the integrating nodes pulled an output down through the latch NMOS
   during precharge, and the set inverter fired. The capacitors were removed, the precharge of those
   nodes widened to 2 um, and the set and reset inverters skewed to a low threshold.

Kickback through a triode tail
   Long triode tail and degeneration devices pumped the source nodes above vdd at the strobe edge,
   so kickback decided the outcome. Degeneration is in res_high_po resistors behind one short tail
   switch.

Decision inverted at unequal common modes
   With one degeneration resistor per input device, the decision inverted when one pair sat 100 mV
   above the other, because each integrating node followed its own source in triode. The devices of
   each pair share a source node with one resistor per pair.

Threshold gain against common mode
   Each pair's current is (Vcm - Vgs) / R, so a 100 mV common-mode difference between the pairs
   moved the threshold gain by 13 to 29% over corners. The threshold pair is used with vthp at the
   zero-state vrep and vthn one threshold below it, so at the trip point both pairs see the same
   levels, and the gain then lies within 2.5% of the signal pair's. Centred about vrep instead, the
   ratio was 1.074 at the low end of the range at tt.

Bisection step
   A 100 ps maximum step gave random decisions in the offset bench. It runs at 50 ps, checked
   against 20 ps.

Threshold pair behind a stiff source
   The offset bench drove the comparator through 25 kohm and 4 pF, while the detector's outputs
   are far softer. Behind the detector's own network the signal pair's Cgd kicked its inputs and
   the threshold lines (20 pF) did not move, so the threshold gain read 1.066 at tt. The threshold
   pair's gates sit behind a copy of the detector's load and filter inside ikalna_cmp, and the bench
   drives the signal pair through the detector's own values. The ratio is 1.0002 at tt.

Offset bench beside the detector's levels
   The offset bench set the signal pair's levels from sources 0.15 to 0.35 V below vdd, while the
   zero-input frep sits 62 mV below vdd at ff_cold, and it placed vthp at vrep, so both pairs sat
   at the same levels at the trip point and the threshold gain read 1.0002 at every corner. In the
   sequence frep sits 10 to 18 mV above vthp at the strobes. The bench also repeated the
   detector's load and filter values. It now drives the comparator from ikalna_det itself,
   enabled at zero input, and draws a test current from fdet, so the levels are the detector's
   own at every corner and sample. The trip point is read as frep - fdet at the comparator's
   inputs, which leaves the detector's own offset out. With vthp 20 mV above and below frep the
   threshold gain reads 0.955 at ss_hot and 0.973 at tt, the low side being the worse one at
   every corner but ff_cold (``signoff sim signoff/ikalna.toml offset --samples 0`` at the five
   corners).

Offset at the detector's level
   At the detector's own levels the offset sigma over 30 samples reads 3.00 mV at tt, 2.35 mV at
   ss_hot, 3.00 mV at ss_cold, 3.36 mV at ff_hot and 4.23 mV at ff_cold, over the 4 mV row
   (``signoff sim signoff/ikalna.toml offset --samples 30``), against 2.65 mV at tt and 2.63 mV at
   ff_cold with the levels 0.25 V below vdd. The former bench with its offset search moved to
   62 mV below vdd read 5.60 mV at ff_cold, so the level and not the detector sets the rise. Near
   vdd the pairs run at a high current through their degeneration, the integrating nodes fall
   early and the latch's nfets (XM9, XM10, W 4, L 0.3) decide with little gain ahead of them. A
   5 mV step in series with the gate of XM9 moved the offset by 4.3 mV at ff_cold and 2.8 mV at
   tt, against 5.0 mV for an input device and under 0.1 mV for a latch pfet (nominal runs of
   the offset search alone).

   The input pairs' sources sat near 1.45 V at ff_cold, so the input devices fell into triode at
   about the time the latch's nfets turned on, and a waveform of one strobe showed the integrating
   nodes tracking the sources down. Seven tries on the latch and the degeneration, each 30
   samples at ff_cold, all read worse: latch nfets of W 16, L 0.3 (5.88 mV), W 8, L 0.6 (4.90 mV),
   W 2, L 0.3 (4.70 mV), W 4, L 1 (5.25 mV) and W 2, L 0.6 (4.40 mV), the degeneration halved
   (4.74 mV), and halved with a latch of W 8 (4.97 mV). A larger latch raised its own share faster
   than its mismatch fell, 2.9 times a step at its gate for W 16 against 0.85 for W 4. Each pair
   now has its own current source (MT1, MT2, W 8, L 2) mirrored from a bias that test_en switches
   on, about 20 uA a pair at tt, in place of its resistor. A latch step then moves the offset by
   0.62 times itself at ff_cold, and the sigma reads 2.83 mV at tt, 2.36 mV at ss_hot, 3.01 mV at
   ss_cold, 2.91 mV at ff_hot and 3.93 mV at ff_cold, with the threshold gain 0.959 to 0.977
   (``signoff sim signoff/ikalna.toml offset`` at the five corners). Twice and four times that
   current read 4.08 and 4.33 mV at ff_cold, and half of it 3.64 mV with a threshold gain of 0.948.
   ff_cold keeps the least margin of any offset figure.

Decision time of the current-source tails
   The comparator run of the model bench (30 mV either side of the threshold) reads 11.8 ns from
   strobe to cmp_q at tt and 16.1 ns at ss_cold with the current-source tails, against 3.1 ns at
   tt with the degeneration resistors, since the whole decision now flows through about 20 uA a
   pair. ikalna_seq takes the result one clock period (20 ns) after the strobe rises, so about
   4 ns remain at ss_cold for 30 mV, and a part within a few mV of the threshold may be taken
   before its decision. The model bench's check of the delay was raised from 10 ns to that
   period. Not mended, and listed in signoff/pending.

Tail bias in the offset bench
   The tail bias takes about 10 ns to rise at ss_cold. The offset bench first raised test_en 0.5 ns
   before each strobe to clear the latch, so every decision came while the bias rose, and the
   nominal offset read 4.4 mV at ss_cold. In the sequence test_en rises 800 ns before the first
   strobe. The bench now holds test_en high from the operating point and presets the sr latch
   cleared, and the nominal offset is under 1 mV at every corner.

Test-mode bench
---------------

Twenty minutes a corner
   testgain ran the whole circuit through ikalna_seq for 4.5 us and tabulated the law in a second
   run of 3.2 us, at 20 ps steps and about 2.5 ms a step on the extracted core, and took up to
   1202 s a corner. Most of the run waited for the tester line, whose 20 pF settles through the
   detector's load with a time constant of 2.9 to 4.0 us, and the held readings still leaned on a
   three-sample extrapolation (243 mV of it for the high step at tt). Each level is now a run of
   about 90 ns started with the vdet line preset to a trial level. After the tone's fast
   transient the slope of the level gives the one-pole remainder, a second run started on that
   estimate gives the line's time constant and shows that the level stays, and a third is made
   only where it moves by more than 0.5 mV or 0.5%. A corner takes 15 to 16 runs and 201 to 222 s
   in CI (doc/runs/testgain.rst).

Law at the open filter nodes
   The law was read at fdet and frep with the pins open, while the tester reads the pins with its
   10 Mohm on them, which draws current through the detector's load. At ss_hot and -14.58 dBm the
   open node settles at 248.7 mV and the pins at 241.3 mV, so the former law read 3.0% (0.13 dB)
   high against the reading it converted. The law is now read at the pins, like the held states.

Solver settings that moved the detector
   A state run at tt, read at the open filter node after 141 ns, gave 354.9 mV with the default
   solver and 355.2 mV with KLU, but 344.7 mV with ``bypass=1`` and 350.7 mV with ``trtol=10``,
   and 367.3 mV at 5 ps steps. Only KLU was kept, in the long transient decks (the detector bench
   reads 87.521 mV at tt with either solver). The 20 ps steps leave the detector about 3% low
   against 5 ps, alike in the law and the held states, so the test-mode result keeps it out.

Zero-state vrep from an unsettled line
   The former hold run read vrep_zero_v as 1.6575 V at tt from a line precharged to the open
   filter level, 27 mV above the loaded one, and extrapolated over 750 ns of a 3.4 us settling.
   The settled level at the pins is 1.6445 V, which the model's 1.645 V matches. The sequence
   bench's threshold fit was redone on the settled levels (1.1255 vdd - 0.3846 V - 0.744 mV/K,
   within 3.3 mV), and the sequence reads 10 at every corner as before.

Sequencer
---------

Start held through reset
   A start already high when reset was released started a run. The start synchroniser is preset by
   reset.

Unit time of the co-simulation
   Without a timescale Icarus ran the sequencer in 1 s units and nothing moved in d_cosim. The RTL
   carries a timescale of 1 ns / 1 ps.

Bridge thresholds
   An adc bridge with in_low below in_high passes an edge through x, and 0 to x to 1 counts as two
   rising clock edges. The bridges have equal thresholds.

Gain parts of the logic testbench
   The first parts scaled the model's gm by 0.5 and 2 on a square-law estimate, and both still
   read 10. At 0.5 the high step stayed above the threshold, and at 2 the low step read 47.5 mV,
   because the gain flattens near 21 dB once the input match leaves 50 ohm. A sweep of the scale
   from 0.2 to 6 on the model gave 0.2 for a part that reads 00 and 6 for one that reads 11.

Reading window of the hold check
   The hold check first required the step reading to lie between 40 and 300 mV at typical. On the
   model the high step holds 378 mV and the low step 30 mV, so neither passed. The tester's rule,
   as testgain applies it, takes the high step unless it exceeds 300 mV, with no lower floor, and
   the check now follows that rule.

Sequencer flow
--------------

Antenna check on an empty report
   The first flow script looked for "Found 0 ... violations" in the router's antenna log, and
   stopped on a clean route because check_antennas leaves that report empty when there are none.
   flow/run.sh now reads the router's violation and antenna counts from the route stage's
   metrics file and fails when a key is missing.

Flow under a parallel make
   A CI run with make -j2 check (commit c3cb423) stopped the flow bench before the floorplan,
   with "No rule to make target ... 2_1_floorplan.sdc". The stock flow's make inherited the
   parent's job settings and ran its rules in parallel, which they do not allow. CI went back to
   a plain make check, and flow/run.sh now clears MAKEFLAGS, MFLAGS and MAKELEVEL, after which the
   bench under a make -j2 parent gave 0 violations, 4.19 ns and 0.101 ns, as before.

Clock target of abc
   The flow takes abc's clock target from the first -period in the SDC and reads it as
   picoseconds, so the 20 ns clock would have asked abc for 20 ps. flow/config.mk sets
   ABC_CLOCK_PERIOD_IN_PS to 20000.

Bench and tool traps
--------------------

Noise of a resistor with an instance temperature
   The noise bench first held its source resistor at 290 K with ``temp=16.85``. ngspice 45 takes
   the thermal noise of such a resistor 27 K too hot (317 K, checked against a lone resistor), so
   the noise figure read 0.25 dB high at tt and the 3.01 dB pad case read 3.67 dB at 85 C. The
   source and the load are now noiseless (``noisy=0``) and meas/rf.py adds the source's kT0, so F
   is referred to 290 K at every corner.

Single-point sweeps
   An ``sp`` or ``noise`` sweep of one point leaves scalars, and indexing them in ``.control``
   failed with an empty figure line rather than an error. The sweeps now take three points about
   2.44 GHz and read the middle one.

Nested includes in a deck
   signoff inlines a deck's ``.include`` files into the run deck, so an include inside an included
   file would be resolved from the run folder. Each deck includes the inductor model, the LNA
   level and the top level itself, and none of them includes another.

Off-state figures at zero bias
   In the off state the injector's switches sit at zero drain-source bias, and ngspice's BSIM4
   takes the sense of each switch from the sign of a residue near 1e-259 V that the operating point
   leaves. Every figure of the att bench that reads the off state therefore has two values (iso_db
   is 72.32 or 76.61 dB at tt), and the rest of the deck decides which one a run gives. When the
   whole top joined the bench, iso_db moved from 70.25 to 64.92 dB at ff_hot and from 78.99 to
   77.89 dB at ff_cold, and cin_off_ff and rin_off_kohm moved at tt, ff_hot and ff_cold, with the
   injector unchanged. A second circuit in the same deck was tried with ``.if``, but any ``.if``,
   even ``.if (0 == 1)``, stopped ngspice 45 on undefined parameters in the kit's resistor and
   capacitor models. The figures stand as the runs give them, more than 20 dB above their rows.

Symbol pins out of step
   xschem exits with status 10 when a symbol's pins differ from the schematic's port pins. The
   Makefile stops there. The symbols are kept by hand beside their schematics, and a port change
   is made in both.

Negative values in compose
   ``compose shifts values 0 0.02 0.02 -0.02 -0.02`` reads ``0.02 -0.02`` as a subtraction and
   gives three values, so the offset bench indexed past the end and ngspice printed only
   "upper limit" warnings, which signoff took as a failed run. The negative entries are set with
   ``let`` after the compose.

Measures on expressions
   ``meas ... find par('...')`` is not accepted in ``.control``, and the failed measure voided the
   sequence run. The difference is formed with ``let`` first.

Detector reading set by the solver tolerance
   With ngspice's default reltol of 1e-3 the detector gate, fed through 25 kohm, settled a few mV
   away from its bias, and the mean drain current moved by up to 7% with the time step (8.29 uA at
   16 ps, 8.81 uA at 4 ps, 8.56 uA at 1 ps for one tone into the detector alone). The Newton error
   of the gate's tiny currents, times 25 kohm, was the shift. At reltol 1e-5 the current agrees
   within 0.1% from 16 ps to 1 ps. reltol 1e-5 more than doubled the time of the whole-circuit
   run, and 1e-4 gives 8.25 uA at 16 ps and 4 ps (0.7 mV of gate shift is left at 1 ps), so every
   simulation of signoff/ikalna.toml runs at reltol 1e-4 with steps of 16 to 20 ps. The detector
   bench read 138.5 mV at 1e-4 and 139.3 mV (scaled to the same power) at 1e-5.

Typical part close to reading 11
   With the first detector (reference through four load units) the whole circuit at tt read 59.2 mV
   at the 25 dB step against the 60 mV threshold, so a typical part returned 10 by under 1 mV. The
   detector is most sensitive at 27 C and the LNA has 17.5 dB there. The reference now runs through
   five load units, which takes the detector at -19 dBm from 138 to 120 mV at tt and from 89 to
   76 mV at ss_hot, and the 25 dB step to 51 mV.

One analysis per co-simulation
   The sequence bench first took the tester's zero reading from an operating point with test_en
   held high, then ran the transient. d_cosim connected no ports in the second analysis (input
   counts 7/0) and the run gave no figure. The threshold now sits at the zero-state vrep that
   testgain read at the five corners, then fitted as 0.736 vdd + 0.187 V (within 17 mV of each). The
   fit has since been redone on the extracted core, and the sequence deck states the one in use.

Small steps under XSPICE
   testgain's hold run fell to 5 to 14 ps steps while a step was on. ngspice cuts trtol from 7 to
   1 in a circuit that holds XSPICE devices, and the hold and sequence runs carry ikalna_seq in
   d_cosim. Both decks set ``xtrtol=7``, and the hold run at tt fell from 518 s to 259 s. The
   test-mode bench has since dropped the sequencer, and only the sequence deck sets it.

Low end of the law at ss_hot
   With the detector of the second cut, the law's two lowest points at ss_hot read 3.22 mV at
   -38.5 dBm and 3.02 mV at -35.5 dBm, and testgain stopped on a law that was not monotonic. The
   onset of the tone leaves a slow settling of 1 to 2 mV, larger than those levels. The lowest
   held reading is 14.1 mV (the 25 dB step at ss_hot), so the law starts at -32 dBm. Its
   first point still carries about 2 mV of that settling at ss_hot (5.4 mV at -32.6 dBm).

Sequencer image missing
   A testgain run on a fresh build found no build/seq/ikalna_seq.vvp. d_cosim warned and ran with
   no ports, and the bench stopped only at its check of test_en. The bench now stops at once when
   the image is missing.

Sequencer image behind a path with capitals
   A CI run in a folder named by mktemp (tmp.lolrh455Ck) read every held state as idle, and one
   hold run hung. ngspice lowercases the .model line, so the d_cosim argument named
   /tmp/tmp.lolrh455ck/... and Icarus found no file. testgain now copies the image into its run
   folder and names it ./ikalna_seq.vvp, and it stops on Icarus's "unable to open" and on
   d_cosim's port-count warning. The sequence bench takes the image through signoff's $ROOT, which
   was not affected.
