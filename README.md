# IKALNA

IKALNA is a 2.4 GHz low-noise amplifier hard macro on SKY130 for a wireless sensor-node receiver.
It is an inductively degenerated cascode LNA with a production test mode, in which a low-cost tester
injects one tone through an on-chip attenuator and reads RF gain back as a DC level and a two-bit
result. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C and draws about 4.7 mA.

The input device is noise-matched at a fixed current with a gate-source MIM capacitor (Cex) beside
its own Cgs, so Lg + Ls stays at 6.8 nH. The same device alone would need about 19 nH, and since the
inductors are lumped models of Q 10 outside the drawn core, a small Lg keeps their loss, and the
noise figure, low (power-constrained noise matching, Andreani and Sjoland, "Noise optimization of an
inductively degenerated CMOS low noise amplifier", IEEE TCAS-II, 2001).

```
          tport ──[ikalna_att]──┐ att_hi att_lo
                                │
 rfin ──Cin──Lg──┬─ M1 gate ◄───┘
                 Cex
        [ikalna_pair] M1 + M2 cascode, drain ──┬── Ld ── vdd
           │ Ls                                ├──Cout── rfout ── Lout ── vss
           vss                                 │ tap divider
 iref ──[ikalna_bias]── vg1 (via Rb), vg2      ▼
          pd            [ikalna_det] detector + idle replica, RC ──┬── vdet, vrep (pins through gates)
                                                                    ▼
                                 vthp vthn ──[ikalna_cmp] StrongARM + SR latch ── cmp_q
                                                                    ▲ strobe
 clk rst_n start pd hold_sel[1:0] ──[ikalna_seq] ── test_en att_hi att_lo strobe pins_on result[1:0] done
```

## Results

RESULTS_TABLE

## Use

The tools are those of the chip image: ngspice 45, xschem, Icarus Verilog, Yosys with read_slang,
Python 3 and the SKY130 kit under `PDK_ROOT`. The project also needs `signoff`, the sign-off command
installed on the image, which judges every figure against the specification's limits. Only a last
line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending.

Set-up and the main job, the whole circuit through its test sequence at typical with S21 and NF:

    make demo

The tests (unit tests, the sequencer testbench, and `signoff run` on every configuration in
signoff/, followed by the pending list and the time of each bench):

    make check

`.ci/run` installs the Python packages the tests import and calls `make check`. `make sweep`
reruns the sizing sweep (sweep/results.txt), and `make pd-abort` and `make det-mismatch` make the
runs recorded in doc/runs.

## Layout of the project

| folder | contents |
|---|---|
| xschem | leaf schematics and symbols: ikalna_pair, ikalna_bias, ikalna_att, ikalna_det, ikalna_cmp |
| cells | SPICE levels above the leaves: the Q 10 inductor, ikalna_lna and the top ikalna |
| rtl, tb | the test sequencer ikalna_seq and its self-checking testbench |
| benches | one ngspice deck for each bench of signoff/ikalna.toml |
| meas | measurement code: RF figures from the S-parameter and noise data, the test-mode gain and its law |
| sweep | the sizing sweep and its recorded table |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, design failures and recorded runs |
