import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "meas"))
import stress  # noqa: E402

PAIR = """* pair
.subckt ikalna_other a b
X0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt ikalna_pair d2 g1 s1 g2 vss
X0 mid g1 s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X1 mid g2 d2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
C0 d2 vss 1f
.ends
"""


def test_devices_of_the_pair_only():
    devices = stress.pair_devices(PAIR)
    assert devices == [("X0", ["mid", "g1", "s1", "vss"]), ("X1", ["mid", "g2", "d2", "vss"])]


def test_missing_pair_fails():
    with pytest.raises(stress.BenchError):
        stress.pair_devices(PAIR.replace("ikalna_pair", "ikalna_pear"))


def test_missing_port_fails():
    with pytest.raises(stress.BenchError):
        stress.pair_devices(PAIR.replace("d2 g1 s1 g2 vss", "d2 g1 s1 g2"))


def columns_for(devices):
    nodes = sorted({stress.node_name(net) for _, nets in devices for net in nets} - {"0"})
    return {node: index + 1 for index, node in enumerate(nodes)}, nodes


def row(columns, values):
    line = [0.0] * (len(columns) + 1)
    for node, value in values.items():
        line[columns[node]] = value
    return line


def test_worst_is_the_largest_difference_in_either_sign():
    devices = stress.pair_devices(PAIR)
    columns, _ = columns_for(devices)
    drain, mid, gate2 = "xdut.drain", "xdut.xlna.xpair.mid", "xdut.xlna.gate2"
    rows = [row(columns, {drain: 2.5, mid: 0.6, gate2: 1.8}),
            row(columns, {drain: 0.2, mid: 0.6, gate2: 1.8})]
    value, where = stress.worst_across(devices, columns, rows)
    assert value == pytest.approx(2.5)
    assert where == "X1 d2 to vss"
    value, _ = stress.worst_across(devices, columns, list(reversed(rows)))
    assert value == pytest.approx(2.5)
    rows = [row(columns, {drain: 1.0, mid: 0.6, gate2: 3.1})]
    value, where = stress.worst_across(devices, columns, rows)
    assert value == pytest.approx(3.1)
    assert where == "X1 g2 to vss"


def test_highest_safe_interpolates():
    assert stress.highest_safe([-10.0, -5.0, 0.0], [1.5, 1.9, 2.06]) == pytest.approx(-2.5)


def test_highest_safe_needs_the_limit_inside():
    with pytest.raises(stress.BenchError):
        stress.highest_safe([-10.0, 0.0], [2.0, 2.5])
    with pytest.raises(stress.BenchError):
        stress.highest_safe([-10.0, 0.0], [1.0, 1.5])


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "stress_wave.txt"
    path.write_text("time v(a)\n0 1.0\n1e-9 x\n")
    with pytest.raises(stress.BenchError):
        stress.read_wave(str(path), ["a"])
    path.write_text("time v(b)\n0 1.0\n")
    with pytest.raises(stress.BenchError):
        stress.read_wave(str(path), ["a"])
