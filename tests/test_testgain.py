import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
import testgain  # noqa: E402


def one_pole(final, tau, kick=0.0, ramp_s=100e-9):
    """A tester line that starts at the trial level, takes a kick from the fast transient and
    then relaxes to final with the time constant tau."""
    calls = []

    def runner(trial, count):
        calls.append(trial)
        level = final + (trial + kick - final) * math.exp(-ramp_s / tau)
        return level, (final - level) / tau, 1e-5, 1.6

    return runner, calls


def test_settles_on_the_final_level_in_two_runs():
    runner, calls = one_pole(0.350, 3.3e-6, kick=-2e-3)
    # a guess 3% high and a time constant 5% long: the second run shows the level stays
    state = testgain.settle(runner, 0.3605, 3.465e-6)
    assert state["level"] == pytest.approx(0.350, abs=1e-6)
    assert state["runs"] == 2 and len(calls) == 2
    assert state["tau"] == pytest.approx(3.3e-6, rel=1e-6)


def test_a_poor_guess_takes_a_third_run():
    runner, calls = one_pole(0.350, 3.3e-6, kick=-2e-3)
    state = testgain.settle(runner, 0.385, 3.63e-6)
    assert state["runs"] == 3 and state["level"] == pytest.approx(0.350, abs=1e-6)


def test_settling_from_below_and_above_agree():
    low = testgain.settle(one_pole(0.120, 3.4e-6)[0], 0.100, 3.4e-6)
    high = testgain.settle(one_pole(0.120, 3.4e-6)[0], 0.140, 3.4e-6)
    assert low["level"] == pytest.approx(high["level"], abs=1e-7)
    assert low["level"] == pytest.approx(0.120, abs=1e-7)


def test_a_line_that_does_not_settle_fails():
    def wandering(trial, count):
        # a slope that does not fall as the trial nears the level: no one-pole line
        return trial, 1e3 * (-1) ** count, 1e-5, 1.6

    with pytest.raises(testgain.BenchError, match="no settled level"):
        testgain.settle(wandering, 0.2, 3.3e-6)


def test_block_means_remove_the_carrier():
    step = testgain.PERIOD / 40
    time = [k * step for k in range(4001)]
    values = [0.1 + 2e3 * t + 0.05 * math.sin(2 * math.pi * testgain.F_TONE * t) for t in time]
    means = testgain.block_means(time, values, 20e-9, 40e-9, 10 * testgain.PERIOD)
    for centre, mean in means:
        assert mean == pytest.approx(0.1 + 2e3 * centre, abs=2e-7)
    level, slope = testgain.line_fit(means)
    assert slope == pytest.approx(2e3, rel=1e-4)
    assert level == pytest.approx(0.1 + 2e3 * means[-1][0], abs=2e-7)


def test_window_outside_the_run_fails():
    time = [k * 1e-11 for k in range(1000)]
    with pytest.raises(testgain.BenchError, match="outside the run"):
        testgain.block_means(time, [0.0] * 1000, 5e-9, 20e-9, 10 * testgain.PERIOD)


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "state_wave.txt").write_text("0 0.1 1e-5 1.6\n1e-11 0.1 oops 1.6\n")
    with pytest.raises(testgain.SpiceError):
        testgain.read_state(str(tmp_path))
