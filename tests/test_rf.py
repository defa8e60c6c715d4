import cmath
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
import rf  # noqa: E402

RF = os.path.join(HERE, "..", "meas", "rf.py")
K_T0_50 = 4 * rf.BOLTZMANN * 290 * 50


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return str(path)


def sparam_rows(frequencies, values):
    """values(f) gives (s11, s12, s21, s22)."""
    rows = []
    for f in frequencies:
        row = [f]
        for s in values(f):
            row += [s.real, s.imag]
        rows.append(row)
    return rows


NAMES = ["frequency", "re_s11", "im_s11", "re_s12", "im_s12", "re_s21", "im_s21", "re_s22", "im_s22"]
WIDE = [1e8 * 1.1 ** n for n in range(49)] + [1e10]
BAND = [2.40e9 + n * 2.5e6 for n in range(33)]


def drain_file(tmp_path, ohms=400.0):
    return write_table(tmp_path / "drain.txt", ["frequency", "re_zd", "im_zd"],
                       [[f, ohms, 0.0] for f in BAND])


def pad(f):
    # matched 6.02 db pad: s21 = s12 = 0.5, no reflection
    return (0j, 0.5 + 0j, 0.5 + 0j, 0j)


def test_matched_pad_known_answer(tmp_path):
    wide = write_table(tmp_path / "wide.txt", NAMES, sparam_rows(WIDE, pad))
    band = write_table(tmp_path / "band.txt", NAMES, sparam_rows(BAND, pad))
    with pytest.raises(rf.DataError):
        rf.read_table(str(tmp_path / "none.txt"))
    figures = rf.sparam_figures(rf.read_table(wide), rf.read_table(band), rf.read_table(drain_file(tmp_path)))
    assert figures["s21_db"] == pytest.approx(-6.0206, abs=1e-3)
    # delta = -0.25, k = (1 + 0.0625) / 0.5
    assert figures["delta_max"] == pytest.approx(0.25, abs=1e-6)
    assert figures["k_min"] == pytest.approx(2.125, abs=1e-6)
    assert figures["rd_ohm"] == pytest.approx(400.0, rel=1e-6)


def test_drain_load_is_parallel_resistance(tmp_path):
    # 200 + j200 ohm in series is 400 ohm in parallel with j400
    path = write_table(tmp_path / "drain.txt", ["frequency", "re_zd", "im_zd"], [[f, 200.0, 200.0] for f in BAND])
    wide = write_table(tmp_path / "wide.txt", NAMES, sparam_rows(WIDE, pad))
    band = write_table(tmp_path / "band.txt", NAMES, sparam_rows(BAND, pad))
    figures = rf.sparam_figures(rf.read_table(wide), rf.read_table(band), rf.read_table(path))
    assert figures["rd_ohm"] == pytest.approx(400.0, rel=1e-6)


def test_zero_reflection_is_finite():
    assert rf.db(0) < -200


def test_gain_sign_and_size():
    # 10 times in voltage is +20 db, never -20 or +10
    assert rf.db(10) == pytest.approx(20.0)
    assert rf.db(0.1) == pytest.approx(-20.0)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_in_band_either_order(tmp_path, worst_first):
    def match(f):
        share = (f - 2.40e9) / 0.08e9
        s11 = 0.4 * (1 - share) + 0.1 * share if worst_first else 0.1 * (1 - share) + 0.4 * share
        return (s11 + 0j, 0.05 + 0j, 5 + 0j, 0.1 + 0j)

    def unstable_at(f_bad):
        def values(f):
            s12 = 0.6 + 0j if abs(f - f_bad) < 1 else 0.01 + 0j
            return (0.1 + 0j, s12, 3 + 0j, 0.1 + 0j)
        return values

    f_bad = WIDE[1] if worst_first else WIDE[-2]
    wide = write_table(tmp_path / "wide.txt", NAMES, sparam_rows(WIDE, unstable_at(f_bad)))
    band = write_table(tmp_path / "band.txt", NAMES, sparam_rows(BAND, match))
    figures = rf.sparam_figures(rf.read_table(wide), rf.read_table(band), rf.read_table(drain_file(tmp_path)))
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)
    s11, s12, s21, s22 = 0.1, 0.6, 3, 0.1
    delta = abs(s11 * s22 - s12 * s21)
    k = (1 - s11 ** 2 - s22 ** 2 + delta ** 2) / (2 * s12 * s21)
    assert figures["k_min"] == pytest.approx(k, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(delta, abs=1e-6)


def test_noise_known_answer(tmp_path):
    # amplifier noise equal to the source's: f = 2 exactly, 3.0103 db
    density = math.sqrt(K_T0_50)
    path = write_table(tmp_path / "noise.txt", ["frequency", "inoise"],
                       [[f, density] for f in (2.42e9, 2.43e9, 2.44e9, 2.45e9, 2.46e9)])
    assert rf.noise_figures(rf.read_table(path))["nf_db"] == pytest.approx(3.0103, abs=1e-3)


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, RF, *args], capture_output=True, text=True, env=env)


def test_missing_file_fails(tmp_path):
    out = run_cli("noise", str(tmp_path / "absent.txt"))
    assert out.returncode == 1 and "no data file" in out.stderr
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert run_cli("sparam", env=env).returncode == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency inoise\n2.44e9 1.2e-9\n2.45e9 nan\n")
    assert run_cli("noise", str(path)).returncode == 1
    path.write_text("frequency inoise\n2.44e9 1.2e-9\n2.45e9 abc\n")
    assert run_cli("noise", str(path)).returncode == 1
    path.write_text("frequency inoise\n2.44e9\n")
    assert run_cli("noise", str(path)).returncode == 1
    path.write_text("")
    assert run_cli("noise", str(path)).returncode == 1


def test_outside_sweep_fails(tmp_path):
    path = write_table(tmp_path / "noise.txt", ["frequency", "inoise"], [[1e9, 1e-9], [2e9, 1e-9]])
    assert run_cli("noise", path).returncode == 1


def test_hot_pad_reads_against_290_k(tmp_path):
    case = os.path.join(HERE, "cases", "pad_85c.sp")
    run = subprocess.run(["ngspice", "-b", case], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-500:]
    out = run_cli("noise", str(tmp_path / "noise.txt"))
    assert out.returncode == 0, out.stderr
    value = float(out.stdout.split("=")[1])
    assert value == pytest.approx(3.49, abs=0.01)
