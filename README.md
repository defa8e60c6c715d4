# IKALNA

IKALNA is a 2.4 GHz low-noise amplifier hard macro on SKY130 for a wireless sensor-node receiver.
It is an inductively degenerated cascode LNA with a production test mode, in which a low-cost tester
injects one tone through an on-chip attenuator and reads RF gain back as a DC level and a two-bit
result. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C and draws 8.4 mW at typical (see Results).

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

The figures below come from the `signoff run signoff/ikalna.toml` that `.ci/run` made on a clean
clone at commit 766b432 on 2026-12-25, at the five corners of the specification (tt; ss and ff at
1.62 V and 1.98 V, -40 and 85 C). The drawn core (ikalna_pair, ikalna_bias, ikalna_det) runs
from its extracted netlist, with capacitance only. ikalna_att, ikalna_cmp and the kit's gates run
from their schematics, and the column source says which cells carry each figure. Rows marked
pending are listed in signoff/pending.

| figure | limit | tt | worst, where | source | status |
|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 11 dB | 16.54 dB | 14.52 dB, ss_hot | extracted core | met |
| noise figure at 2.44 GHz | at most 4.5 dB (3.0 dB at tt, stretch) | 2.14 dB | 2.90 dB, ss_hot | extracted core | met |
| worst S11, 2.40 to 2.48 GHz | at most -8 dB | -26.4 dB | -19.0 dB, ff_hot | extracted core | met |
| K, 0.1 to 10 GHz | above 1 | 1.33 | 1.30, ss_cold | extracted core | met |
| magnitude of delta, 0.1 to 10 GHz | below 1 | 0.887 | 0.892, ss_cold | extracted core | met |
| supply power, normal operation | at most 15 mW at tt | 8.40 mW | | extracted core | met |
| power-down current, reference off | at most 2 uA at ff_hot (stretch) | | 0.47 uA, ff_hot | extracted core | met |
| comparator offset sigma, 30 samples | at most 4 mV | 2.83 mV | 3.93 mV, ff_cold | schematic ikalna_cmp behind the extracted detector | met |
| detector, vrep - vdet at -19 dBm into rfout | at least 60 mV | 87.5 mV | 79.0 mV, ss_hot | extracted core, schematic ikalna_cmp | met |
| test-mode S21 less AC S21 | within 1.5 dB | -0.29 dB | -0.36 dB, ss_cold | extracted core, schematic ikalna_att and ikalna_cmp | met |
| whole-circuit result, 60 mV threshold | 10 at tt | 10 | | extracted core, schematic ikalna_att and ikalna_cmp | met |
| -30 dBm step passes in the whole circuit | at every corner | yes | yes at all five | extracted core, schematic ikalna_att and ikalna_cmp | met |
| done after start | at most 2000 ns | 1484.7 ns | 1484.8 ns, ss_cold | extracted core, schematic ikalna_att and ikalna_cmp | met |
| drain load resistance (project row) | at least 300 ohm | 382 ohm | 336 ohm, ss_cold | extracted core | met |
| threshold pair gain over signal pair, vthp 20 mV either side of frep (project row) | 0.95 to 1.05 | 0.970 | 0.959, ff_cold | schematic ikalna_cmp behind the extracted detector | met |
| 15 dB step loss (project row) | 14.5 to 15.5 dB | 15.00 dB | 14.49 dB, ff_hot | schematic (ikalna_att) | pending |
| 25 dB step loss (project row) | 24.5 to 25.5 dB | 24.82 dB | 24.56 dB, ff_cold | schematic (ikalna_att) | met |
| tport to rfin isolation, normal operation (project row) | at least 40 dB | 72.3 dB | 65.9 dB, ss_hot | schematic ikalna_att | met |
| tport to rfin isolation, a step raised while test_en is low (project rows) | at least 40 dB | 68.2 dB | 62.6 dB, ss_hot | extracted core, schematic ikalna_att and kit gates | met |
| vdd - v(iref) from a pmos reference (project row) | at least 0.2 V | 0.93 V | 0.70 V, ss_cold | extracted core | met |
| carrier ripple on frep - fdet (project row) | at most 1 mV | 0.27 mV | 0.35 mV, ff_cold | extracted core | met |
| strobe kick left at the next decision (project row) | at most 1 mV | 0.27 mV | 0.65 mV, ss_hot | extracted core, schematic ikalna_cmp | met |
| shift of vrep - vdet with 30 mV of 50 MHz on vdd (project row) | within 1 mV | -0.08 mV | -0.10 mV, ff_cold | extracted core | met |
| model S21 less transistor S21 at 2.44 GHz | within 1 dB | 4.9e-6 dB | -7.1e-5 dB, ff_cold | model against the extracted core | met |
| failed checks of the sequencer testbench around the model | 0 | 0 | | RTL and model in Icarus | met |
| outputs unknown after reset | 0 | 0 | | RTL and model in Icarus | met |
| route violations of the sequencer | 0 | 0 | | routed ikalna_seq, sky130hd | met |
| worst setup slack at slow and fast, 5% derate | at least 0 ns | | 4.59 ns, slow | routed ikalna_seq, sky130hd | met |
| worst hold slack at slow and fast, 5% derate | at least 0 ns | | 0.096 ns, fast | routed ikalna_seq, sky130hd | met |

That `.ci/run` finished in 649 s on 8 cores, with every configuration OPEN or PASS; the time of
each bench is in doc/runs/ci_times.txt. The rows and items not met stand in signoff/pending, which
reads:

```
ikalna:spec:loss_high       14.49 dB at ff_hot against 14.5 to 15.5, and 15.76 dB at the ff, -40 C, 1.62 V crossing with high resistors (make crossings); the 15 dB step spreads about 1 dB with switch on-resistance, after three attempts (doc/failures.rst)
plan:detector_target        the plan's 80 mV at ss_hot and ff_hot is missed at ss_hot, 79.0 mV on the extracted core (84.7 mV at ff_hot); the row's 60 mV is met
plan:drain_tap_load         the detector divider puts 125 to 140 fF on the cascode drain against an aim of 50 to 100 fF
review:F2                   no vdd to vss decoupling on the macro, no damped M2 gate bypass and no package bench; K and delta are read to 10 GHz on an ideal ground only
review:F3                   device ratings are read against vss at tt only (make stress); no stress bench at every corner, no list of rail-held pairs apart (G13) and no table of absolute maximum ratings
review:G2                   the detector's idle tap devices hold the supply from gate to drain with the drain swing on top; the idle state does not yet remove that DC
review:F4                   the mirror diode is one finger of M1 (M1 current sigma 7.3% over 30 samples at tt); no mirror bench and no power check of five fingers (G3)
review:F5                   no bench prints the flip gain at each corner (the datasheet's come from its law and step-loss tables), and the single threshold that makes result[1] mean at least 11 dB is not stated
review:F6                   the fault lg_ls_swapped names only the transistor S21, so CI does not show the model's S21 move
review:F7                   nothing holds the logic bench's committed typical parameters equal to what the model bench makes
review:F9                   the 25 dB step reads 24.445 dB at sf, 1.62 V, -40 C with low resistors, and that crossing is not in make crossings
review:F10                  the li resistance of the pair's source and drain islands (about 0.1 dB of NF) is in no NF figure
review:F11                  the datasheet's step-loss table (testgain, 15.11 dB at tt and 16.00 dB at ss_hot, with the whole LNA at rfin) and the loss rows (the injector alone, 15.00 and 15.47 dB) differ without an explanation
circuit:comparator_delay    the comparator decides 9.6 to 16.1 ns after the strobe at 30 mV of overdrive (ss_cold slowest, model bench) and ikalna_seq takes the result 20 ns after it; a part within a few mV of the threshold may be taken early (doc/failures.rst)
plan:low_gain               the low-gain setting of the plan (gain_lo, ikalna_gain, the steered cascode with vsteer, its benches, rows and model, review cases G1, G4 to G6, G8, G9, G11 and G12) is not built
```

The datasheet, doc/datasheet.rst, gives every row at every corner with its source, the model
against the transistors, the tester's procedure, constants and detector law, and the curves.
The planted faults (Lg and Ls swapped in the LNA level, the 25 dB step's series resistor drawn
at the 15 dB step's width, the low strobe's result taken one state early in the sequencer, and
the mirror finger drawn narrow in ikalna_bias's layout) are each caught by the run.

The drawn cells' own configurations pass DRC, LVS and their row: the pair's transit frequency is
19.9 GHz at 5 mA at worst, the extracted mirror gives M1 4.09 mA at worst from 100 uA, and the
detector's zero-input frep - fdet is below 0.1 uV at every corner (same CI run).

Runs outside CI are recorded in doc/runs with the command that made each:

| run | command | result |
|---|---|---|
| test decision under mismatch | `make sequence-mismatch` | 10 of 10 samples read 10 at tt; the 25 dB step reads 30.8 mV (sigma 1.73 mV) against the 60 mV threshold |
| detector zero-input sigma | `make det-mismatch` | 1.86 mV over 30 samples at tt, extracted detector |
| crossings | `make crossings` | every row met at seven crossings except the 15 dB step, 15.76 dB at ff, -40 C, 1.62 V with high resistors |
| pd during the sequence | `make pd-abort` | 00 with done 444.7 ns after start, recorded on the schematics of the first cut |
| test-mode bench before and after its short runs | the commands in doc/runs/testgain.rst | the test-mode S21 error moved by -0.04 to +0.27 dB at the five corners, since the law is now read at the pins and the high step always; 201 to 222 s a corner in CI, 167 s for ss_hot alone |
| pair stress against input power | `make stress` | the cascode drain reaches 1.98 V against the substrate at -30.8 dBm at rfin at tt, extracted core |

The sizing sweep behind the match is sweep/results.txt (`make sweep`).

## Layout

The drawn core is ikalna_pair, ikalna_bias and ikalna_det, each from one Magic Tcl script in
layout/, built into build/gds by `make layout`. Each has its own analog configuration in signoff/
(DRC in Magic and KLayout, LVS in netgen, extraction with capacitance only, and one row of the
block alone), and signoff/ikalna.toml simulates the three from their extracted netlists.

| cell | area | matching | own row |
|---|---|---|---|
| ikalna_pair | 401.2 um2 | M1 and M2 as one merged stack of 50 fingers, gates contacted at both ends | transit frequency at 5 mA |
| ikalna_bias | 86.7 um2 | mirror diode as a unit finger of M1's size, in line with dummies | M1's current at 100 uA of reference |
| ikalna_det | 8835.7 um2 | signal, replica and reference units in common centroid with dummies, loads interleaved, filters mirrored | zero-input frep - fdet |

![ikalna_pair](doc/img/ikalna_pair_layout.png)
![ikalna_bias](doc/img/ikalna_bias_layout.png)
![ikalna_det](doc/img/ikalna_det_layout.png)

The sequencer ikalna_seq is placed and routed by the kit's stock OpenROAD flow on sky130hd
(`make flow`, flow/run.sh) in a die of 80 um by 80 um.

![ikalna_seq](doc/img/ikalna_seq_layout.png)

## Use

The tools are those of the chip image: ngspice 45, xschem, Icarus Verilog, Yosys with read_slang,
Python 3 and the SKY130 kit under `PDK_ROOT`. The project also needs `signoff`, the sign-off command
installed on the image, which judges every figure against the specification's limits. Only a last
line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending.

Set-up and the main job, the whole circuit through its test sequence at typical with S21 and NF:

    make demo

The tests (the sequencer testbench, then `signoff run` on every configuration in signoff/ with the
unit tests beside it, followed by the pending list and the time of each bench and their total):

    make check

`.ci/run` installs pytest into a virtual environment under build/, since the distribution's own
python3 refuses a plain pip install, and calls `make check` with that environment's Python. `make sweep`
reruns the sizing sweep (sweep/results.txt). After a sign-off run, `make plots` draws the layout
pictures and the datasheet's curves, and `make datasheet RUN="..."` types out the datasheet's
tables (doc/datasheet_tables.rst), both from the files of that run. `make flow` places and routes
the sequencer alone. `make sequence-mismatch`, `make det-mismatch`, `make crossings`,
`make pd-abort` and `make stress` make the runs recorded in doc/runs.

## Layout of the project

| folder | contents |
|---|---|
| xschem | leaf schematics and symbols: ikalna_pair, ikalna_bias, ikalna_att, ikalna_det, ikalna_cmp |
| cells | SPICE levels above the leaves: the Q 10 inductor, ikalna_lna and the top ikalna |
| rtl, tb | the test sequencer ikalna_seq, its self-checking testbench around the model, and its reset test |
| model | ikalna_model, the real-number model of the macro |
| flow | the OpenROAD flow script, settings and constraints of ikalna_seq |
| layout | one Magic Tcl script for each drawn cell |
| benches | one ngspice deck for each bench of signoff/ikalna.toml |
| meas | measurement code: the one ngspice runner of the command benches, RF figures from the S-parameter and noise data, the test-mode gain and its law, the model's block runs, the pair's stress |
| tests | unit tests of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| tools | plots, the datasheet's tables and the time of each bench |
| sweep | the sizing sweep and its recorded table |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review, design failures and recorded runs |
