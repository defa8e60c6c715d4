IKALNA datasheet
================

IKALNA is a 2.4 GHz low-noise amplifier hard macro on SKY130 for a wireless sensor-node
receiver. It is an inductively degenerated cascode LNA whose input device is noise-matched at
5 mA with a gate-source MIM capacitor (Cex) beside its own Cgs, so the gate and source inductors
stay at 6.8 nH in all (power-constrained noise matching, Andreani and Sjoland, "Noise
optimization of an inductively degenerated CMOS low noise amplifier", IEEE TCAS-II, 2001). A
production test mode lets a low-cost tester inject one tone through an on-chip attenuator and
read the RF gain back as a DC level and a two-bit result. A test sequencer, ikalna_seq, in
sky130_fd_sc_hd standard cells runs the test from a 50 MHz tester clock.

The gate, source, drain and output inductors are lumped models of Q 10 at 2.44 GHz placed
outside the drawn core. The drawn core is ikalna_pair (input device and cascode), ikalna_bias
(the 1:50 mirror with power-down) and ikalna_det (detector and idle replica). The injector
(ikalna_att), the comparator (ikalna_cmp) and the kit cells on the control lines are simulated
from their schematics with estimated wire loads.

Every figure below names its source (the model, a schematic or the extracted core) and the run
that made it. Tables marked as generated are typed out by tools/datasheet_tables.py from the
files of that run.

.. contents::
   :local:

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - rfin
     - in
     - RF input, 50 ohm, DC level set by the source (0 V)
   * - rfout
     - out
     - RF output into 50 ohm, AC-coupled, DC to vss through the output inductor
   * - tport
     - in
     - test tone from a 50 ohm source, DC at 0 V
   * - iref
     - in
     - 100 uA reference current into the pin, gated off by the system in power-down
   * - pd
     - in
     - power-down, high is off; overrides test_en and aborts a running test
   * - test_en, att_hi, att_lo, strobe, pins_on
     - in
     - test controls from ikalna_seq, each through a kit buffer or gate inside
   * - cmp_q
     - out
     - latched comparator decision, high when vrep - vdet exceeds vthp - vthn
   * - vthp, vthn
     - in
     - threshold pair from the tester, a DC pair near the vrep level
   * - vdet, vrep
     - out
     - filtered detector and replica levels for the tester's DC reading, connected only while
       pins_on is high

The sequencer's own pins are listed under `Test sequencer`_.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - junction temperature
     - -40
     - 27
     - 85
     - C
   * - reference current into iref
     -
     - 100
     -
     - uA
   * - headroom of the reference source, vdd less v(iref)
     - 0.2
     -
     -
     - V
   * - source and load impedance at rfin, rfout and tport
     -
     - 50
     -
     - ohm
   * - tester clock clk
     -
     - 50
     -
     - MHz
   * - test tone at tport, available power at 2.44 GHz
     -
     - -15
     -
     - dBm
   * - tester line on vdet and vrep
     -
     - 20 pF, 10 Mohm
     -
     -

The reference source must keep 0.2 V of headroom below vdd with 100 uA flowing. The benches
feed iref from a pmos mirror on vdd, and the pin then sits 0.70 V (ss_cold) to 1.16 V below vdd
(the project's row iref_headroom in the table of rows).
In power-down the system gates the reference off. The macro pulls the mirror's gate low itself,
so a reference left on in power-down costs its own current but no more.

The corners of every table are:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - nominal
   * - ss_hot
     - slow
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low
   * - ff_cold
     - fast
     - 1.98 V
     - -40 C
     - low

Electrical characteristics
--------------------------

The tables below come from one run of ``signoff run signoff/ikalna.toml``, named in each
caption. The first holds every row of the specification and the project's own rows at every
corner. A row measured with mismatch samples gives the sigma of 30 samples. Rows marked pending
are listed in signoff/pending with their reason, and the stretch rows gate nothing. The others
give the model against the transistors, the step losses and zero-input replica level that the
tester needs, and the detector law at each corner.

.. include:: datasheet_tables.rst

Curves
~~~~~~

The curves come from the same run as the tables, drawn by tools/plot_curves.py.

.. image:: img/ikalna_sparam.png

.. image:: img/ikalna_nf.png

Noise figure is taken from ``.noise``, with the source held at 290 K and a noiseless load.
ngspice has no periodic noise analysis, so the noise of the test circuits in operation is not
part of it. They are off in normal operation.

Large signals
~~~~~~~~~~~~~

The input 1 dB compression point and third-order intercept come from the model, with the pair's
nonlinearity taken from a run of the drawn pair and bias at each corner. They are in the
table of the model against the transistors above.

The cascode drain swings about vdd, so the pair's devices see more than the 1.98 V of the kit's
1.8 V devices well before the amplifier compresses. ``make stress`` runs the whole circuit on the
extracted core at tt with a tone at rfin stepped from -45 to 0 dBm, and reads the largest
voltage across any two terminals of each device of the pair.

.. list-table:: Largest voltage across two terminals of the pair, extracted core at tt (``make stress``, doc/runs/stress.txt)
   :header-rows: 1

   * - tone at rfin (dBm)
     - largest voltage (V)
   * - -45
     - 1.80
   * - -36
     - 1.87
   * - -30
     - 2.00
   * - -21
     - 2.45
   * - -12
     - 3.31
   * - 0
     - 3.89

From -42 dBm up, the largest voltage is the one between the cascode drain and the
substrate. It reaches 1.98 V at -30.8 dBm, which is the maximum RF input at tt by this
criterion. Note that the test mode's 15 dB step puts -30 dBm at the LNA input, where this
voltage is 2.00 V at tt, and that at a 1.98 V supply the drain's quiescent level alone is
close to 1.98 V. At the fast corners, at 1.98 V, this voltage is above 1.98 V at the test mode's
15 dB step as well.

Test mode
---------

Set-up
~~~~~~

The tester drives tport with -15 dBm available from 50 ohm at 2.44 GHz, terminates rfin in
50 ohm and loads rfout with 50 ohm. The injector's steps put -30 dBm (15 dB step) and -40 dBm
(25 dB step) at the LNA input. The loss of a step is the power available at tport over the power
delivered into the 50 ohm termination at rfin.

att_hi and att_lo reach the injector through kit and3b gates, so a step is applied only while
test_en is high and pd is low. A step raised with test_en low leaves at least 62.5 dB between
tport and rfin at every corner (rows isolation_hi_gated and isolation_lo_gated,
``signoff sim signoff/ikalna.toml att`` at the five corners).

The threshold pair is placed with vthp at the replica's zero-input level and vthn 60 mV below
it:

   vthp = 1.1255 vdd - 0.3846 V - 0.744 mV/K x (T - 27 C), vthn = vthp - 60 mV

This fit lies within 3.3 mV of the replica's zero-input level at the pins on the extracted core at
the five corners (table of step losses under Electrical characteristics). An error of this size
moves the threshold pair's common mode, not the 60 mV between its inputs. With vthp 20 mV above or
below the replica's level, the threshold pair's gain lies within 0.959 to 1.021 of the signal
pair's (row threshold_gain).

The comparator's input pairs each run from their own current source, mirrored from a bias that
test_en switches on, about 20 uA a pair at tt. The bias takes about 10 ns to rise, well within
the 800 ns between test_en and the first strobe.

Sequence
~~~~~~~~

A rising edge of start begins the sequence. start must still be low at the third rising clock
edge after rst_n rises, and an earlier edge, or start held high through reset, starts no run.
start and pd pass two-flop synchronisers, so the first control changes two to three clock cycles
after the edge.

.. list-table::
   :header-rows: 1

   * - state
     - cycles
     - outputs
   * - idle
     - until start
     - all low
   * - settle high
     - 40
     - test_en, att_hi
   * - strobe high
     - 1
     - test_en, att_hi, strobe; result[1] is taken from cmp_q on the next edge
   * - settle low
     - 30
     - test_en, att_lo
   * - strobe low
     - 1
     - test_en, att_lo, strobe; result[0] is taken on the next edge
   * - hold
     - while start stays high
     - done and result; test_en, pins_on and the step that hold_sel picks
   * - done
     - after start falls
     - done and result, until the next rising edge of start

The sequence takes about 75 clock cycles from the start edge (1.5 us). In the whole circuit on the
extracted core, done rises 1484.7 to 1484.8 ns after start at the five corners, against 2 us
(row done in the table of rows).
pd high during a run, or at a start edge, ends it at once in done with result 00. pd in the
hold state ends it in done and keeps the result.

Result codes
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - result
     - meaning
   * - 10
     - the -30 dBm step exceeds the threshold and the -40 dBm step does not. A good part reads
       10 at tt.
   * - 11
     - both steps exceed the threshold. A good part may read 11 at cold corners, where the gain
       and the detector's sensitivity are highest.
   * - 00
     - neither step exceeds the threshold (the gain is below its corner's flip gain), or the
       run was aborted by pd.
   * - 01
     - only the -40 dBm step exceeds the threshold. This cannot happen in a working part and
       marks a fault in the test path.

A part passes the gain screen when result[1] is 1. With the threshold at 60 mV, every part of at
least 11 dB reads result[1] = 1, and so does a part down to its corner's flip gain: 9.5 dB at tt,
10.8 dB at ss_hot, 9.5 dB at ss_cold, 9.3 dB at ff_hot and 9.5 dB at ff_cold, from the tables
of the detector law and step losses of the CI run at commit 766b432 (Electrical
characteristics). The gain itself comes from the DC reading.

DC reading
~~~~~~~~~~

For a measured gain, the tester keeps start high after done, so the sequencer holds the state
that hold_sel selects, with pins_on high:

.. list-table::
   :header-rows: 1

   * - hold_sel
     - state
     - use
   * - 0
     - test circuits on, 15 dB step on
     - the high step's level
   * - 1
     - test circuits on, 25 dB step on
     - the low step's level
   * - 2
     - test circuits on, both steps off
     - the zero reading
   * - 3
     - test circuits off
     - none; vdet and vrep are disconnected

vdet and vrep charge the tester line through the pin gates. Each filter node has 141 to
196 kohm of output resistance over the corners (table of step losses), so against the line's
20 pF it settles with a time constant of 2.9 to 4.0 us. The tester either holds each state for
about 20 us, as the sequencer's testbench does, or presets its lines and reads the one-pole
remainder from the slope, as the test-mode bench does. The tester then:

1. subtracts the zero reading of vrep - vdet from the high step's reading;
2. converts that level to the power delivered into the rfout load through the corner's law
   (table of the detector law under Electrical characteristics), interpolating log(level)
   linearly against dBm;
3. subtracts the power at the LNA input, -15 dBm less the high step's loss.

The law runs from -23 to -11 dBm into the load, which holds the high step's reading of every part
from 8 dB of gain up to the highest gain of the corners (18.1 dB at ff_cold). The low step's
reading is not used. The result lies within 1.5 dB of the S21 of an AC run at every corner (the
row testgain).

Detector law
~~~~~~~~~~~~

.. image:: img/ikalna_law.png

The law is the level vrep - vdet at the pins, with the tester's lines on them, above the zero
reading against the power delivered into the 50 ohm load at rfout, tabulated at each corner with
tones at rfin, from the test-mode bench of the run named in the tables. The detector's signal and
replica branches each carry 0.44 to 1.02 uA at zero input over the corners, into their loads of
141 to 196 kohm (table of step losses).

Test sequencer
--------------

ikalna_seq is synthesisable SystemVerilog (rtl/ikalna_seq.sv). Its reset is asserted
asynchronously and released synchronously.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk, rst_n
     - in
     - 50 MHz tester clock, active-low reset
   * - start
     - in
     - a rising edge starts the sequence; held high it keeps the hold state
   * - pd
     - in
     - aborts a running sequence
   * - hold_sel[1:0]
     - in
     - the state held for the DC reading after done
   * - cmp_q
     - in
     - comparator decision
   * - test_en, att_hi, att_lo, strobe, pins_on
     - out
     - to ikalna
   * - result[1:0], done
     - out
     - to the tester

ikalna_seq is placed and routed by the kit's stock OpenROAD flow on sky130hd (flow/run.sh, run
by ``make flow`` and by the bench flow) in a die of 80 um by 80 um. In the flow bench of the CI
run at commit 766b432 it holds 150 cells besides fill and taps, 34 of them flip-flops, at 39%
utilisation. The routed design is timed with the
kit's slow Liberty (ss, 100 C, 1.60 V) and fast Liberty (ff, -40 C, 1.95 V), one corner at a
time, with a 5% derate on every delay and the flow's own parasitic extraction. Its route
violations and worst setup and hold slack are the rows route, setup and hold in the table above.

.. image:: img/ikalna_seq_layout.png

Model
-----

model/ikalna_model.sv is a real-number SystemVerilog model of the macro with the same pins,
whose RF ports carry amplitudes. It serves the chip's simulations and the sequencer's
testbench. Its parameters come from block runs at each corner, made by the bench model
(meas/model.py) through the same netlists as every other bench, so the drawn cells are taken
from their extraction:

- the pair's terminal admittances at the bias point that ikalna_bias sets from 100 uA, its
  drain noise, and its drain current against gate and drain voltage, from runs of the pair and
  bias alone;
- the value of each MIM capacitor at the corner and each inductor's value and loss, from AC
  runs of the elements of the LNA level;
- the injector's admittance at rfin in each state and its step losses, from the injector alone;
- the detector's admittance and noise at the drain, its tap ratio, its filter, and its law
  vrep - vdet = V0 (I0(A / (n Ut)) - 1) fitted at gate amplitudes from drain swings of 60 and
  200 mV, cut at the level that a 1.2 V drain swing gives, from the detector alone;
- the comparator's delay, the supply currents and the isolation in power-down, from runs of
  the whole circuit with pd high or with no tone.

The gain is the exact solution of the input loop (Zin = jw(Lg + Ls) + 1/(jwCt) + wT Ls with its
losses, Ct = Cgs + Cex and wT = gm/Ct), the drain tank and the output match, with the pair's
feedback through Cgd kept, because leaving it out put the model 1.7 dB high at tt. The noise
figure adds the noise of each loss, the gate resistance, the bias and the channel to the
source's. P1dB is the lower of the compression of the pair's cubic transfer and a clip of the
drain swing at the pair's knee, and IIP3 comes from the cubic alone. The model is compared
with the transistors at 2.44 GHz only, and warns when it is used at another frequency.

The model's S21 lies within 1e-4 dB of the transistors' at every corner, since it solves the
same linear network from measured admittances. Its noise figure lies within 0.09 dB of the
transistors' .noise, and its detector level at -19 dBm into the rfout load lies about 5% above
the detector bench's at tt and ss_hot. The table of the model against the transistors above
holds every corner.

Layout
------

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - matching
   * - ikalna_pair
     - 401.2 um2
     - M1 and M2 as one merged stack of 50 fingers, gates contacted at both ends
   * - ikalna_bias
     - 86.7 um2
     - mirror diode as a unit finger of M1's size, in line with dummies
   * - ikalna_det
     - 8835.7 um2
     - signal, replica and reference units in common centroid with dummies, loads interleaved,
       filters mirrored

Each cell is drawn by one Magic Tcl script in layout/ and passes DRC in Magic and KLayout and
LVS in netgen in its own configuration. The areas are those that ``signoff run`` reported in the CI run
at commit 766b432.

.. image:: img/ikalna_pair_layout.png

.. image:: img/ikalna_bias_layout.png

.. image:: img/ikalna_det_layout.png
