import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
WORK = os.path.join(ROOT, "build", "test")

CONFIG = """include = "signoff/ikalna.limits.toml"
name = "offset_test"
[spice]
options = "reltol=1e-4"
[library]
cells = ["ikalna_pair", "ikalna_bias", "ikalna_att", "ikalna_det", "ikalna_cmp"]
schematic = "build/sch/{cell}.spice"
[[bench]]
name = "offset"
deck = "benches/offset.sp"
[[bench]]
name = "offset_moved"
deck = "build/test/offset_moved.sp"
[[bench]]
name = "offset_off"
deck = "build/test/offset_off.sp"
[[spec]]
name = "moved_offset"
figure = "offset_moved.vos_mv"
min = -100
max = 100
[[spec]]
name = "off_offset"
figure = "offset_off.vos_mv"
min = -100
max = 100
"""

COMPARATOR = "x1 vdd 0 clk frep fdet thp thn test_en q ikalna_cmp\n"
ENABLE = "vden den_src 0 dc {vdd}\n"


def derive(old, new):
    with open(os.path.join(ROOT, "benches", "offset.sp")) as handle:
        text = handle.read()
    assert text.count(old) == 1
    return text.replace(old, new)


def write(name, text):
    os.makedirs(WORK, exist_ok=True)
    with open(os.path.join(WORK, name), "w") as handle:
        handle.write(text)


def simulate(*benches):
    write("offset_test.toml", CONFIG)
    return subprocess.run(
        ["signoff", "sim", "build/test/offset_test.toml", *benches, "--corner", "tt", "-j", "2",
         "--samples", "0", "--out", "build/test/offset"],
        cwd=ROOT, capture_output=True, text=True)


def figures(stdout, bench):
    line = re.search(rf"^{bench} tt: (.*)$", stdout, re.M)
    assert line, stdout
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+.\deE]+)", line[1])}


def test_reading_follows_the_comparator_inputs():
    """3 mV in series with the comparator's inn must raise the offset by 3 mV, and a leak that
    moves the detector's own zero by about 9 mV must leave it alone."""
    moved = derive(COMPARATOR, "rleak fdet 0 30meg\nvmove fdet_cmp fdet dc 3m\n"
                               + COMPARATOR.replace(" fdet ", " fdet_cmp "))
    write("offset_moved.sp", moved)
    run = simulate("offset", "offset_moved")
    plain = figures(run.stdout, "offset")
    shifted = figures(run.stdout, "offset_moved")
    assert abs(shifted["vos_mv"] - plain["vos_mv"] - 3.0) < 0.25
    assert 5 < shifted["det_zero_mv"] - plain["det_zero_mv"] < 15
    assert abs(shifted["thr_gain_ratio"] - plain["thr_gain_ratio"]) < 0.01


def test_detector_off_gives_no_figure():
    """With the detector's enable low, frep sits at vdd and the bench must stop."""
    write("offset_off.sp", derive(ENABLE, "vden den_src 0 dc 0\n"))
    run = simulate("offset_off")
    assert run.returncode != 0
    assert "vos_mv=" not in run.stdout.replace(" ", "")
    assert "not measured" in run.stdout
