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

Symbol pins out of step
   xschem exits with status 10 when a symbol's pins differ from the schematic's port pins. The
   Makefile stops there. The symbols of the pair, bias, detector and injector are typed out by the
   scripts in xschem/gen from their port lists; the comparator's symbol is drawn by hand.

Measures on expressions
   ``meas ... find par('...')`` is not accepted in ``.control``, and the failed measure voided the
   sequence run. The difference is formed with ``let`` first.

Detector reading set by the solver tolerance
   With ngspice's default reltol of 1e-3 the detector gate, fed through 25 kohm, settled a few mV
   away from its bias, and the mean drain current moved by up to 7% with the time step (8.29 uA at
   16 ps, 8.81 uA at 4 ps, 8.56 uA at 1 ps for one tone). The Newton error of the gate's tiny
   currents, times 25 kohm, was the shift. At reltol 1e-5 the current agrees within 0.1% from 16 ps
   to 1 ps, so every simulation of signoff/ikalna.toml runs at reltol 1e-5.
