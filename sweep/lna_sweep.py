#!/usr/bin/env python3
"""S-parameter and .noise sweep of the LNA sizing, at tt and ss_hot.

The pair, bias and passives are written here as kit devices with the sizes as
parameters, so the sweep can move W of M1, which is fixed in the schematic.
Prints one row per point and marks those that the acceptance rule keeps
(S21 >= 12.5 dB and NF <= 4.0 dB at ss_hot).
"""
import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")

CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "nom"),
    "ss_hot": ("ss", 1.62, 85, "high", "high"),
    "ff_cold": ("ff", 1.98, -40, "low", "low"),
}

FINGER_UM = 3.0


def header(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines.append(f".include {KIT}/corners/{process}.spice")
    lines.append(f".include {KIT}/corners/{process}/specialized_cells.spice")
    if process == "tt":
        lines.append(f".include {KIT}/rescap/res_typical__cap_typical.spice")
        lines.append(f".include {KIT}/rescap/res_typical__cap_typical__lin.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines)


def mim(name, a, b, farads):
    side = math.sqrt(farads / 2e-15)
    return f"x{name} {a} {b} sky130_fd_pr__cap_mim_m3_1 W={side:.3f} L={side:.3f} MF=1"


def nfet(name, d, g, s, width, fingers):
    wf = width / fingers
    ad = (fingers + 1) // 2 * wf * 0.29
    as_ = (fingers + 2) // 2 * wf * 0.29
    pd = 2 * ((fingers + 1) // 2) * (wf + 0.29)
    ps = 2 * ((fingers + 2) // 2) * (wf + 0.29)
    return (f"x{name} {d} {g} {s} 0 sky130_fd_pr__nfet_01v8 L=0.15 W={width} nf={fingers} "
            f"ad={ad:.4f} as={as_:.4f} pd={pd:.4f} ps={ps:.4f}")


def circuit(p, source):
    fingers = max(1, round(p["w1"] / FINGER_UM))
    width = fingers * FINGER_UM
    return f"""
.subckt ind a b l=1n
l1 a n {{l}}
r1 n b {{2*3.14159265*2.44e9*l/10}}
.ends
vdd vdd 0 {{vdd}}
{source}
{mim("cin", "in", "n1", p["cin"])}
xlg n1 g1 ind l={p["lg"]}
cw1 g1 0 15f
catt in 0 {p["catt"]}
{mim("cex", "g1", "s1", p["cex"])}
{nfet("m1", "c", "g1", "s1", width, fingers)}
xls s1 0 ind l={p["ls"]}
cw2 c 0 10f
{nfet("m2", "d", "vdd", "c", width, fingers)}
xld vdd d ind l={p["ld"]}
cw3 d 0 15f
cdet d 0 {p["cdet"]}
{mim("cout", "d", "out", p["cout"])}
xlout out 0 ind l={p["lout"]}
ib 0 vg1 100u
{nfet("mb", "vg1", "vg1", "0", FINGER_UM, 1)}
{mim("cb", "vg1", "0", 4e-12)}
rb vg1 g1 {p["rb"]}
"""


SP_SOURCE = ("v1 in 0 dc 0 ac 1 portnum 1 z0 50\nv2 out 0 dc 0 ac 0 portnum 2 z0 50\n"
             "iprobe 0 d dc 0 ac 0")
NOISE_SOURCE = ("vs src 0 dc 0 ac 1\nrs src in 50 noisy=0\nrl out 0 50 noisy=0\n"
                "iinj 0 d dc 0 ac 0")


def deck(p, corner):
    return f"""lna sweep point
{header(corner)}
.subckt sparam_top
.ends
{circuit(p, SP_SOURCE)}
.control
set num_threads=1
op
echo "idd_ma = $&i(vdd)"
sp dec 40 1e8 1e10
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
let dlt = s11*s22 - s12*s21
let kf = (1 - mag(s11)^2 - mag(s22)^2 + mag(dlt)^2) / (2*mag(s12*s21))
let kmin = vecmin(kf)
let dmax = vecmax(mag(dlt))
echo "k_min = $&kmin"
echo "delta_max = $&dmax"
sp lin 17 2.40e9 2.48e9
let s11db = db(s_1_1)
let s11w = vecmax(s11db)
echo "s11_db = $&s11w"
sp lin 3 2.43e9 2.45e9
let s21db = db(s_2_1)
let s21v = s21db[1]
echo "s21_db = $&s21v"
alter v1 ac = 0
alter iprobe ac = 1
ac lin 3 2.43e9 2.45e9
let gd = real(1/v(d))
let rd = 1/gd[1]
echo "rd_ohm = $&rd"
.endc
.end
""", f"""lna sweep noise
{header(corner)}
{circuit(p, NOISE_SOURCE)}
.control
set num_threads=1
noise v(out) vs lin 3 2.43e9 2.45e9
setplot noise1
let f = 1 + inoise_spectrum[1]^2 / (4*1.380649e-23*290*50)
let nfdb = 10*log10(f)
echo "nf_db = $&nfdb"
.endc
.end
"""


FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def run_point(p, corner):
    figures = {}
    with tempfile.TemporaryDirectory() as work:
        for index, text in enumerate(deck(p, corner)):
            path = os.path.join(work, f"d{index}.sp")
            with open(path, "w") as handle:
                handle.write(text)
            out = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=work)
            if out.returncode != 0:
                raise RuntimeError(f"ngspice failed at {corner}: {out.stderr[-400:]}")
            for line in out.stdout.splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
    need = ("s21_db", "s11_db", "k_min", "delta_max", "nf_db", "idd_ma", "rd_ohm")
    missing = [name for name in need if name not in figures]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} at {corner} for {p}")
    figures["idd_ma"] = -1000 * figures["idd_ma"]
    return figures


DEFAULT = dict(w1=150, cex=450e-15, lg=6e-9, ls=0.8e-9, ld=8e-9, cout=0.35e-12, lout=12e-9,
               cin=6e-12, rb=5e3, catt=30e-15, cdet=80e-15)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--set", action="append", default=[], help="name=value, fixed")
    parser.add_argument("--grid", action="append", default=[], help="name=v1,v2,...")
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    base = dict(DEFAULT)
    for item in args.set:
        name, value = item.split("=")
        if name not in base:
            sys.exit(f"unknown parameter {name}")
        base[name] = float(value)
    axes = []
    for item in args.grid:
        name, values = item.split("=")
        if name not in base:
            sys.exit(f"unknown parameter {name}")
        axes.append((name, [float(v) for v in values.split(",")]))
    corners = args.corners.split(",")

    points = []
    for combo in itertools.product(*[values for _, values in axes]):
        point = dict(base)
        point.update({name: value for (name, _), value in zip(axes, combo)})
        points.append(point)

    jobs = [(point, corner) for point in points for corner in corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_point(*job), jobs))

    names = [name for name, _ in axes]
    print("# made by: sweep/lna_sweep.py " + " ".join(sys.argv[1:]))
    print("# fixed: " + " ".join(f"{name}={base[name]:g}" for name in base if name not in names))
    print(" ".join(f"{n:>9}" for n in names) + "  corner   idd_ma  s21_db  s11_db   nf_db   k_min delta_max  rd_ohm  ok")
    for index, point in enumerate(points):
        chunk = results[index * len(corners):(index + 1) * len(corners)]
        fig = dict(zip(corners, chunk))
        ok = "ss_hot" in fig and fig["ss_hot"]["s21_db"] >= 12.5 and fig["ss_hot"]["nf_db"] <= 4.0
        for corner in corners:
            r = fig[corner]
            print(" ".join(f"{point[n]:9.3g}" for n in names)
                  + f"  {corner:7} {r['idd_ma']:7.2f} {r['s21_db']:7.2f} {r['s11_db']:7.2f}"
                  f" {r['nf_db']:7.2f} {r['k_min']:7.3f} {r['delta_max']:9.3f} {r['rd_ohm']:7.0f}  {'yes' if ok else 'no'}")


if __name__ == "__main__":
    main()
