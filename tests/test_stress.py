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


def window_of(devices, samples):
    """Columns that hold the samples at the end of the first level, every node left out at 0 V."""
    nodes = sorted({stress.node_name(net) for _, nets in devices for net in nets} - {"0"})
    columns = {"scale": [(stress.WINDOW_NS - k) * 1e-9 for k in reversed(range(len(samples)))]}
    for node, name in zip(nodes, stress.wave_names(nodes)):
        columns[name] = [sample.get(node, 0.0) for sample in samples]
    return columns, nodes


def test_worst_is_the_largest_difference_in_either_sign():
    devices = stress.pair_devices(PAIR)
    drain, mid, gate2 = "xdut.drain", "xdut.xlna.xpair.mid", "xdut.xlna.gate2"
    samples = [{drain: 2.5, mid: 0.6, gate2: 1.8}, {drain: 0.2, mid: 0.6, gate2: 1.8}]
    for order in (samples, samples[::-1]):
        columns, nodes = window_of(devices, order)
        value, where = stress.worst_across(devices, stress.level_window(columns, nodes, 0))
        assert value == pytest.approx(2.5)
        assert where == "X1 d2 to vss"
    columns, nodes = window_of(devices, [{drain: 1.0, mid: 0.6, gate2: 3.1}])
    value, where = stress.worst_across(devices, stress.level_window(columns, nodes, 0))
    assert value == pytest.approx(3.1)
    assert where == "X1 g2 to vss"


def test_window_holds_the_end_of_its_level_only():
    devices = stress.pair_devices(PAIR)
    nodes = sorted({stress.node_name(net) for _, nets in devices for net in nets} - {"0"})
    # one sample a nanosecond through the first two levels, the drain reading its own time in ns
    columns = {"scale": [k * 1e-9 for k in range(81)]}
    for node, name in zip(nodes, stress.wave_names(nodes)):
        columns[name] = [float(k) if node == "xdut.drain" else 0.0 for k in range(81)]
    end = int(stress.WINDOW_NS)
    first = stress.level_window(columns, nodes, 0)
    assert first["xdut.drain"] == [float(k) for k in range(end - int(stress.READ_NS), end + 1)]
    assert first["0"] == [0.0] * len(first["xdut.drain"])
    with pytest.raises(stress.BenchError, match="no samples"):
        stress.level_window(columns, nodes, 2)


def test_highest_safe_interpolates():
    assert stress.highest_safe([-10.0, -5.0, 0.0], [1.5, 1.9, 2.06]) == pytest.approx(-2.5)


def test_highest_safe_needs_the_limit_inside():
    with pytest.raises(stress.BenchError):
        stress.highest_safe([-10.0, 0.0], [2.0, 2.5])
    with pytest.raises(stress.BenchError):
        stress.highest_safe([-10.0, 0.0], [1.0, 1.5])
