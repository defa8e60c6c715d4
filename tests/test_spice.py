import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
import spice  # noqa: E402

WORK = os.path.join(HERE, "..", "build", "test", "spice")

DIVIDER = """divider
v1 top 0 1.8
r1 top mid 3k
r2 mid 0 1k
.control
set num_threads=1
op
let out = v(mid)
let total = -i(v1)
echo tsv mid $&out
echo tsv current $&total
.endc
.end
"""


@pytest.fixture
def folder():
    os.makedirs(WORK, exist_ok=True)
    return WORK


def test_divider_known_answer(folder):
    values = spice.run(folder, "divider", DIVIDER, "tsv", ["mid", "current"])
    # 1.8 V over 3k and 1k: a factor of 2 or a swapped divider reads 0.9 or 1.35 V
    assert values["mid"][0] == pytest.approx(0.45, rel=1e-6)
    assert values["current"][0] == pytest.approx(0.45e-3, rel=1e-6)


def test_missing_value_fails(folder):
    with pytest.raises(spice.SpiceError, match="no value for gain"):
        spice.run(folder, "missing", DIVIDER, "tsv", ["mid", "gain"])


def test_deck_without_one_thread_fails(folder):
    with pytest.raises(spice.SpiceError, match="num_threads"):
        spice.run(folder, "threads", DIVIDER.replace("set num_threads=1\n", ""), "tsv")


def test_failed_run_fails(folder):
    broken = DIVIDER.replace("r2 mid 0 1k", "x2 mid 0 nosuchcell")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(folder, "broken", broken, "tsv", ["mid"])


def test_garbled_line_fails():
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.parse_values(["tsv mid 0.45", "tsv current 4.5e-4x"], "tsv")


def test_repeated_and_empty_values_fail():
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse_values(["tsv mid 0.45", "tsv mid 0.46"], "tsv")
    with pytest.raises(spice.SpiceError, match="no value"):
        spice.parse_values(["tsv mid"], "tsv")
    with pytest.raises(spice.SpiceError, match="nan"):
        spice.parse_values(["tsv mid nan"], "tsv")


def test_other_prefixes_are_ignored():
    assert spice.parse_values(["mdv mid 1", "tsv mid 2 3"], "tsv") == {"mid": [2.0, 3.0]}


def test_columns_read_and_checked(folder):
    path = os.path.join(folder, "wave.txt")
    with open(path, "w") as handle:
        handle.write("time v(a) v(b)\n" + "".join(f"{k}e-9 {k} {2 * k}\n" for k in range(6)))
    columns = spice.read_columns(path, ["v(a)", "v(b)"], header=True)
    assert columns["v(b)"][5] == 10.0 and columns["scale"][1] == 1e-9
    with pytest.raises(spice.SpiceError, match="are not"):
        spice.read_columns(path, ["v(b)", "v(a)"], header=True)
    with open(path, "a") as handle:
        handle.write("6e-9 6\n")
    with pytest.raises(spice.SpiceError, match="2 fields"):
        spice.read_columns(path, ["v(a)", "v(b)"], header=True)


def test_columns_without_names(folder):
    path = os.path.join(folder, "sweep.txt")
    with open(path, "w") as handle:
        handle.write("".join(f"{0.1 * k:.1f} {k}e-3\n" for k in range(6)))
    columns = spice.read_columns(path, ["current"])
    assert columns["current"][4] == pytest.approx(4e-3) and columns["scale"][5] == pytest.approx(0.5)
    with open(path, "a") as handle:
        handle.write("0.6 6e-3x\n")
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.read_columns(path, ["current"])
    with pytest.raises(spice.SpiceError, match="no data file"):
        spice.read_columns(os.path.join(folder, "none.txt"), ["current"])


def test_window_mean_of_a_ramp():
    time = [k * 1e-9 for k in range(101)]
    values = [2.0 * t for t in time]
    assert spice.window_mean(time, values, 20e-9, 60e-9) == pytest.approx(80e-9, rel=1e-9)
    with pytest.raises(spice.SpiceError):
        spice.window_mean(time, values, 50e-9, 200e-9)
