#!/usr/bin/env python3
import math
import os
import sys

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_TONE = 2.44e9
R0 = 50.0
LIMIT_V = 1.98
LEVELS_DBM = [-45.0 + 3 * n for n in range(16)]
WINDOW_NS = 40.0
READ_NS = 10.0
TIME_STEP = "10p"

# pair ports as ikalna_lna connects them, named as ngspice flattens them under xdut
PORT_NODES = {"d2": "xdut.drain", "g1": "xdut.xlna.gate1", "s1": "xdut.xlna.s1",
              "g2": "xdut.xlna.gate2", "vss": "0"}


class BenchError(Exception):
    pass


def pair_devices(text):
    """Terminal nets of each transistor of ikalna_pair as drain, gate, source, bulk."""
    devices, inside, ports = [], False, []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1] == "ikalna_pair":
            inside, ports = True, fields[2:]
        elif inside and word == ".ends":
            break
        elif inside and word[0] in "xm" and len(fields) >= 6 and "nfet" in line:
            devices.append((fields[0], fields[1:5]))
    if not devices:
        raise BenchError("no transistors of ikalna_pair in the netlist")
    for port in PORT_NODES:
        if port not in ports:
            raise BenchError(f"ikalna_pair has no port {port}")
    return devices


def node_name(net):
    return PORT_NODES.get(net, f"xdut.xlna.xpair.{net}")


def wave_names(nodes):
    return [f"v({node})" for node in nodes]


def level_window(columns, nodes, index):
    """Each node's samples over the last READ_NS of the window of level index."""
    end = (index + 1) * WINDOW_NS * 1e-9
    picked = [k for k, time in enumerate(columns["scale"]) if end - READ_NS * 1e-9 <= time <= end]
    if not picked:
        raise BenchError(f"no samples in the window at {LEVELS_DBM[index]} dBm")
    window = {node: [columns[name][k] for k in picked] for node, name in zip(nodes, wave_names(nodes))}
    window["0"] = [0.0] * len(picked)
    return window


def worst_across(devices, window):
    """Largest |v(a) - v(b)| in the window, any two terminals of any device, with the pair that gives it."""
    worst = (-1.0, None)
    for name, nets in devices:
        for first in range(4):
            for second in range(first + 1, 4):
                a, b = node_name(nets[first]), node_name(nets[second])
                if a == b:
                    continue
                for value_a, value_b in zip(window[a], window[b]):
                    value = abs(value_a - value_b)
                    if value > worst[0]:
                        worst = (value, f"{name} {nets[first]} to {nets[second]}")
    if worst[1] is None:
        raise BenchError("no terminal pair to compare")
    return worst


def highest_safe(levels, worst):
    """Input level at which the worst voltage reaches the limit, interpolated in dBm."""
    if worst[0] > LIMIT_V:
        raise BenchError(f"{worst[0]:.3f} V already at the lowest level, {levels[0]} dBm")
    for index in range(1, len(levels)):
        if worst[index] > LIMIT_V:
            share = (LIMIT_V - worst[index - 1]) / (worst[index] - worst[index - 1])
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    raise BenchError(f"the limit is not reached by {levels[-1]} dBm; extend the levels")


def deck(header, netlist, nodes):
    points, start = ["0 0"], 0.0
    for level in LEVELS_DBM:
        amplitude = math.sqrt(8 * R0 * 10 ** (level / 10) * 1e-3)
        points.append(f"{start:.6e} {points[-1].split()[1]}")
        points.append(f"{start + 1e-9:.6e} {amplitude:.6e}")
        start += WINDOW_NS * 1e-9
    includes = [header, netlist] + [os.path.join(ROOT, "cells", name) for name in
                                    ("ikalna_ind.spice", "ikalna_lna.spice", "ikalna.spice")]
    includes.append(os.path.join(ROOT, "benches", "reference.spice"))
    saved = " ".join(wave_names(nodes))
    return "\n".join(["ikalna pair stress against input power"] + [f".include {path}" for path in includes]) + f"""
.options reltol=1e-4
vsup vdd 0 {{vdd}}
xref vdd iref off bench_iref
voff off 0 0
vthp vthp 0 {{vdd-0.25}}
vthn vthn 0 {{vdd-0.31}}
rdet vdet 0 10meg
cdet vdet 0 20p
rrep vrep 0 10meg
crep vrep 0 20p
cq cmp_q 0 5f

* tone from 50 ohm at rfin, stepped up in level; normal operation
venv env 0 pwl({" ".join(points)})
btone tone 0 v = v(env) * sin({2 * math.pi * F_TONE:.10e} * time)
rtone tone rfin 50
rtp tport 0 50
rout rfout 0 50
xdut vdd 0 rfin rfout tport iref off off off off off off cmp_q vthp vthn vdet vrep ikalna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran {TIME_STEP} {start:.6e} 0 {TIME_STEP}
wrdata stress_wave.txt {saved}
.endc
.end
"""


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        if not (folder and header and netlist):
            raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        with open(netlist) as handle:
            devices = pair_devices(handle.read())
        nodes = sorted({node_name(net) for _, nets in devices for net in nets} - {"0"})
        spice.run(folder, "stress", deck(header, netlist, nodes), "stv")
        columns = spice.read_columns(os.path.join(folder, "stress_wave.txt"), wave_names(nodes), header=True)
        worst = []
        for index, level in enumerate(LEVELS_DBM):
            value, where = worst_across(devices, level_window(columns, nodes, index))
            worst.append(value)
            print(f"# {level:+.0f} dBm: {value:.3f} V across {where}")
            print(f"stress_{'m' if level < 0 else 'p'}{abs(level):.0f}dbm_v = {value:.4f}")
        print(f"max_input_dbm = {highest_safe(LEVELS_DBM, worst):.2f}")
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
