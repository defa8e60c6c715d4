#!/usr/bin/env python3
import cmath
import math
import os
import re
import shutil
import subprocess
import sys

import spice
from spice import window_mean  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LNA = os.path.join(ROOT, "cells", "ikalna_lna.spice")
MODEL = os.path.join(ROOT, "model", "ikalna_model.sv")
TESTBENCH = os.path.join(ROOT, "tb", "ikalna_model_tb.sv")
PARAMS = "ikalna_model.params"

F0 = 2.44e9
OMEGA = 2 * math.pi * F0
R0 = 50.0
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
IREF = 100e-6

# tester pin of the benches: 10 Mohm and 20 pF on vdet and vrep
LINE_R = 10e6
LINE_C = 20e-12

# detector law run: zero window from the enable, the two drain amplitudes of the fit, then one far
# beyond them for the detector's ceiling
LAW_DRIVE_V = (0.06, 0.2)
CEILING_DRIVE_V = 1.2
LAW_ZERO_NS = 600.0
LAW_LEVEL_NS = 500.0
LAW_SPACING_NS = 60.0
LAW_STEP = "20p"
WINDOW = 40 / F0
SETTLED_V = 20e-6

# gate sweep for the nonlinearity, around the bias
SWEEP_HALF_V = 0.06
SWEEP_STEP_V = 0.002
# the knee is where the drain current has fallen by this share, sweeping the drain down
KNEE_SHARE = 0.1


class BenchError(Exception):
    pass


def log(text):
    print(f"model: {text}", file=sys.stderr)


# the level above

ELEMENT = re.compile(r"^\s*([rRxX]\w*)\s+(\S+)\s+(\S+)\s+(.*?)\s*$")


def lna_elements(path=LNA):
    """Two-terminal lines of ikalna_lna by instance name."""
    if not os.path.isfile(path):
        raise BenchError(f"no file {path}")
    elements = {}
    with open(path) as handle:
        for line in handle:
            if line.lstrip().startswith(("*", ".")):
                continue
            match = ELEMENT.match(line)
            if match:
                name, _, _, rest = match.groups()
                elements[name.lower()] = rest
    return elements


def place(elements, name, first, second, tag, quiet=False):
    """One element of the level above between new nodes, renamed with a tag."""
    if name not in elements:
        raise BenchError(f"no element {name} in {LNA}")
    rest = elements[name]
    if quiet:
        rest = re.sub(r"\bnoisy\s*=\s*1\b", "noisy=0", rest, flags=re.IGNORECASE)
        if "noisy" not in rest.lower():
            rest += " noisy=0"
    return f"{name}_{tag} {first} {second} {rest}"


# elements of the lna that the model takes as its own, by role
ROLES = {
    "cin": ["xcin1", "xcin2", "xcin3", "xcin4"],
    "cex": ["xcex"],
    "cout": ["xcout"],
    "lg": ["xlg"],
    "ls": ["xls"],
    "ld": ["xld"],
    "lout": ["xlout"],
    "rg": ["rg1"],
}


# and those that the pair's run carries with it
PAIR_RUN = ["xpair", "xbias", "rg2", "xcg1a", "xcg1b", "xcg2a", "xcg2b"]


def role_names(elements):
    """Every element of the lna must have its place, so that a new one is not left out unseen."""
    for role, names in ROLES.items():
        for name in names:
            if name not in elements:
                raise BenchError(f"no element {name} ({role}) in {LNA}")
    known = set(PAIR_RUN).union(*ROLES.values())
    missing = sorted(name for name in elements if name not in known)
    if missing:
        raise BenchError(f"elements {', '.join(missing)} of the lna have no place in the model")


# decks

def preamble(title, setup, above=False):
    includes = [setup["header"], setup["netlist"], os.path.join(ROOT, "cells", "ikalna_ind.spice")]
    if above:
        includes += [os.path.join(ROOT, "cells", name) for name in ("ikalna_lna.spice", "ikalna.spice")]
    includes.append(os.path.join(ROOT, "benches", "reference.spice"))
    return "\n".join([title] + [f".include {path}" for path in includes]) + "\n"


def control(body):
    return ".control\nset num_threads=1\n" + body.strip() + "\n.endc\n.end\n"


def echo_complex(name, vector):
    return (f"let {name}_re = real({vector})\nlet {name}_im = imag({vector})\n"
            f"echo mdv {name} $&{name}_re $&{name}_im\n")


def complex_value(values, name):
    return complex(*values[name][:2])


def passives_deck(setup, elements):
    lines, body = [], ""
    for role, names in ROLES.items():
        for name in names:
            lines.append(place(elements, name, f"p_{role}", "0", role))
        lines.append(f"v_{role} p_{role} 0 dc 0 ac 1")
        body += echo_complex(role, f"-i(v_{role})")
    return (preamble("ikalna model, passives of the lna at 2.44 ghz", setup) + "\n".join(lines) + "\n"
            + control(f"ac lin 1 {F0:.6g} {F0:.6g}\n" + body))


def pair_copy(elements, tag, quiet_gate=False):
    """Reference, bias, gate resistors and bias decoupling as in the lna."""
    return "\n".join([
        f"xref_{tag} vdd iref_{tag} pd bench_iref",
        f"xbias_{tag} vdd 0 iref_{tag} pd g1_{tag} vg2_{tag} ikalna_bias",
        place(elements, "rg1", f"g1_{tag}", f"gate1_{tag}", tag, quiet=quiet_gate),
        place(elements, "rg2", f"vg2_{tag}", f"gate2_{tag}", tag),
        place(elements, "xcg1a", f"iref_{tag}", "0", tag),
        place(elements, "xcg1b", f"iref_{tag}", "0", tag),
        place(elements, "xcg2a", f"vg2_{tag}", "0", tag),
        place(elements, "xcg2b", f"vg2_{tag}", "0", tag),
        f"xpair_{tag} d_{tag} gate1_{tag} s1_{tag} gate2_{tag} 0 ikalna_pair",
    ]) + "\n"


def pair_deck(setup, elements):
    columns = ""
    for column in ("g", "s", "d"):
        columns += f"alter vpg_b ac = {int(column == 'g')}\n"
        columns += f"alter vps_b ac = {int(column == 's')}\n"
        columns += f"alter vpd_b ac = {int(column == 'd')}\n"
        columns += f"ac lin 1 {F0:.6g} {F0:.6g}\n"
        for row in ("g", "s", "d"):
            columns += echo_complex(f"y_{row}{column}", f"-i(vp{row}_b)")
    alters = ""
    for copy in ("b", "c"):
        alters += f"alter vpg_{copy} dc = $&vg\nalter vps_{copy} dc = $&vs\nalter vpd_{copy} dc = $&vd\n"
    return preamble("ikalna model, pair and bias at 100 ua of reference", setup) + f"""
vsup vdd 0 {{vdd}}
vpd pd 0 0

* operating point: the lna's own ls and ld
{pair_copy(elements, "a")}{place(elements, "xls", "s1_a", "0", "a")}
{place(elements, "xld", "vdd", "d_a", "a")}

* ports at the gate ahead of rg1, the source and the drain, at the operating point
{pair_copy(elements, "b")}vpg_b g1_b 0 dc 0 ac 0
vps_b s1_b 0 dc 0 ac 0
vpd_b d_b 0 dc 0 ac 0

* noise: rg1 made quiet, since the model carries it, and 1 ohm senses in the gate and drain ports
{pair_copy(elements, "c", quiet_gate=True)}vpg_c gs_c 0 dc 0 ac 0
rsg_c gs_c g1_c 1 noisy=0
vps_c s1_c 0 dc 0 ac 0
vpd_c ds_c 0 dc 0 ac 0
rsd_c ds_c d_c 1 noisy=0
""" + control(f"""
op
let vg = v(g1_a)
let vs = v(s1_a)
let vd = v(d_a)
echo mdv bias $&vg $&vs $&vd
let lo = vg - {SWEEP_HALF_V}
let hi = vg + {SWEEP_HALF_V} + {SWEEP_STEP_V / 2}
let top = vd + 0.02
set sweep_lo = "$&lo"
set sweep_hi = "$&hi"
set sweep_top = "$&top"
{alters}op
let idq = -i(vpd_b)
echo mdv pair_current $&idq
{columns}
noise v(d_c, ds_c) vpg_c lin 1 {F0:.6g} {F0:.6g}
let drain_density = onoise_spectrum
echo mdv drain_noise $&drain_density
noise v(g1_c, gs_c) vpg_c lin 1 {F0:.6g} {F0:.6g}
let gate_density = onoise_spectrum
echo mdv gate_noise $&gate_density

set wr_singlescale
dc vpg_b $sweep_lo $sweep_hi {SWEEP_STEP_V}
let current = -i(vpd_b)
wrdata pair_gate.txt current
dc vpd_b 0.1 $sweep_top 0.005
let current = -i(vpd_b)
wrdata pair_drain.txt current
""")


def att_deck(setup):
    copies = ""
    for state, hi, lo in (("off", "lo", "lo"), ("hi", "hi", "lo"), ("lo", "lo", "hi")):
        copies += f"""
* {state}: admittance at rfin with tport terminated
xgh_y{state} lo hi {hi} 0 0 vdd vdd h_y{state} sky130_fd_sc_hd__and3b_1
xgl_y{state} lo hi {lo} 0 0 vdd vdd l_y{state} sky130_fd_sc_hd__and3b_1
rtp_y{state} tp_y{state} 0 50
vrf_y{state} rf_y{state} 0 dc 0 ac 1
xatt_y{state} vdd 0 tp_y{state} rf_y{state} h_y{state} l_y{state} ikalna_att
* {state}: tport from 50 ohm, rfin with its termination and a 50 ohm lna
xgh_l{state} lo hi {hi} 0 0 vdd vdd h_l{state} sky130_fd_sc_hd__and3b_1
xgl_l{state} lo hi {lo} 0 0 vdd vdd l_l{state} sky130_fd_sc_hd__and3b_1
vs_l{state} src_l{state} 0 dc 0 ac 1
rs_l{state} src_l{state} tp_l{state} 50
rterm_l{state} rf_l{state} 0 50
rlna_l{state} rf_l{state} 0 50
xatt_l{state} vdd 0 tp_l{state} rf_l{state} h_l{state} l_l{state} ikalna_att
"""
    body = f"ac lin 1 {F0:.6g} {F0:.6g}\n"
    for state in ("off", "hi", "lo"):
        body += echo_complex(f"y_{state}", f"-i(vrf_y{state})")
        body += echo_complex(f"v_{state}", f"v(rf_l{state})")
    return (preamble("ikalna model, injector load at rfin and step losses", setup)
            + f"vsup vdd 0 {{vdd}}\nvlo lo 0 0\nvhi hi 0 {{vdd}}\n" + copies + control(body))


def det_deck(setup, drain_v):
    copies = ""
    for state, enable in (("off", "lo"), ("on", "hi"), ("nz", "lo")):
        copies += f"""
xgen_{state} lo {enable} 0 0 vdd vdd en_{state} sky130_fd_sc_hd__and2b_1
rvdet_{state} vdet_{state} 0 {LINE_R:g}
cvdet_{state} vdet_{state} 0 {LINE_C:g}
rvrep_{state} vrep_{state} 0 {LINE_R:g}
cvrep_{state} vrep_{state} 0 {LINE_C:g}
xdet_{state} vdd 0 dr_{state} en_{state} pins fdet_{state} frep_{state} vdet_{state} vrep_{state} ikalna_det
"""
    return preamble("ikalna model, detector load at the drain, tap and filter", setup) + f"""
vsup vdd 0 {{vdd}}
vlo lo 0 0
vhi hi 0 {{vdd}}
xbpo lo 0 0 vdd vdd pins sky130_fd_sc_hd__buf_2
{copies}
vdr_off dr_off 0 dc {drain_v:.6f} ac 1
vdr_on dr_on 0 dc {drain_v:.6f} ac 1
vdr_nz ds_nz 0 dc {drain_v:.6f} ac 0
rsense_nz ds_nz dr_nz 1 noisy=0
ifilter 0 frep_on dc 0 ac 0
""" + control(f"""
ac lin 1 {F0:.6g} {F0:.6g}
{echo_complex("y_off", "-i(vdr_off)")}{echo_complex("y_on", "-i(vdr_on)")}
{echo_complex("tap", "v(xdet_on.gsig) / v(dr_on)")}
alter vdr_off ac = 0
alter vdr_on ac = 0
alter ifilter ac = 1
ac lin 1 1e3 1e3
{echo_complex("z_low", "v(frep_on)")}
ac lin 1 1e6 1e6
{echo_complex("z_mid", "v(frep_on)")}
noise v(dr_nz, ds_nz) vdr_nz lin 1 {F0:.6g} {F0:.6g}
let density = onoise_spectrum
echo mdv det_noise $&density
""")


def law_windows():
    """(drive amplitude, start, stop) of each window, zero first."""
    windows, start = [(0.0, 0.0, LAW_ZERO_NS * 1e-9)], LAW_ZERO_NS * 1e-9
    for amplitude in LAW_DRIVE_V + (CEILING_DRIVE_V,):
        windows.append((amplitude, start, start + LAW_LEVEL_NS * 1e-9))
        start += LAW_LEVEL_NS * 1e-9
    return windows


def law_deck(setup, drain_v):
    points = ["0 0"]
    for amplitude, start, _ in law_windows()[1:]:
        points.append(f"{start:.6e} {points[-1].split()[1]}")
        points.append(f"{start + 1e-9:.6e} {amplitude:.6e}")
    stop = law_windows()[-1][2]
    return preamble("ikalna model, detector law and ceiling", setup) + f"""
vsup vdd 0 {{vdd}}
vlo lo 0 0

* enable through the kit gate 5 ns in, as the sequencer raises test_en
ven en_src 0 pwl(0 0 5n 0 5.2n {{vdd}})
xgen lo en_src 0 0 vdd vdd en sky130_fd_sc_hd__and2b_1
xbpo lo 0 0 vdd vdd pins sky130_fd_sc_hd__buf_2
rvdet vdet 0 {LINE_R:g}
cvdet vdet 0 {LINE_C:g}
rvrep vrep 0 {LINE_R:g}
cvrep vrep 0 {LINE_C:g}

* tone at the drain pin from 50 ohm, on the drain's dc level
venv env 0 pwl({' '.join(points)})
btone tone 0 v = {drain_v:.6f} + v(env) * sin({OMEGA:.10e} * time)
rtone tone dr 50

xdet vdd 0 dr en pins fdet frep vdet vrep ikalna_det
""" + control(f"""
set wr_singlescale
save v(fdet) v(frep) v(xdet.gsig)
tran {LAW_STEP} {stop + 2e-9:.6e} 0 {LAW_STEP}
let difference = v(frep) - v(fdet)
let replica = v(frep)
let gate = v(xdet.gsig)
wrdata law_wave.txt difference replica gate
""")


def cmp_deck(setup, level_v, rout, cfilter):
    half = setup["vdd"] / 2
    return preamble("ikalna model, comparator decision and delay", setup) + f"""
vsup vdd 0 {{vdd}}
vlo lo 0 0

* signal pair behind the detector's filter, +30 mV at the first strobe and -30 mV at the second; the
* strobes are 600 ns apart because the first one's kick on the filter nodes takes that long to settle
vrep_src rep_src 0 {level_v:.6f}
vdet_src det_src 0 pwl(0 {level_v - 0.03:.6f} 300n {level_v - 0.03:.6f} 301n {level_v + 0.03:.6f})
rrep rep_src frep {rout:.6g}
crep frep vdd {cfilter:.6g}
rdet det_src fdet {rout:.6g}
cdet fdet vdd {cfilter:.6g}
vthp thp 0 {level_v:.6f}
vthn thn 0 {level_v:.6f}

* test_en and strobe as the sequencer's flops drive them, through the kit cells of the top
vten ten_src 0 pwl(0 0 10n 0 10.2n {{vdd}})
rten ten_src ten 1k
vstb stb_src 0 pwl(0 0 40n 0 40.2n {{vdd}} 60n {{vdd}} 60.2n 0 640n 0 640.2n {{vdd}} 660n {{vdd}} 660.2n 0)
rstb stb_src stb 1k
xgen lo ten 0 0 vdd vdd test_en_i sky130_fd_sc_hd__and2b_1
xbst stb 0 0 vdd vdd strobe_i sky130_fd_sc_hd__buf_2
xcmp vdd 0 strobe_i frep fdet thp thn test_en_i q_i ikalna_cmp
xbq q_i 0 0 vdd vdd q sky130_fd_sc_hd__buf_2
cq q 0 5f
""" + control(f"""
tran 10p 700n 0 50p
meas tran strobe_at when v(stb)={half:.4f} rise=1
meas tran q_at when v(q)={half:.4f} rise=1
meas tran q_first avg v(q) from=80n to=300n
meas tran q_second avg v(q) from=680n to=700n
let delay = q_at - strobe_at
echo mdv cmp $&delay $&q_first $&q_second
""")


TOP_PINS = """rtp tport 0 50
vthp vthp 0 {vdd-0.25}
vthn vthn 0 {vdd-0.31}
rdet vdet 0 10meg
cdet vdet 0 20p
rrep vrep 0 10meg
crep vrep 0 20p
cq cmp_q 0 5f
vahi att_hi 0 0
valo att_lo 0 0
vstb strobe 0 0
vpon pins_on 0 0
"""

TOP = "xdut vdd_pin 0 rfin rfout tport iref pd test_en att_hi att_lo strobe pins_on cmp_q vthp vthn vdet vrep ikalna\n"


def supply_deck(setup):
    return preamble("ikalna model, supply current in normal, test and power-down states", setup, above=True) + f"""
vdd vdd 0 {{vdd}}
vpin vdd vdd_pin 0
xref vdd iref pd bench_iref
rs rfin 0 50
rl rfout 0 50
vten test_en 0 pwl(0 0 300n 0 300.2n {{vdd}} 600n {{vdd}} 600.2n 0)
vpd pd 0 pwl(0 0 600n 0 600.2n {{vdd}})
{TOP_PINS}{TOP}""" + control("""
tran 1n 900n
meas tran normal avg i(vpin) from=200n to=300n
meas tran test avg i(vpin) from=500n to=600n
meas tran down avg i(vpin) from=800n to=900n
meas tran total avg i(vdd) from=200n to=300n
echo mdv supply $&normal $&test $&down $&total
""")


def sparam_deck(setup, title, pd_level):
    return preamble(title, setup, above=True) + f"""
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
vdd vdd 0 {{vdd}}
vpin vdd vdd_pin 0
xref vdd iref pd bench_iref
vpd pd 0 {pd_level}
vten test_en 0 0
{TOP_PINS}{TOP}""" + control(f"""
sp lin 3 {F0 - 1e6:.6g} {F0 + 1e6:.6g}
{echo_complex("s21", "s_2_1[1]")}""")


def step_deck(setup):
    copies = ""
    for name, hi, lo in (("hi", "{vdd}", "0"), ("lo", "0", "{vdd}")):
        copies += f"""
* {name} step: tport from 50 ohm, rfin terminated, rfout loaded
vtp_{name} src_{name} 0 dc 0 ac 1
rtp_{name} src_{name} tport_{name} 50
rin_{name} rfin_{name} 0 50
rout_{name} rfout_{name} 0 50
xref_{name} vdd iref_{name} 0 bench_iref
vhi_{name} hi_{name} 0 {hi}
vlo_{name} lo_{name} 0 {lo}
rdet_{name} vdet_{name} 0 10meg
cdet_{name} vdet_{name} 0 20p
rrep_{name} vrep_{name} 0 10meg
crep_{name} vrep_{name} 0 20p
cq_{name} cmp_q_{name} 0 5f
x{name} vdd 0 rfin_{name} rfout_{name} tport_{name} iref_{name} 0 on hi_{name} lo_{name} 0 0 cmp_q_{name} vthp vthn
+ vdet_{name} vrep_{name} ikalna
"""
    body = f"ac lin 1 {F0:.6g} {F0:.6g}\n"
    for name in ("hi", "lo"):
        body += echo_complex(f"step_{name}", f"v(rfout_{name})")
    return (preamble("ikalna model, tport to rfout through each step", setup, above=True)
            + "vdd vdd 0 {vdd}\nvon on 0 {vdd}\nvthp vthp 0 {vdd-0.25}\nvthn vthn 0 {vdd-0.31}\n"
            + copies + control(body))


def noise_deck(setup):
    return preamble("ikalna model, noise of the whole circuit at 2.44 ghz", setup, above=True) + f"""
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
rl rfout 0 50 noisy=0
vdd vdd 0 {{vdd}}
vpin vdd vdd_pin 0
xref vdd iref pd bench_iref
vpd pd 0 0
vten test_en 0 0
{TOP_PINS}{TOP}""" + control(f"""
noise v(rfout) vs lin 1 {F0:.6g} {F0:.6g}
let density = inoise_spectrum
echo mdv input_noise $&density
""")


# small-signal pair

def pair_elements(y):
    """Hybrid-pi elements from the terminal admittances y[row][column] of
    gate, source and drain against vss. gm drives the channel current out of
    the source, and alpha is the share of it that reaches the drain through
    the cascode; gmb is the body transconductance. The reconstruction is
    exact: the nine elements give back the nine admittances."""
    ygs = -y["g"]["s"]
    ygd = -y["g"]["d"]
    ysd = -y["s"]["d"]
    gm = -y["s"]["g"] - ygs
    if abs(gm) == 0:
        raise BenchError("the pair has no transconductance")
    alpha = (y["d"]["g"] + ygd) / gm
    gmb = -(y["d"]["s"] + ysd) / alpha - gm
    return {
        "gs": ygs,
        "gd": ygd,
        "gb": y["g"]["g"] + y["g"]["s"] + y["g"]["d"],
        "sd": ysd,
        "db": y["d"]["d"] - ygd - ysd,
        "sb": y["s"]["s"] - ygs - ysd - gm - gmb,
        "gm": gm,
        "alpha": alpha,
        "gmb": gmb,
    }


def delay(value):
    """Magnitude and group delay of a transconductance at F0, positive for a lag."""
    return abs(value), -cmath.phase(value) / OMEGA


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise BenchError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            share = rows[index][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[index][k] -= share * rows[column][k]
    result = [0.0] * size
    for index in reversed(range(size)):
        total = rows[index][size] - sum(rows[index][k] * result[k] for k in range(index + 1, size))
        result[index] = total / rows[index][index]
    return result


def polynomial(x, y, degree):
    """Least-squares coefficients, constant first."""
    if len(x) != len(y) or len(x) <= degree:
        raise BenchError(f"{len(x)} points cannot fit a polynomial of degree {degree}")
    matrix = [[sum(v ** (i + j) for v in x) for j in range(degree + 1)] for i in range(degree + 1)]
    vector = [sum(w * v ** i for v, w in zip(x, y)) for i in range(degree + 1)]
    return solve(matrix, vector)


def nonlinearity(gate, current, bias):
    """Taylor coefficients of the drain current about the bias, per volt of
    gate swing, from a degree-5 fit over the sweep."""
    swing = [v - bias for v in gate]
    scale = max(abs(v) for v in swing)
    if scale < 1e-3 or min(swing) > -0.5 * scale or max(swing) < 0.5 * scale:
        raise BenchError("the gate sweep does not straddle the bias")
    coefficients = polynomial([v / scale for v in swing], current, 5)
    return [c / scale ** k for k, c in enumerate(coefficients)][:4]


def interpolate(x, y, at):
    for (x_low, y_low), (x_high, y_high) in zip(zip(x, y), zip(x[1:], y[1:])):
        if x_low <= at <= x_high:
            return y_low + (at - x_low) * (y_high - y_low) / (x_high - x_low) if x_high > x_low else y_low
    raise BenchError(f"{at:g} lies outside the sweep, {x[0]:g} to {x[-1]:g}")


def knee(drain, current, quiescent_v, share=KNEE_SHARE):
    """Highest drain voltage below the operating point at which the drain
    current has fallen by share of its value there."""
    points = sorted(zip(drain, current))
    drain, current = [v for v, _ in points], [i for _, i in points]
    top = interpolate(drain, current, quiescent_v)
    if top <= 0:
        raise BenchError("no drain current at the operating point")
    limit = (1 - share) * top
    below = [(v, i) for v, i in points if v < quiescent_v] + [(quiescent_v, top)]
    for (v_low, i_low), (v_high, i_high) in reversed(list(zip(below, below[1:]))):
        if i_low < limit <= i_high:
            return v_low + (limit - i_low) * (v_high - v_low) / (i_high - i_low)
    raise BenchError(f"the drain current does not fall by {share:.0%} below the operating point in the sweep")


# detector law

def bessel_i0(x):
    total, term, k = 1.0, 1.0, 0
    while True:
        k += 1
        term *= (x / (2 * k)) ** 2
        total += term
        if term < 1e-16 * total:
            return total


def fit_law(points):
    """V0 and n Ut of level = V0 (I0(A / (n Ut)) - 1) through two (A, level) points."""
    (small, low), (large, high) = sorted(points)
    if not 0 < small < large:
        raise BenchError("the law needs two different positive gate amplitudes")
    if not 0 < low < high:
        raise BenchError(f"law levels {low * 1e3:.4g} and {high * 1e3:.4g} mV do not rise with the amplitude")
    ratio = high / low
    square = (large / small) ** 2
    if ratio <= square:
        raise BenchError(f"law levels rise by {ratio:.4g}, no more than the square law's {square:.4g}, "
                         "so no weak-inversion fit exists")

    def excess(scale):
        return (bessel_i0(large / scale) - 1) / (bessel_i0(small / scale) - 1) - ratio

    # the ratio falls towards the square law as the scale grows
    narrow, wide = small / 50, small
    while excess(wide) > 0:
        wide *= 2
        if wide > 1e3 * large:
            raise BenchError("no detector scale fits the law")
    if excess(narrow) < 0:
        raise BenchError("no detector scale fits the law")
    for _ in range(200):
        middle = math.sqrt(narrow * wide)
        if excess(middle) > 0:
            narrow = middle
        else:
            wide = middle
    scale = math.sqrt(narrow * wide)
    return low / (bessel_i0(small / scale) - 1), scale


def settled(samples):
    """Final value of a one-pole settling from three equally spaced samples."""
    first, second, third = samples
    step_a, step_b = second - first, third - second
    if abs(step_a) + abs(step_b) <= SETTLED_V + 2e-3 * abs(third):
        return third
    ratio = step_b / step_a if step_a else math.inf
    if not 0 < ratio < 0.95:
        raise BenchError(f"not a one-pole settling: samples {first:.6g} {second:.6g} {third:.6g}")
    return third + step_b * ratio / (1 - ratio)


def law_levels(columns):
    """Settled difference, replica level and gate amplitude in each window."""
    time, difference, replica, gate = columns["scale"], columns["difference"], columns["replica"], columns["gate"]
    spacing = LAW_SPACING_NS * 1e-9
    results = []
    for _, start, stop in law_windows():
        samples = [window_mean(time, difference, stop - k * spacing - WINDOW, stop - k * spacing) for k in (2, 1, 0)]
        level = settled(samples)
        tail = [(t, v) for t, v in zip(time, gate) if stop - WINDOW <= t <= stop]
        amplitude = (max(v for _, v in tail) - min(v for _, v in tail)) / 2
        results.append((level, window_mean(time, replica, stop - WINDOW, stop), amplitude))
    return results


# parameters

def write_params(path, params, header):
    with open(path, "w") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        for name, value, meaning in params:
            if not math.isfinite(value):
                raise BenchError(f"parameter {name} is not a number")
            handle.write(f"{name} {value:.9g}  # {meaning}\n")


def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "corner": "SIGNOFF_CORNER"}
    setup = {}
    for key, variable in names.items():
        value = os.environ.get(variable)
        if not value:
            raise BenchError(f"{variable} is not set")
        setup[key] = value
    for key in ("header", "netlist"):
        if not os.path.isfile(setup[key]):
            raise BenchError(f"no file {setup[key]}")
    try:
        setup["vdd"] = float(setup["vdd"])
        setup["temp"] = float(setup["temp"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number")
    os.makedirs(setup["dir"], exist_ok=True)
    return setup


def extract(setup):
    """Block runs at the corner; returns (name, value, meaning) of each parameter."""
    folder = setup["dir"]
    elements = lna_elements()
    role_names(elements)
    kelvin = setup["temp"] + 273.15
    params = []

    def add(name, value, meaning):
        params.append((name, float(value), meaning))

    add("vdd_v", setup["vdd"], "supply of the corner")
    add("temp_c", setup["temp"], "temperature of the corner")
    add("f0_hz", F0, "frequency of the small-signal runs")
    add("iref_a", IREF, "reference current of the runs")

    values = spice.run(folder, "passives", passives_deck(setup, elements), "mdv", list(ROLES))
    for role in ("cin", "cex", "cout"):
        admittance = complex_value(values, role)
        add(f"{role}_f", admittance.imag / OMEGA, f"{role} capacitance, mim at the corner")
    for role in ("lg", "ls", "ld", "lout"):
        impedance = 1 / complex_value(values, role)
        add(f"{role}_h", impedance.imag / OMEGA, f"{role} inductance")
        add(f"{role}_r_ohm", impedance.real, f"{role} series resistance at f0")
    rg = (1 / complex_value(values, "rg")).real
    add("rg_ohm", rg, "drawn gate resistance of m1, inside the pair's admittances")

    keys = ["bias", "pair_current", "drain_noise", "gate_noise"] + [f"y_{r}{c}" for r in "gsd" for c in "gsd"]
    values = spice.run(folder, "pair", pair_deck(setup, elements), "mdv", keys)
    gate_v, source_v, drain_v = values["bias"][:3]
    drain_a = values["pair_current"][0]
    y = {r: {c: complex_value(values, f"y_{r}{c}") for c in "gsd"} for r in "gsd"}
    pair = pair_elements(y)
    for name, label in (("gs", "gate to source"), ("gd", "gate to drain"), ("gb", "gate to vss, bias included"),
                        ("sd", "source to drain"), ("db", "drain to vss"), ("sb", "source to vss")):
        add(f"pair_g{name}_s", pair[name].real, f"pair conductance {label}")
        add(f"pair_c{name}_f", pair[name].imag / OMEGA, f"pair capacitance {label}")
    for name, label in (("gm", "transconductance of m1"), ("gmb", "body transconductance of m1"),
                        ("alpha", "current gain of the cascode")):
        magnitude, lag = delay(pair[name])
        unit = "" if name == "alpha" else "_s"
        add(f"pair_{name}{unit}", magnitude, label)
        add(f"pair_{name}_delay_s", lag, f"delay of the {label}")
    channel = values["drain_noise"][0] ** 2
    add("pair_gamma", channel / (4 * BOLTZMANN * kelvin * abs(pair["gm"])),
        "drain noise of the pair over 4 k T gm, gate resistance excluded")
    add("bias_noise_a2hz", values["gate_noise"][0] ** 2, "noise current of the bias at the gate")
    add("pair_id_a", drain_a, "drain current of the pair")
    add("pair_vd_v", drain_v, "drain voltage of the pair")

    gate_sweep = spice.read_columns(os.path.join(folder, "pair_gate.txt"), ["current"])
    coefficients = nonlinearity(gate_sweep["scale"], gate_sweep["current"], gate_v)
    add("pair_a2_a_v2", coefficients[2], "second-order coefficient of the drain current in the gate swing")
    add("pair_a3_a_v3", coefficients[3], "third-order coefficient of the drain current in the gate swing")
    drain_sweep = spice.read_columns(os.path.join(folder, "pair_drain.txt"), ["current"])
    add("pair_knee_v", knee(drain_sweep["scale"], drain_sweep["current"], drain_v),
        f"drain voltage at which the pair's current has fallen by {KNEE_SHARE:.0%}")
    log(f"pair: {drain_a * 1e3:.4g} mA, gm {abs(pair['gm']) * 1e3:.4g} mS, "
        f"cgs {pair['gs'].imag / OMEGA * 1e15:.4g} fF, gate {gate_v:.4g} V, source {source_v:.4g} V, "
        f"drain {drain_v:.4g} V")

    values = spice.run(folder, "att", att_deck(setup), "mdv",
                       [f"{k}_{s}" for k in "yv" for s in ("off", "hi", "lo")])
    for state in ("off", "hi", "lo"):
        admittance = complex_value(values, f"y_{state}")
        add(f"att_{state}_g_s", admittance.real, f"injector conductance at rfin, {state}")
        add(f"att_{state}_c_f", admittance.imag / OMEGA, f"injector capacitance at rfin, {state}")
    for state in ("hi", "lo"):
        delivered = abs(complex_value(values, f"v_{state}")) ** 2 / (2 * R0)
        add(f"att_{state}_loss_db", 10 * math.log10((1 / (8 * R0)) / delivered),
            f"loss of the {state} step, tport available over rfin delivered")

    values = spice.run(folder, "det", det_deck(setup, drain_v), "mdv",
                       ["y_off", "y_on", "tap", "z_low", "z_mid", "det_noise"])
    for state in ("off", "on"):
        admittance = complex_value(values, f"y_{state}")
        add(f"det_{state}_g_s", admittance.real, f"detector conductance at the drain, {state}")
        add(f"det_{state}_c_f", admittance.imag / OMEGA, f"detector capacitance at the drain, {state}")
    add("det_noise_a2hz", values["det_noise"][0] ** 2, "noise current of the detector at the drain, off")
    tap = abs(complex_value(values, "tap"))
    add("det_tap", tap, "detector gate amplitude over drain amplitude")
    rout = complex_value(values, "z_low").real
    cfilter = (1 / complex_value(values, "z_mid")).imag / (2 * math.pi * 1e6)
    if not (rout > 0 and cfilter > 0):
        raise BenchError(f"detector filter of {rout:g} ohm and {cfilter:g} F")
    add("det_r_ohm", rout, "output resistance of each filter node")
    add("det_c_f", cfilter, "capacitance of each filter node")

    stop = law_windows()[-1][2]
    spice.run(folder, "law", law_deck(setup, drain_v), "mdv")
    wave = spice.read_columns(os.path.join(folder, "law_wave.txt"), ["difference", "replica", "gate"])
    levels = law_levels(wave)
    zero, replica, _ = levels[0]
    points = [(amplitude, level - zero) for level, _, amplitude in levels[1:3]]
    v0, scale = fit_law(points)
    ut = BOLTZMANN * kelvin / CHARGE
    add("det_v0_v", v0, "detector law scale V0")
    add("det_n", scale / ut, "detector slope factor n")
    add("det_zero_v", zero, "vrep - vdet at zero input")
    add("det_vrep_v", replica, "replica filter level in test mode")
    ceiling = levels[3][0] - zero
    if not ceiling > points[1][1]:
        raise BenchError(f"the detector's ceiling of {ceiling * 1e3:.4g} mV lies below the law's upper point")
    add("det_ceiling_v", ceiling, f"vrep - vdet with {CEILING_DRIVE_V:g} V at the drain, where the law is cut")
    for (amplitude, level), drive in zip(points, LAW_DRIVE_V):
        log(f"law: drain {drive * 1e3:.4g} mV, gate {amplitude * 1e3:.4g} mV, level {level * 1e3:.5g} mV")
    log(f"law: V0 {v0 * 1e3:.4g} mV, n Ut {scale * 1e3:.4g} mV, zero {zero * 1e6:.4g} uV, run of {stop * 1e9:.0f} ns")

    values = spice.run(folder, "cmp", cmp_deck(setup, replica, rout, cfilter), "mdv", ["cmp"])
    cmp_delay, first, second = values["cmp"][:3]
    if not (first > 0.9 * setup["vdd"] and second < 0.1 * setup["vdd"]):
        raise BenchError(f"comparator decided {first:.3g} V and {second:.3g} V for +30 and -30 mV")
    # the flop takes the result one clock period, 20 ns, after the strobe rises
    if not 0 < cmp_delay < 20e-9:
        raise BenchError(f"comparator delay of {cmp_delay:g} s")
    add("cmp_delay_s", cmp_delay, "strobe to cmp_q through the kit buffers")

    values = spice.run(folder, "supply", supply_deck(setup), "mdv", ["supply"])
    normal, test, down, total = values["supply"][:4]
    log(f"supply: reference branch {(-total - normal) * 1e6:.4g} uA")
    add("idd_normal_a", normal, "vdd pin current in normal operation")
    add("idd_test_a", test, "vdd pin current in test mode, no tone")
    add("idd_pd_a", down, "vdd pin current with pd high and the reference off")

    deck = sparam_deck(setup, "ikalna model, s21 with pd high", "{vdd}")
    values = spice.run(folder, "isolation", deck, "mdv", ["s21"])
    add("pd_s21_db", 20 * math.log10(abs(complex_value(values, "s21"))), "rfin to rfout with pd high")

    add("line_c_f", LINE_C, "tester line on vdet and vrep")
    add("line_r_ohm", LINE_R, "tester load on vdet and vrep")
    return params


def transistor_figures(setup):
    folder = setup["dir"]
    figures = {}
    deck = sparam_deck(setup, "ikalna model, transistor s21", "0")
    values = spice.run(folder, "s21", deck, "mdv", ["s21"])
    figures["s21_db"] = 20 * math.log10(abs(complex_value(values, "s21")))
    values = spice.run(folder, "noise", noise_deck(setup), "mdv", ["input_noise"])
    density = values["input_noise"][0]
    figures["nf_db"] = 10 * math.log10(1 + density ** 2 / (4 * BOLTZMANN * 290.0 * R0))
    # the source's emf is 1 V, so its incident wave is 0.5 V
    values = spice.run(folder, "steps", step_deck(setup), "mdv", ["step_hi", "step_lo"])
    for name in ("hi", "lo"):
        figures[f"step_{name}_db"] = 20 * math.log10(abs(complex_value(values, f"step_{name}")) / 0.5)
    return figures


def run_model(folder):
    image = os.path.join(folder, "ikalna_model_tb.vvp")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for path in (MODEL, TESTBENCH):
        if not os.path.isfile(path):
            raise BenchError(f"no file {path}")
    status = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image, MODEL, TESTBENCH],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "iverilog.log"), "w") as handle:
        handle.write(status.stdout + status.stderr)
    if status.returncode != 0:
        raise BenchError(f"iverilog failed; see {os.path.join(folder, 'iverilog.log')}")
    status = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "vvp.log"), "w") as handle:
        handle.write(status.stdout + status.stderr)
    if status.returncode != 0 or "FATAL" in status.stdout + status.stderr:
        raise BenchError(f"the model failed in vvp; see {os.path.join(folder, 'vvp.log')}")
    return model_figures(status.stdout, os.path.join(folder, "vvp.log"))


MODEL_FIGURES = ("s21_db", "nf_db", "det_mv", "idd_ma", "p1db_dbm", "iip3_dbm", "step_hi_db", "step_lo_db")


def model_figures(text, where="the model's output"):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"the model printed '{line.strip()}'")
    for name in MODEL_FIGURES:
        if name not in figures or not math.isfinite(figures[name]):
            raise BenchError(f"the model gave no {name}; see {where}")
    return figures


def main():
    try:
        setup = environment()
        params = extract(setup)
        header = [f"made by meas/model.py at corner {setup['corner']} ({setup['vdd']:g} V, {setup['temp']:g} C)"]
        write_params(os.path.join(setup["dir"], PARAMS), params, header)
        modelled = run_model(setup["dir"])
        transistor = transistor_figures(setup)
    except (BenchError, spice.SpiceError, OSError, ValueError, ArithmeticError) as error:
        log(str(error))
        return 1
    figures = [
        ("s21_error_db", modelled["s21_db"] - transistor["s21_db"]),
        ("s21_model_db", modelled["s21_db"]),
        ("s21_transistor_db", transistor["s21_db"]),
        ("nf_model_db", modelled["nf_db"]),
        ("nf_transistor_db", transistor["nf_db"]),
        ("step_hi_error_db", modelled["step_hi_db"] - transistor["step_hi_db"]),
        ("step_lo_error_db", modelled["step_lo_db"] - transistor["step_lo_db"]),
        ("det_model_mv", modelled["det_mv"]),
        ("idd_model_ma", modelled["idd_ma"]),
        ("p1db_dbm", modelled["p1db_dbm"]),
        ("iip3_dbm", modelled["iip3_dbm"]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
