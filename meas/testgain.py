#!/usr/bin/env python3
import bisect
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from law import HIGH, Law, LawError, pick_step, write_law  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_TONE = 2.44e9
PERIOD = 1 / F_TONE
R0 = 50.0
TPORT_DBM = -15.0

# law run: a zero window, then one window per level, rising
# the law starts at -32 dbm: below 5 mV the onset of the tone leaves up to 2 mV of slow settling at
# ss_hot, more than the level itself, and no reading falls there
LAW_TARGETS_DBM = [-32.0 + 3 * n for n in range(10)]
LAW_ZERO_NS = 200.0
LAW_LEVEL_NS = 300.0
LAW_SPACING_NS = 60.0

# hold run: sequence, then zero, low and high steps held in that order
HOLD_START_NS = 101.0
HOLD_ENTRY_NS = 1600.0
HOLD_STATES = [("zero", 2, 700.0), ("lo", 1, 1000.0), ("hi", 0, 1200.0)]
HOLD_SPACING_NS = 250.0
HOLD_SETTLE_NS = 150.0

WINDOW = 100 * PERIOD
SETTLED_V = 20e-6
SETTLED_SHARE = 2e-3
TIME_STEP = "20p"
# at the default reltol of 1e-3 the detector gate takes a false dc shift of
# about 0.2 mV under the tone, which adds about 2 mV to every level; 1e-4
# halves it, and 1e-5 gains nothing more at 2.5 times the run time
SPICE_OPTIONS = "reltol=1e-4"


class BenchError(Exception):
    pass


def log(text):
    print(f"testgain: {text}", file=sys.stderr)


def dbm(watts):
    if not watts > 0:
        raise BenchError(f"no power delivered ({watts:g} W): is the load missing?")
    return 10 * math.log10(watts * 1e3)


# decks

def preamble(title, setup):
    includes = [setup["header"], setup["netlist"]] + [
        os.path.join(ROOT, "cells", name) for name in ("ikalna_ind.spice", "ikalna_lna.spice", "ikalna.spice")] + [
        os.path.join(ROOT, "benches", "reference.spice")]
    lines = [title] + [f".include {path}" for path in includes]
    return "\n".join(lines + [f".options {SPICE_OPTIONS}"]) + "\n"


TESTER_PINS = """vthp vthp 0 {vdd-0.22}
vthn vthn 0 {vdd-0.28}
rdet vdet 0 10meg
cdet vdet 0 20p
rrep vrep 0 10meg
crep vrep 0 20p
"""


def small_signal_deck(setup):
    """Normal-mode S21, and the delivered power at rfin with each step on."""
    copies = []
    for name, hi, lo in (("h", "on", "off"), ("l", "off", "on")):
        copies.append(f"""
vtp_{name} tp_{name} 0 dc 0 ac 1
rtp_{name} tp_{name} tport_{name} 50
vin_{name} rfin_{name} term_{name} 0
rin_{name} term_{name} 0 50
vout_{name} rfout_{name} load_{name} 0
rout_{name} load_{name} 0 50
xref_{name} vdd iref_{name} off bench_iref
rdet_{name} vdet_{name} 0 10meg
cdet_{name} vdet_{name} 0 20p
rrep_{name} vrep_{name} 0 10meg
crep_{name} vrep_{name} 0 20p
cq_{name} cmp_q_{name} 0 5f
x{name} vdd 0 rfin_{name} rfout_{name} tport_{name} iref_{name} off on {hi} {lo} off on cmp_q_{name} vthp vthn
+ vdet_{name} vrep_{name} ikalna
""")
    return preamble("ikalna testgain, s21 and step loss", setup) + TESTER_PINS + f"""
vsup vdd 0 {{vdd}}
von on 0 {{vdd}}
voff off 0 0

* normal mode, ports at rfin and rfout
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xref vdd iref off bench_iref
rtp tport 0 50
rdetn vdetn 0 10meg
cdetn vdetn 0 20p
rrepn vrepn 0 10meg
crepn vrepn 0 20p
cq cmp_q 0 5f
xdut vdd 0 rfin rfout tport iref off off off off off off cmp_q vthp vthn vdetn vrepn ikalna
{''.join(copies)}
.control
set num_threads=1
sp lin 3 {F_TONE - 1e6:.6g} {F_TONE + 1e6:.6g}
let s21_re = real(s_2_1[1])
let s21_im = imag(s_2_1[1])
echo tgv s21 $&s21_re $&s21_im
op
ac lin 3 {F_TONE - 1e6:.6g} {F_TONE + 1e6:.6g}
let ph = 0.5 * (real(v(rfin_h)) * real(i(vin_h)) + imag(v(rfin_h)) * imag(i(vin_h)))
let pl = 0.5 * (real(v(rfin_l)) * real(i(vin_l)) + imag(v(rfin_l)) * imag(i(vin_l)))
let ph1 = ph[1]
let pl1 = pl[1]
echo tgv rfin_power $&ph1 $&pl1
.endc
.end
"""


def law_layout(s21_db):
    """Source amplitude and start of each window, zero first."""
    windows = [(0.0, 0.0)]
    start = LAW_ZERO_NS * 1e-9
    for target in LAW_TARGETS_DBM:
        available = 10 ** ((target - s21_db) / 10) * 1e-3
        windows.append((math.sqrt(8 * R0 * available), start))
        start += LAW_LEVEL_NS * 1e-9
    return windows, start


def law_deck(setup, windows, stop):
    points = ["0 0"]
    for amplitude, start in windows[1:]:
        points.append(f"{start:.6e} {points[-1].split()[1]}")
        points.append(f"{start + 1e-9:.6e} {amplitude:.6e}")
    envelope = " ".join(points)
    return preamble("ikalna testgain, detector law", setup) + TESTER_PINS + f"""
vsup vdd 0 {{vdd}}
xref vdd iref off bench_iref
von on 0 {{vdd}}
voff off 0 0

* tone at rfin from 50 ohm, stepped in level; tport idle in 50 ohm
venv env 0 pwl({envelope})
btone tone 0 v = v(env) * sin({2 * math.pi * F_TONE:.10e} * time)
rtone tone rfin 50
rtp tport 0 50
vout rfout load 0
rout load 0 50
cq cmp_q 0 5f

* test mode, both steps off, pins open
xdut vdd 0 rfin rfout tport iref off on off off off off cmp_q vthp vthn vdet vrep ikalna

.control
set num_threads=1
set wr_singlescale
save v(xdut.fdet) v(xdut.frep) v(rfout) i(vout)
tran {TIME_STEP} {stop + 5e-9:.6e} 0 {TIME_STEP}
let fdet = v(xdut.fdet)
let frep = v(xdut.frep)
let vout = v(rfout)
let iout = i(vout)
wrdata law_wave.txt fdet frep vout iout
.endc
.end
"""


def hold_deck(setup, folder, precharge, stop):
    amplitude = math.sqrt(8 * R0 * 10 ** (TPORT_DBM / 10) * 1e-3)
    bits = {1: [], 0: []}
    for index, (_, select, start, _) in enumerate(hold_times()):
        for bit in (1, 0):
            level = "{vdd}" if select >> bit & 1 else "0"
            if index:
                bits[bit].append(f"{start - 100e-12:.6e} {bits[bit][-1].split()[1]}")
                bits[bit].append(f"{start + 100e-12:.6e} {level}")
            else:
                bits[bit].append(f"0 {level}")
    # ngspice lowercases the .model line, so a project path with capitals names no file; the
    # image goes into the run folder, where ngspice starts, under a lowercase name
    image = os.path.join(ROOT, "build", "seq", "ikalna_seq.vvp")
    if not os.path.isfile(image):
        raise BenchError(f"no sequencer image {image}: run make rtl")
    shutil.copyfile(image, os.path.join(folder, "ikalna_seq.vvp"))
    return preamble("ikalna testgain, held states through ikalna_seq", setup) + TESTER_PINS + f"""
.param tclk=20n
vsup vdd 0 {{vdd}}
xref vdd iref pd bench_iref

* tester rf: -15 dbm available at tport, rfin terminated, rfout loaded
vtone tone 0 dc 0 sin(0 {amplitude:.6e} {F_TONE:.6e})
rtone tone tport 50
vin rfin term 0
rterm term 0 50
vout rfout load 0
rout load 0 50

* tester lines precharged to the quiescent filter level
.ic v(vdet)={precharge:.6f} v(vrep)={precharge:.6f}

* bench clock and tester controls through 50 ohm
vclk clk_src 0 pulse(0 {{vdd}} 5n 200p 200p {{tclk/2-200p}} {{tclk}})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 43n 0 43.2n {{vdd}})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 {HOLD_START_NS - 0.1:.4f}n 0 {HOLD_START_NS + 0.1:.4f}n {{vdd}})
rstart start_src start 50
vpd pd_src 0 0
rpd pd_src pd 50
vhold1 hold1_src 0 pwl({' '.join(bits[1])})
rhold1 hold1_src hold_sel1 50
vhold0 hold0_src 0 pwl({' '.join(bits[0])})
rhold0 hold0_src hold_sel0 50

* sequencer in icarus; bridge delays set, since they default to 1 ns
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=100p t_fall=100p
.model seq_logic d_cosim simulation="ivlng" sim_args=["./ikalna_seq.vvp"] delay=300p
ain [clk rst_n start pd hold_sel1 hold_sel0 cmp_q] [clk_d rst_n_d start_d pd_d hold_sel1_d hold_sel0_d cmp_q_d] to_logic
aseq [clk_d rst_n_d start_d pd_d hold_sel1_d hold_sel0_d cmp_q_d]
+ [test_en_d att_hi_d att_lo_d strobe_d pins_on_d result1_d result0_d done_d] seq_logic
aout [test_en_d att_hi_d att_lo_d strobe_d pins_on_d result1_d result0_d done_d]
+ [test_en_s att_hi_s att_lo_s strobe_s pins_on_s result1_s result0_s done_s] to_analog
rten test_en_s test_en 1k
rahi att_hi_s att_hi 1k
ralo att_lo_s att_lo 1k
rstb strobe_s strobe 1k
rpon pins_on_s pins_on 1k
xdn done_s 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
cdn done 0 20f

xdut vdd 0 rfin rfout tport iref pd test_en att_hi att_lo strobe pins_on cmp_q vthp vthn vdet vrep ikalna

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 once a circuit holds xspice devices, which forced 5 to 14 ps steps
* under the tone; the law run has no such device and runs at 7
set xtrtol=7
set wr_singlescale
save v(vdet) v(vrep) v(rfout) i(vout) v(test_en) v(att_hi) v(att_lo) v(pins_on) v(done)
tran {TIME_STEP} {stop + 5e-9:.6e} 0 {TIME_STEP}
let vdet = v(vdet)
let vrep = v(vrep)
let vout = v(rfout)
let iout = i(vout)
let test_en = v(test_en)
let att_hi = v(att_hi)
let att_lo = v(att_lo)
let pins_on = v(pins_on)
let done = v(done)
wrdata hold_wave.txt vdet vrep vout iout test_en att_hi att_lo pins_on done
.endc
.end
"""


# running and reading

ERROR_LINE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix"
                        r"|no such vector|could not find|unknown subckt|cannot open|unable to open"
                        r"|mismatched xspice/co-simulator", re.IGNORECASE)


def run_deck(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log_path) as handle:
        lines = handle.read().splitlines()
    errors = [line for line in lines if ERROR_LINE.search(line)]
    if status != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (status {status}): {'; '.join(errors[:3])}; see {log_path}")
    values = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 3 and fields[0] == "tgv":
            try:
                values[fields[1]] = [float(field) for field in fields[2:]]
            except ValueError:
                raise BenchError(f"{name}: unreadable value line '{line}'")
    return values


def read_wave(path, names):
    """wrdata with wr_singlescale: time, then one column per vector."""
    if not os.path.isfile(path):
        raise BenchError(f"no waveform file {path}")
    columns = [[] for _ in range(len(names) + 1)]
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(columns):
                raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
            for column, field in zip(columns, fields):
                column.append(float(field))
    if len(columns[0]) < 100:
        raise BenchError(f"{path} holds {len(columns[0])} points")
    wave = dict(zip(["time"] + names, columns))
    if any(not math.isfinite(v) for column in columns for v in column):
        raise BenchError(f"{path}: nan or inf")
    return wave


def mean(wave, values, start, stop):
    """Time average by the trapezoid rule over [start, stop]."""
    time = wave["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"window {start:g} to {stop:g} s lies outside the run")

    def at(t):
        index = min(max(bisect.bisect_right(time, t), 1), len(time) - 1)
        low, high = time[index - 1], time[index]
        share = (t - low) / (high - low) if high > low else 0.0
        return values[index - 1] + share * (values[index] - values[index - 1])

    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    edges = [(start, at(start))] + [(time[k], values[k]) for k in range(first, last)] + [(stop, at(stop))]
    total = sum(0.5 * (va + vb) * (tb - ta) for (ta, va), (tb, vb) in zip(edges, edges[1:]))
    return total / (stop - start)


def settled(samples):
    """Final value of a one-pole settling from three equally spaced samples
    (Aitken). Samples that move less than 20 uV and 0.2% are taken as
    settled, since the solver's own wander is a few uV."""
    first, second, third = samples
    step_a, step_b = second - first, third - second
    if abs(step_a) + abs(step_b) <= SETTLED_V + SETTLED_SHARE * abs(third):
        return third, 0.0
    ratio = step_b / step_a if step_a else math.inf
    if not 0 < ratio < 0.95:
        raise BenchError(f"not a one-pole settling: samples {first:.6g} {second:.6g} {third:.6g}")
    correction = step_b * ratio / (1 - ratio)
    return third + correction, correction


def window_samples(wave, values, stop, spacing):
    return [mean(wave, values, stop - k * spacing - WINDOW, stop - k * spacing) for k in (2, 1, 0)]


# law

def build_law(wave, windows, stop):
    difference = [rep - det for rep, det in zip(wave["frep"], wave["fdet"])]
    power = [v * i for v, i in zip(wave["vout"], wave["iout"])]
    ends = [start for _, start in windows[1:]] + [stop]
    spacing = LAW_SPACING_NS * 1e-9
    points = []
    for (amplitude, start), end in zip(windows, ends):
        level, correction = settled(window_samples(wave, difference, end, spacing))
        delivered = mean(wave, power, end - WINDOW, end)
        points.append((amplitude, level, correction, delivered))
        log(f"law {amplitude * 1e3:8.3f} mV source: level {level * 1e3:9.4f} mV "
            f"(extrapolated {correction * 1e3:+.4f} mV), rfout {10 * math.log10(max(delivered, 1e-30) * 1e3):8.3f} dBm")
    zero = points[0][1]
    power_dbm = [dbm(delivered) for _, _, _, delivered in points[1:]]
    level_mv = [(level - zero) * 1e3 for _, level, _, _ in points[1:]]
    return Law(power_dbm, level_mv), zero


def hold_times():
    """(name, hold_sel, start, stop) of each held state; hold_sel of the
    first is set before the sequence starts."""
    times, start = [], HOLD_ENTRY_NS * 1e-9
    for name, select, duration in HOLD_STATES:
        times.append((name, select, start, start + duration * 1e-9))
        start += duration * 1e-9
    return times


def check_controls(wave, name, select, start, stop, vdd):
    """The sequencer must hold test_en, pins_on and exactly the chosen step."""
    want = {"test_en": 1, "pins_on": 1, "done": 1, "att_hi": int(select == 0), "att_lo": int(select == 1)}
    time = wave["time"]
    for signal, high in want.items():
        picked = [v for t, v in zip(time, wave[signal]) if start <= t <= stop]
        if not picked:
            raise BenchError(f"no samples of {signal} in the {name} state")
        if high and min(picked) < 0.9 * vdd or not high and max(picked) > 0.1 * vdd:
            raise BenchError(f"{signal} is not {'high' if high else 'low'} through the {name} state")


def read_holds(wave, vdd):
    difference = [rep - det for rep, det in zip(wave["vrep"], wave["vdet"])]
    power = [v * i for v, i in zip(wave["vout"], wave["iout"])]
    spacing = HOLD_SPACING_NS * 1e-9
    readings = {}
    for name, select, start, stop in hold_times():
        first = stop - 2 * spacing - WINDOW
        if first - start < HOLD_SETTLE_NS * 1e-9:
            raise BenchError(f"the {name} state is too short for its samples")
        check_controls(wave, name, select, first - 20e-9, stop, vdd)
        level, correction = settled(window_samples(wave, difference, stop, spacing))
        delivered = mean(wave, power, stop - WINDOW, stop)
        readings[name] = (level, delivered, mean(wave, wave["vrep"], stop - WINDOW, stop))
        log(f"hold {name}: vrep - vdet {level * 1e3:.4f} mV (extrapolated {correction * 1e3:+.4f} mV), "
            f"rfout {10 * math.log10(max(delivered, 1e-30) * 1e3):.3f} dBm")
    return readings


def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "vdd": "SIGNOFF_VDD"}
    setup = {}
    for key, variable in names.items():
        value = os.environ.get(variable)
        if not value:
            raise BenchError(f"{variable} is not set")
        setup[key] = value
    for key in ("header", "netlist"):
        if not os.path.isfile(setup[key]):
            raise BenchError(f"no file {setup[key]}")
    setup["vdd"] = float(setup["vdd"])
    os.makedirs(setup["dir"], exist_ok=True)
    return setup


def measure(setup):
    folder = setup["dir"]
    figures = {}

    values = run_deck(folder, "small", small_signal_deck(setup))
    if "s21" not in values or "rfin_power" not in values:
        raise BenchError("small-signal values missing")
    s21 = complex(*values["s21"][:2])
    figures["ac_s21_db"] = 20 * math.log10(abs(s21))
    available = 1 / (8 * R0)
    for name, delivered in zip(("hi", "lo"), values["rfin_power"]):
        figures[f"loss_{name}_db"] = 10 * math.log10(available / delivered) if delivered > 0 else None
        if figures[f"loss_{name}_db"] is None:
            raise BenchError(f"no power reaches the rfin termination with the {name} step")

    windows, stop = law_layout(figures["ac_s21_db"])
    values = run_deck(folder, "law", law_deck(setup, windows, stop))
    wave = read_wave(os.path.join(folder, "law_wave.txt"), ["fdet", "frep", "vout", "iout"])
    law, _ = build_law(wave, windows, stop)
    write_law(os.path.join(folder, "law.txt"), law)
    figures["law_min_mv"] = law.min_mv
    figures["law_max_mv"] = law.max_mv
    quiescent = mean(wave, wave["frep"], windows[1][1] - WINDOW, windows[1][1])

    stop = hold_times()[-1][3]
    run_deck(folder, "hold", hold_deck(setup, folder, quiescent, stop))
    wave = read_wave(os.path.join(folder, "hold_wave.txt"),
                     ["vdet", "vrep", "vout", "iout", "test_en", "att_hi", "att_lo", "pins_on", "done"])
    readings = read_holds(wave, setup["vdd"])
    zero = readings["zero"][0]
    figures["zero_mv"] = zero * 1e3
    figures["vrep_zero_v"] = readings["zero"][2]
    for name in ("hi", "lo"):
        level = (readings[name][0] - zero) * 1e3
        figures[f"level_{name}_mv"] = level
        if law.covers(level):
            power = law.power(level)
            incident = TPORT_DBM - figures[f"loss_{name}_db"]
            figures[f"error_{name}_db"] = power - incident - figures["ac_s21_db"]
        else:
            log(f"{name} step level {level:.3f} mV lies outside the law, "
                f"{law.min_mv:.3f} to {law.max_mv:.3f} mV")

    step = pick_step(figures["level_hi_mv"], figures["level_lo_mv"])
    name = "hi" if step == HIGH else "lo"
    figures["step"] = step
    figures["p_rfout_dbm"] = law.power(figures[f"level_{name}_mv"])
    figures["p_rfout_sim_dbm"] = dbm(readings[name][1])
    figures["s21_test_db"] = figures["p_rfout_dbm"] - (TPORT_DBM - figures[f"loss_{name}_db"])
    figures["error_db"] = figures["s21_test_db"] - figures["ac_s21_db"]
    return figures


ORDER = ["ac_s21_db", "loss_hi_db", "loss_lo_db", "zero_mv", "vrep_zero_v", "level_hi_mv", "level_lo_mv", "step",
         "p_rfout_dbm", "p_rfout_sim_dbm", "s21_test_db", "error_db", "error_hi_db", "error_lo_db",
         "law_min_mv", "law_max_mv"]


def main():
    try:
        figures = measure(environment())
    except (BenchError, LawError) as error:
        log(str(error))
        return 1
    for name in ORDER:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
