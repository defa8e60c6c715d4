# IKALNA

IKALNA is a 2.4 GHz low-noise amplifier hard macro on SKY130 for a wireless sensor-node receiver.
It is an inductively degenerated cascode LNA with a production test mode, in which a low-cost tester
injects one tone through an on-chip attenuator and reads RF gain back as a DC level and a two-bit
result. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C and draws 4.7 mA at typical (8.5 mW, see Results).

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

Every figure below comes from the schematics (no layout is drawn yet), from the `signoff run
signoff/ikalna.toml` that `.ci/run` made on a clean clone on 2026-12-24 at the five corners of the
specification (tt; ss and ff at 1.62 V and 1.98 V, -40 and 85 C). Rows marked pending are listed in
signoff/pending.

| figure | limit | tt | worst, where | status |
|---|---|---|---|---|
| S21 at 2.44 GHz | at least 11 dB | 17.43 dB | 13.61 dB, ss_cold | met |
| noise figure at 2.44 GHz | at most 4.5 dB (3.0 dB at tt, stretch) | 2.00 dB | 2.93 dB, ss_hot | met |
| worst S11, 2.40 to 2.48 GHz | at most -8 dB | -18.3 dB | -13.9 dB, ff_cold | met |
| K, 0.1 to 10 GHz | above 1 | 5.82 | 3.90, ff_cold | met |
| magnitude of delta, 0.1 to 10 GHz | below 1 | 0.888 | 0.890, ff_hot | met |
| supply power, normal operation | at most 15 mW at tt | 8.52 mW | | met |
| power-down current, reference off | at most 2 uA at ff_hot (stretch) | | 0.47 uA, ff_hot | met |
| comparator offset sigma, 30 samples | at most 4 mV | 2.43 mV | 3.15 mV, ff_hot | met |
| detector, vrep - vdet at -19 dBm into rfout | at least 60 mV | 120 mV | 76.1 mV, ss_hot | met |
| test-mode S21 less AC S21 | within 1.5 dB | -0.57 dB | 0.86 dB, ss_cold | met |
| whole-circuit result, 60 mV threshold | 10 at tt | 10 | | met |
| -30 dBm step passes in the whole circuit | at every corner | yes | yes at all five | met |
| done after start | at most 2000 ns | 1484.7 ns | 1484.8 ns, ss_cold | met |
| drain load resistance (project row) | at least 300 ohm | 405 ohm | 357 ohm, ss_hot | met |
| threshold pair gain over signal pair (project row) | 0.95 to 1.05 | 1.022 | 1.025, ff_cold | met |
| 15 dB step loss (project row) | 14.5 to 15.5 dB | 15.00 dB | 14.49 dB, ff_hot | pending |
| 25 dB step loss (project row) | 24.5 to 25.5 dB | 24.82 dB | 24.57 dB, ff_cold | met |
| tport to rfin isolation, normal operation (project row) | at least 40 dB | 72.3 dB | 65.9 dB, ss_hot | met |
| model S21 against transistors | within 1 dB | | | pending, no model yet |
| sequencer bench, reset test, routed flow | | | | pending, not built |

Two runs outside CI are recorded in doc/runs: the whole circuit with pd raised during the sequence
returns 00 with done 444.7 ns after start (`make pd-abort`), and the detector's zero-input sigma of
vrep - vdet is 3.72 mV over 30 samples at tt (`make det-mismatch`). The sizing sweep behind the
match is sweep/results.txt (`make sweep`).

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
