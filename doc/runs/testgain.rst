Test-mode bench before and after the short runs
===============================================

This record is kept by hand from the runs named in it. The former bench ran the whole circuit
through ikalna_seq for 4.5 us and tabulated the law in a second run of 3.2 us, with the law read at
the filter nodes and the pins open. The present bench reads the law and each held state at the
pins, with the tester's lines on them, from runs of about 90 ns that start with the vdet line
preset (meas/testgain.py). It reads the high step, where the former one read the low step
whenever the high step passed 300 mV.

.. list-table:: Test-mode S21 less AC S21 (row testgain)
   :header-rows: 1

   * - corner
     - former bench, CI at commit 76b455d (dB)
     - present bench, CI at commit 766b432 (dB)
     - high step's level now (mV)
     - runs now
     - time now (s)
   * - tt
     - -0.4075 (low step)
     - -0.2866
     - 348.9
     - 16
     - 222
   * - ss_hot
     - -0.1382
     - +0.0598
     - 151.0
     - 15
     - 212
   * - ss_cold
     - -0.6384
     - -0.3646
     - 246.1
     - 16
     - 208
   * - ff_hot
     - +0.1301 (low step)
     - +0.0911
     - 524.9
     - 15
     - 201
   * - ff_cold
     - -0.3250 (low step)
     - -0.2456
     - 649.4
     - 16
     - 213

The times are wall seconds of each corner in the CI run at commit 766b432, with the sign-off's
other benches on the remaining cores (doc/runs/ci_times.txt). The former bench took up to 1171 s a
corner in the CI run at commit 76b455d and 1202 s at commit 09b79fe. Alone on the machine,
``signoff sim signoff/ikalna.toml testgain --corner ss_hot`` on the benches of commit 766b432
took 167 s, extraction included, and read +0.0598 dB in 15 runs.

At tt the former bench, run on its own at commit da32652
(``signoff sim signoff/ikalna.toml testgain --corner tt``), read -0.4038 dB on its high step and
350.0 mV for that step, where the present bench reads 348.9 mV. The readings agree, and the
difference of the result lies in the law.

At ss_hot the result moved by +0.198 dB. A law point read at the filter nodes with the pins open
sits higher than one read at the pins, because the tester's 10 Mohm draws current through the
detector's load. One state deck of the present bench at -14.58 dBm into the load, rerun by hand
for 800 ns with pins_on low, settled at 248.7 mV, against 241.3 mV at the pins in the law of the
CI run: 3.0%, or 0.13 dB of power. The former law read 251.6 mV there, a further 1.2% (0.05 dB)
from its three-sample extrapolation. Together these give 0.18 dB of the 0.198 dB.
