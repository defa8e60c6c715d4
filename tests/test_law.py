import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
import law  # noqa: E402


def square_law(scale_mv_per_mw=5000.0, powers=range(-38, -4, 3)):
    powers = [float(p) for p in powers]
    return law.Law(powers, [scale_mv_per_mw * 10 ** (p / 10) for p in powers])


def test_square_law_inverts_exactly():
    table = square_law()
    # 5000 mV/mW: 20 mV is 4 uW, -23.98 dBm, between table points
    assert table.power(20.0) == pytest.approx(10 * math.log10(0.004), abs=1e-9)
    for level in (table.min_mv, 1.3, 80.0, 300.0, table.max_mv):
        assert table.power(level) == pytest.approx(10 * math.log10(level / 5000.0), abs=1e-9)


def test_factor_of_two_in_level_is_3_db():
    table = square_law()
    assert table.power(160.0) - table.power(80.0) == pytest.approx(3.0103, abs=1e-3)


def test_non_monotonic_table_raises():
    with pytest.raises(law.LawError, match="monotonic"):
        law.Law([-20.0, -15.0, -10.0, -5.0], [40.0, 120.0, 400.0, 390.0])
    with pytest.raises(law.LawError, match="monotonic"):
        law.Law([-20.0, -15.0, -10.0], [40.0, 40.0, 400.0])


def test_falling_power_raises():
    with pytest.raises(law.LawError):
        law.Law([-20.0, -25.0, -10.0], [40.0, 120.0, 400.0])


def test_level_at_or_below_zero_raises():
    with pytest.raises(law.LawError):
        law.Law([-38.0, -35.0, -30.0], [0.0, 2.0, 6.0])


def test_level_outside_table_raises():
    table = square_law()
    with pytest.raises(law.LawError, match="outside"):
        table.power(table.min_mv * 0.99)
    with pytest.raises(law.LawError, match="outside"):
        table.power(table.max_mv * 1.01)
    with pytest.raises(law.LawError):
        table.power(float("nan"))
    assert not table.covers(table.max_mv * 1.01)


def test_table_round_trip(tmp_path):
    path = str(tmp_path / "law.txt")
    table = square_law()
    law.write_law(path, table)
    again = law.read_law(path)
    assert again.power(80.0) == pytest.approx(table.power(80.0), abs=1e-5)


def test_missing_table_fails(tmp_path):
    with pytest.raises(law.LawError, match="no law table"):
        law.read_law(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("text", [
    "",
    "p_rfout_dbm level_mv\n",
    "p_rfout_dbm level_mv\n-20 40\n",
    "power level\n-20 40\n-10 400\n",
    "p_rfout_dbm level_mv\n-20 40\n-10 x400\n",
    "p_rfout_dbm level_mv\n-20 40\n-10\n",
    "p_rfout_dbm level_mv\n-20 40\n-10 nan\n",
    "p_rfout_dbm level_mv\n-20 40 1\n-10 400 1\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "law.txt"
    path.write_text(text)
    with pytest.raises(law.LawError):
        law.read_law(str(path))


def test_level_inverts_power_and_extends_the_ends():
    table = square_law()
    for level in (table.min_mv, 20.0, 80.0, 300.0, table.max_mv):
        assert table.level(table.power(level)) == pytest.approx(level, rel=1e-9)
    # beyond both ends the square law goes on: 3 dB below the lowest point halves its level
    assert table.level(table.power_dbm[0] - 3.0103) == pytest.approx(table.min_mv / 2, rel=1e-4)
    assert table.level(table.power_dbm[-1] + 3.0103) == pytest.approx(table.max_mv * 2, rel=1e-4)


def test_level_follows_a_bend():
    # slopes of 1 and 2 decades a decade: the segment that holds the power sets the level
    bent = law.Law([-20.0, -10.0, 0.0], [1.0, 10.0, 1000.0])
    assert bent.level(-15.0) == pytest.approx(10 ** 0.5)
    assert bent.level(-5.0) == pytest.approx(100.0)
    assert bent.level(5.0) == pytest.approx(10000.0)
    assert bent.level(-25.0) == pytest.approx(10 ** -0.5)
