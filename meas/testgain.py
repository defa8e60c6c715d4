#!/usr/bin/env python3
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from law import Law, LawError, write_law  # noqa: E402
from spice import SpiceError, read_columns, run, window_mean  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_TONE = 2.44e9
PERIOD = 1 / F_TONE
R0 = 50.0
TPORT_DBM = -15.0
LINE_R = 10e6
LINE_C = 20e-12

# the law spans every level that the high step can give, from a part of 8 dB (-22 dBm into the
# load) to the highest gain of the corners (18.1 dB at ff_cold, -11.9 dBm)
LAW_DBM = [-23.0, -20.0, -17.0, -14.0, -11.0]

# first guess of a level, before any law point is known: about 85 mV at -19 dBm, square law
GUESS_MV = 85.0
GUESS_DBM = -19.0

# each held level is a short run from a preset tester line. The detector gate's mean dips when
# the tone starts and recovers through its bias resistor in about 15 ns, so the slope of the line
# is read only after FAST_NS. What is left of that recovery then biases a level by under 1%,
# alike in the law and the held states.
FAST_NS = 70.0
SLOPE_NS = 20.0
MEAN_PERIODS = 10
TIME_STEP = "20p"
# a level counts as settled when a run started on it ends within 0.5 mV or 0.5% of it
SETTLED_MV = 0.5
SETTLED_SHARE = 5e-3
MOST_RUNS = 4

# at the default reltol of 1e-3 the detector gate takes a false dc shift of about 0.2 mV under
# the tone; klu solves the same equations about a fifth faster than the default solver
SPICE_OPTIONS = "reltol=1e-4 klu"


class BenchError(Exception):
    pass


def log(text):
    print(f"testgain: {text}", file=sys.stderr)


def dbm(watts):
    if not watts > 0:
        raise BenchError(f"no power delivered ({watts:g} W): is the load missing?")
    return 10 * math.log10(watts * 1e3)


def amplitude(available_dbm):
    return math.sqrt(8 * R0 * 10 ** (available_dbm / 10) * 1e-3)


# decks

def preamble(title, setup, options=SPICE_OPTIONS):
    includes = [setup["header"], setup["netlist"]] + [
        os.path.join(ROOT, "cells", name) for name in ("ikalna_ind.spice", "ikalna_lna.spice", "ikalna.spice")] + [
        os.path.join(ROOT, "benches", "reference.spice")]
    lines = [title] + [f".include {path}" for path in includes]
    return "\n".join(lines + [f".options {options}"]) + "\n"


def tester_line(pin, node):
    return f"r{pin} {node} 0 {LINE_R:g}\nc{pin} {node} 0 {LINE_C:g}\n"


def small_signal_deck(setup):
    # each step on, with tport from 50 ohm and the rfin termination's current sensed; then the
    # zero state with the pins on and off, on whose vdet line a test current is set
    copies = ""
    for name, hi, lo, pins, driven in (("h", "on", "off", "on", True), ("l", "off", "on", "on", True),
                                       ("z", "off", "off", "on", False), ("o", "off", "off", "off", False)):
        tport = (f"vtp_{name} tp_{name} 0 dc 0 ac 1\nrtp_{name} tp_{name} tport_{name} 50\n" if driven
                 else f"rtp_{name} tport_{name} 0 50\n")
        rfin = (f"vin_{name} rfin_{name} term_{name} 0\nrin_{name} term_{name} 0 50\n" if driven
                else f"rin_{name} rfin_{name} 0 50\n")
        copies += f"""
* copy {name}: att_hi {hi}, att_lo {lo}, pins {pins}
{tport}{rfin}rout_{name} rfout_{name} 0 50
xref_{name} vdd iref_{name} off bench_iref
{tester_line(f"det_{name}", f"vdet_{name}")}{tester_line(f"rep_{name}", f"vrep_{name}")}cq_{name} cmp_q_{name} 0 5f
x{name} vdd 0 rfin_{name} rfout_{name} tport_{name} iref_{name} off on {hi} {lo} off {pins} cmp_q_{name} vthp vthn
+ vdet_{name} vrep_{name} ikalna
"""
    return preamble("ikalna testgain, s21, step losses and the held zero state", setup) + f"""
vsup vdd 0 {{vdd}}
von on 0 {{vdd}}
voff off 0 0
vthp vthp 0 {{vdd-0.22}}
vthn vthn 0 {{vdd-0.28}}

* normal mode, ports at rfin and rfout
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xref vdd iref off bench_iref
rtp tport 0 50
{tester_line("detn", "vdetn")}{tester_line("repn", "vrepn")}cq cmp_q 0 5f
xdut vdd 0 rfin rfout tport iref off off off off off off cmp_q vthp vthn vdetn vrepn ikalna
{copies}
iline 0 vdet_z dc 0 ac 0

.control
set num_threads=1
sp lin 3 {F_TONE - 1e6:.6g} {F_TONE + 1e6:.6g}
let s21_re = real(s_2_1[1])
let s21_im = imag(s_2_1[1])
echo tgv s21 $&s21_re $&s21_im
op
let zero = v(vrep_z) - v(vdet_z)
let vrep_z = v(vrep_z)
let vdet_z = v(vdet_z)
let fdet_z = v(xz.fdet)
let frep_o = v(xo.frep)
echo tgv zero_state $&zero $&vrep_z $&vdet_z $&fdet_z $&frep_o
ac lin 3 {F_TONE - 1e6:.6g} {F_TONE + 1e6:.6g}
let ph = 0.5 * (real(v(rfin_h)) * real(i(vin_h)) + imag(v(rfin_h)) * imag(i(vin_h)))
let pl = 0.5 * (real(v(rfin_l)) * real(i(vin_l)) + imag(v(rfin_l)) * imag(i(vin_l)))
let ph1 = ph[1]
let pl1 = pl[1]
echo tgv rfin_power $&ph1 $&pl1
alter vtp_h ac = 0
alter vtp_l ac = 0
alter iline ac = 1
ac dec 1 1 1e6
let line = 1 / v(vdet_z)
let g_line = real(line[0])
let c_line = imag(line[6]) / (2 * pi * 1e6)
echo tgv line $&g_line $&c_line
.endc
.end
"""


def state_deck(setup, rfin_v, tport_v, high, low, preset):
    """The whole circuit held in one state of the test mode: the controls at the levels that
    ikalna_seq holds, from its flops through 1 kohm, and the vdet line and filter node preset."""
    vdet, fdet = preset
    return preamble("ikalna testgain, one held state", setup) + f"""
vsup vdd 0 {{vdd}}
vpd pd 0 0
xref vdd iref pd bench_iref

* tester rf: tones from 50 ohm at rfin and tport, rfout loaded
vrf rf_src 0 dc 0 sin(0 {rfin_v:.6e} {F_TONE:.6e})
rrf rf_src rfin 50
vtp tp_src 0 dc 0 sin(0 {tport_v:.6e} {F_TONE:.6e})
rtp tp_src tport 50
vout rfout load 0
rout load 0 50

* controls as the sequencer's flops hold them
vten ten_src 0 {{vdd}}
rten ten_src test_en 1k
vahi hi_src 0 {"{vdd}" if high else "0"}
rahi hi_src att_hi 1k
valo lo_src 0 {"{vdd}" if low else "0"}
ralo lo_src att_lo 1k
vstb stb_src 0 0
rstb stb_src strobe 1k
vpon pon_src 0 {{vdd}}
rpon pon_src pins_on 1k

* tester threshold and lines, the vdet line and its filter node preset
vthp vthp 0 {{vdd-0.22}}
vthn vthn 0 {{vdd-0.28}}
{tester_line("det", "vdet")}{tester_line("rep", "vrep")}cq cmp_q 0 5f
.ic v(vdet)={vdet:.7f} v(xdut.fdet)={fdet:.7f}

xdut vdd 0 rfin rfout tport iref pd test_en att_hi att_lo strobe pins_on cmp_q vthp vthn vdet vrep ikalna

.control
set num_threads=1
set wr_singlescale
save v(vdet) v(vrep) v(rfout) i(vout)
tran {TIME_STEP} {(FAST_NS + SLOPE_NS) * 1e-9 + 1e-9:.6e} 0 {TIME_STEP}
let level = v(vrep) - v(vdet)
let power = v(rfout) * i(vout)
let vrep = v(vrep)
wrdata state_wave.txt level power vrep
echo tgv done 1
.endc
.end
"""


# reading a held state

def block_means(time, values, start, stop, length):
    """Trapezoid means over consecutive blocks of the given length from start to stop, each
    with its centre time."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"window {start:g} to {stop:g} s lies outside the run")
    means, edge = [], start
    while edge + length <= stop * (1 + 1e-12):
        means.append((edge + length / 2, window_mean(time, values, edge, edge + length, least=6)))
        edge += length
    if len(means) < 3:
        raise BenchError(f"the window from {start:g} to {stop:g} s holds {len(means)} blocks")
    return means


def line_fit(points):
    """Least-squares line through (t, v); returns the value at the last t and the slope."""
    count = len(points)
    t_mean = sum(t for t, _ in points) / count
    v_mean = sum(v for _, v in points) / count
    spread = sum((t - t_mean) ** 2 for t, _ in points)
    if spread <= 0:
        raise BenchError("a line needs points at two times at least")
    slope = sum((t - t_mean) * (v - v_mean) for t, v in points) / spread
    return v_mean + slope * (points[-1][0] - t_mean), slope


def read_state(folder):
    wave = read_columns(os.path.join(folder, "state_wave.txt"), ["level", "power", "vrep"], least=100)
    start, stop = FAST_NS * 1e-9, (FAST_NS + SLOPE_NS) * 1e-9
    length = MEAN_PERIODS * PERIOD
    level, slope = line_fit(block_means(wave["scale"], wave["level"], start, stop, length))
    powers = block_means(wave["scale"], wave["power"], start, stop, length)
    power = sum(v for _, v in powers) / len(powers)
    replica = block_means(wave["scale"], wave["vrep"], start, stop, length)[-1][1]
    return level, slope, power, replica


def settle(runner, guess, tau):
    """Settled level of a held state. Each run starts with the vdet line preset to a trial level,
    and the slope of the level after the fast transient gives the one-pole remainder. Two runs
    also give the line's time constant. A level counts as settled once a run started on it ends
    within SETTLED_MV or SETTLED_SHARE of it."""
    history = []
    trial = guess
    for count in range(1, MOST_RUNS + 1):
        level, slope, power, replica = runner(trial, count)
        history.append((level, slope))
        if len(history) >= 2:
            (first, first_slope), (second, second_slope) = history[-2:]
            if first_slope != second_slope:
                fitted = (second - first) / (first_slope - second_slope)
                if 0.5 * tau < fitted < 2 * tau:
                    tau = fitted
        final = level + tau * slope
        if abs(final - trial) <= SETTLED_MV * 1e-3 + SETTLED_SHARE * abs(final):
            return {"level": final, "runs": count, "power": power, "replica": replica, "tau": tau}
        trial = final
    raise BenchError(f"no settled level after {MOST_RUNS} runs: last trial {trial * 1e3:.4f} mV, "
                     f"run ended at {level * 1e3:.4f} mV")


def nearest_tau(known, level, default):
    """Time constant fitted at the nearest level so far; the detector's own output resistance
    shortens it as its current grows."""
    if not known:
        return default
    return min(known, key=lambda pair: abs(pair[0] - level))[1]


# the bench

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

    values = run(folder, "small", small_signal_deck(setup), "tgv", ["s21", "rfin_power", "zero_state", "line"])
    s21 = complex(*values["s21"][:2])
    figures["ac_s21_db"] = 20 * math.log10(abs(s21))
    available = 1 / (8 * R0)
    for name, delivered in zip(("hi", "lo"), values["rfin_power"]):
        if not delivered > 0:
            raise BenchError(f"no power reaches the rfin termination with the {name} step")
        figures[f"loss_{name}_db"] = 10 * math.log10(available / delivered)
    zero, vrep_pin, vdet_pin, fdet_node, frep_open = values["zero_state"][:5]
    conductance, capacitance = values["line"][:2]
    if not (conductance > 0 and capacitance > 0):
        raise BenchError(f"vdet line of {conductance:g} S and {capacitance:g} F")
    tau = capacitance / conductance

    # the load seen at the filter node, and the branch current, from the zero state
    load = 1 / (conductance - 1 / LINE_R)
    figures["det_load_kohm"] = load / 1e3
    figures["det_branch_ua"] = (setup["vdd"] - frep_open) / load * 1e6
    figures["line_tau_us"] = tau * 1e6
    log(f"zero state: vrep {vrep_pin:.6f} V, vdet {vdet_pin:.6f} V, line time constant {tau * 1e6:.4g} us")

    def runner(rfin_v, tport_v, high, low, tag):
        def one(trial, count):
            name = f"{tag}_{count}"
            preset = (vrep_pin - trial, vrep_pin - trial + fdet_node - vdet_pin)
            subfolder = os.path.join(folder, name)
            os.makedirs(subfolder, exist_ok=True)
            run(subfolder, "state", state_deck(setup, rfin_v, tport_v, high, low, preset), "tgv", ["done"])
            level, slope, power, replica = read_state(subfolder)
            log(f"{name}: preset {trial * 1e3:.4f} mV, level {level * 1e3:.4f} mV, "
                f"slope {slope * 1e3 / 1e9:+.5f} mV/ns, rfout {dbm(power) if power > 0 else float('nan'):.3f} dBm")
            return level, slope, power, replica
        return one

    # law: tones at rfin, both steps off
    levels, powers, law_runs, taus = [], [], [], []
    for index, target in enumerate(LAW_DBM):
        if len(levels) >= 2:
            guess = Law(powers[-2:], [level * 1e3 for level in levels[-2:]]).level(target) * 1e-3
        elif levels:
            guess = levels[-1] * 10 ** ((target - powers[-1]) / 10)
        else:
            guess = GUESS_MV * 1e-3 * 10 ** ((target - GUESS_DBM) / 10)
        source = amplitude(target - figures["ac_s21_db"])
        state = settle(runner(source, 0.0, False, False, f"law{index}"), zero + guess,
                       nearest_tau(taus, guess, tau))
        taus.append((state["level"] - zero, state["tau"]))
        law_runs.append(state["runs"])
        levels.append(state["level"] - zero)
        powers.append(dbm(state["power"]))
        log(f"law: {powers[-1]:.3f} dBm, {levels[-1] * 1e3:.4f} mV in {state['runs']} runs")
    law = Law(powers, [level * 1e3 for level in levels])
    write_law(os.path.join(folder, "law.txt"), law)
    figures["law_min_mv"] = law.min_mv
    figures["law_max_mv"] = law.max_mv

    # held states at -15 dbm from tport, rfin terminated
    tone = amplitude(TPORT_DBM)
    held = {"zero": settle(runner(0.0, tone, False, False, "zero"), zero, tau)}
    figures["zero_mv"] = held["zero"]["level"] * 1e3
    figures["vrep_zero_v"] = held["zero"]["replica"]
    reference = held["zero"]["level"]
    for name, high, low in (("hi", True, False), ("lo", False, True)):
        predicted = TPORT_DBM - figures[f"loss_{name}_db"] + figures["ac_s21_db"]
        guess = reference + law.level(predicted) * 1e-3
        held[name] = settle(runner(0.0, tone, high, low, name), guess, nearest_tau(taus, guess - reference, tau))
        level = (held[name]["level"] - reference) * 1e3
        figures[f"level_{name}_mv"] = level
        if law.covers(level):
            incident = TPORT_DBM - figures[f"loss_{name}_db"]
            figures[f"error_{name}_db"] = law.power(level) - incident - figures["ac_s21_db"]
        else:
            log(f"{name} step level {level:.3f} mV lies outside the law, {law.min_mv:.3f} to {law.max_mv:.3f} mV")

    # the tester reads the high step
    figures["p_rfout_dbm"] = law.power(figures["level_hi_mv"])
    figures["p_rfout_sim_dbm"] = dbm(held["hi"]["power"])
    figures["s21_test_db"] = figures["p_rfout_dbm"] - (TPORT_DBM - figures["loss_hi_db"])
    figures["error_db"] = figures["s21_test_db"] - figures["ac_s21_db"]
    figures["runs"] = 1 + sum(state["runs"] for state in held.values()) + sum(law_runs)
    return figures


ORDER = ["ac_s21_db", "loss_hi_db", "loss_lo_db", "zero_mv", "vrep_zero_v", "level_hi_mv", "level_lo_mv",
         "p_rfout_dbm", "p_rfout_sim_dbm", "s21_test_db", "error_db", "error_hi_db", "error_lo_db",
         "law_min_mv", "law_max_mv", "det_load_kohm", "det_branch_ua", "line_tau_us", "runs"]


def main():
    try:
        figures = measure(environment())
    except (BenchError, LawError, SpiceError) as error:
        log(str(error))
        return 1
    for name in ORDER:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
