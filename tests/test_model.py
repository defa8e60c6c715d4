import cmath
import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "meas"))
import model  # noqa: E402
import spice  # noqa: E402

W = model.OMEGA
TT_PARAMS = os.path.join(HERE, "cases", "ikalna_model_tt.params")


# pair elements from terminal admittances

def pair_admittances(elements):
    """The inverse of model.pair_elements."""
    e = elements
    return {
        "g": {"g": e["gb"] + e["gs"] + e["gd"], "s": -e["gs"], "d": -e["gd"]},
        "s": {"g": -e["gs"] - e["gm"], "s": e["sb"] + e["gs"] + e["sd"] + e["gm"] + e["gmb"], "d": -e["sd"]},
        "d": {"g": e["alpha"] * e["gm"] - e["gd"], "s": -e["sd"] - e["alpha"] * (e["gm"] + e["gmb"]),
              "d": e["db"] + e["gd"] + e["sd"]},
    }


def test_ideal_device_known_answer():
    # gm 40 mS, cgs 200 fF and nothing else: the gate row is jwC, the source row carries gm
    cgs, gm = 200e-15, 40e-3
    y = {"g": {"g": 1j * W * cgs, "s": -1j * W * cgs, "d": 0j},
         "s": {"g": -1j * W * cgs - gm, "s": 1j * W * cgs + gm, "d": 0j},
         "d": {"g": gm + 0j, "s": -gm + 0j, "d": 0j}}
    elements = model.pair_elements(y)
    assert elements["gm"] == pytest.approx(gm)
    assert elements["gs"].imag / W == pytest.approx(cgs)
    assert elements["alpha"] == pytest.approx(1.0)
    assert abs(elements["gmb"]) < 1e-12
    assert abs(elements["gd"]) < 1e-15
    magnitude, lag = model.delay(elements["gm"])
    assert magnitude == pytest.approx(gm)
    assert lag == pytest.approx(0.0, abs=1e-18)


def test_elements_round_trip():
    elements = {"gs": 1e-4 + 2.6e-3j, "gd": 4e-7 + 1.1e-4j, "gb": 2e-4 + 1.4e-3j, "sd": 1.6e-4 + 2.7e-4j,
                "db": 1.4e-5 + 1.45e-3j, "sb": -2e-5 + 1e-3j, "gm": 0.039 - 0.0019j,
                "alpha": 0.996 - 0.077j, "gmb": 0.0086 + 0.0007j}
    back = model.pair_elements(pair_admittances(elements))
    for name, value in elements.items():
        assert back[name] == pytest.approx(value, rel=1e-12), name


def test_lagging_transconductance_has_positive_delay():
    # a lag of 3 ps at 2.44 GHz; a swapped sign would read -3 ps
    gm = 0.04 * cmath.exp(-1j * W * 3e-12)
    assert model.delay(gm)[1] == pytest.approx(3e-12, rel=1e-9)


def test_pair_without_gain_fails():
    y = {r: {c: 0j for c in "gsd"} for r in "gsd"}
    with pytest.raises(model.BenchError):
        model.pair_elements(y)


# detector law

def levels(v0, scale, amplitudes):
    return [(a, v0 * (model.bessel_i0(a / scale) - 1)) for a in amplitudes]


def test_bessel_i0_known_values():
    assert model.bessel_i0(0.0) == 1.0
    assert model.bessel_i0(1.0) == pytest.approx(1.2660658777520082, rel=1e-12)
    assert model.bessel_i0(5.0) == pytest.approx(27.239871823604442, rel=1e-12)


def test_law_fit_recovers_its_parameters_in_both_orders():
    points = levels(0.2, 0.05, [0.03, 0.1])
    for order in (points, points[::-1]):
        v0, scale = model.fit_law(order)
        assert v0 == pytest.approx(0.2, rel=1e-6)
        assert scale == pytest.approx(0.05, rel=1e-6)


def test_law_at_or_below_the_square_law_fails():
    # level in proportion to A^2 exactly: no weak-inversion scale fits
    with pytest.raises(model.BenchError):
        model.fit_law([(0.03, 1e-3), (0.06, 4e-3)])
    with pytest.raises(model.BenchError):
        model.fit_law([(0.03, 5e-3), (0.06, 4e-3)])
    with pytest.raises(model.BenchError):
        model.fit_law([(0.03, 1e-3), (0.03, 4e-3)])


def test_settling_extrapolated_from_three_samples():
    tau, final = 90e-9, 0.25
    samples = [final - 0.1 * math.exp(-t / tau) for t in (300e-9, 360e-9, 420e-9)]
    assert model.settled(samples) == pytest.approx(final, rel=1e-9)
    falling = [final + 0.1 * math.exp(-t / tau) for t in (300e-9, 360e-9, 420e-9)]
    assert model.settled(falling) == pytest.approx(final, rel=1e-9)
    with pytest.raises(model.BenchError):
        model.settled([0.0, 0.1, 0.3])


# nonlinearity and knee

def test_cubic_recovered_about_the_bias():
    bias, a1, a2, a3 = 0.87, 0.04, 0.08, -0.15
    gate = [bias - 0.06 + 0.002 * k for k in range(61)]
    current = [4.5e-3 + a1 * (v - bias) + a2 * (v - bias) ** 2 + a3 * (v - bias) ** 3 for v in gate]
    coefficients = model.nonlinearity(gate, current, bias)
    assert coefficients[1] == pytest.approx(a1, rel=1e-6)
    assert coefficients[2] == pytest.approx(a2, rel=1e-6)
    assert coefficients[3] == pytest.approx(a3, rel=1e-6)
    with pytest.raises(model.BenchError):
        model.nonlinearity(gate, current, bias - 0.06)


def test_knee_in_either_sweep_order():
    # flat 5 mA down to 1 V, then falling linearly to 0 at 0.5 V: 10% lost at 0.95 V
    drain = [0.1 + 0.01 * k for k in range(170)]
    current = [5e-3 * min(1.0, max(0.0, (v - 0.5) / 0.5)) for v in drain]
    assert model.knee(drain, current, 1.7) == pytest.approx(0.95, abs=1e-9)
    assert model.knee(drain[::-1], current[::-1], 1.7) == pytest.approx(0.95, abs=1e-9)
    with pytest.raises(model.BenchError):
        model.knee(drain, [5e-3] * len(drain), 1.7)
    with pytest.raises(model.BenchError):
        model.knee(drain, current, 2.5)


# reading ngspice output

@pytest.fixture
def ngspice_prints(monkeypatch):
    """Stands in for ngspice: a run of NAME.sp prints printed[NAME]."""
    printed = {}

    def fake_run(command, cwd, stdout, stderr):
        stdout.write(printed[os.path.splitext(os.path.basename(command[-1]))[0]])
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    return printed


def test_missing_value_fails(tmp_path, ngspice_prints):
    ngspice_prints["deck"] = "mdv other 1\n"
    with pytest.raises(spice.SpiceError, match="no value for wanted"):
        spice.run(str(tmp_path), "deck", "title\n" + model.control("op"), "mdv", ["wanted"])


def test_error_line_fails(tmp_path, ngspice_prints):
    ngspice_prints["deck"] = "Error: no such vector v(x)\nmdv wanted 1\n"
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(str(tmp_path), "deck", "title\n" + model.control("op"), "mdv", ["wanted"])


def test_transistor_figures_known_answer(tmp_path, ngspice_prints):
    # an input noise of sqrt(4 k T0 R0) doubles the source's own, so 3.01 dB; 0.5 V is a 0 dB step
    ngspice_prints["s21"] = "mdv s21 3 4\n"
    ngspice_prints["noise"] = f"mdv input_noise {math.sqrt(4 * model.BOLTZMANN * 290.0 * 50.0):.10e}\n"
    ngspice_prints["steps"] = "mdv step_hi 0 0.5\nmdv step_lo 0.05 0\n"
    setup = {"dir": str(tmp_path), "header": "header.spice", "netlist": "netlist.spice"}
    figures = model.transistor_figures(setup)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(5), abs=1e-9)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert figures["step_hi_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_lo_db"] == pytest.approx(-20.0, abs=1e-9)


def test_model_output():
    text = "\n".join(f"{name} = {k + 0.5}" for k, name in enumerate(model.MODEL_FIGURES)) + "\n$finish called"
    figures = model.model_figures(text)
    assert figures["s21_db"] == 0.5
    assert figures["step_lo_db"] == len(model.MODEL_FIGURES) - 0.5
    with pytest.raises(model.BenchError):
        model.model_figures(text.replace("nf_db = 1.5", "nf_db = nan"))
    with pytest.raises(model.BenchError):
        model.model_figures(text.replace("det_mv = 2.5", ""))
    with pytest.raises(model.BenchError):
        model.model_figures(text.replace("det_mv = 2.5", "det_mv = 2.5.1"))


# the level above

def test_elements_of_the_lna():
    elements = model.lna_elements()
    model.role_names(elements)
    assert "l=6n" in elements["xlg"]
    line = model.place(elements, "rg1", "a", "b", "t", quiet=True)
    assert line.startswith("rg1_t a b ")
    assert "noisy=0" in line and "noisy=1" not in line
    with pytest.raises(model.BenchError):
        model.place(elements, "xnone", "a", "b", "t")


def test_unplaced_capacitor_fails(tmp_path):
    path = tmp_path / "lna.spice"
    with open(model.LNA) as handle:
        text = handle.read()
    extra = "xextra drain vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1\n"
    path.write_text(text.replace(".ends ikalna_lna", extra + ".ends ikalna_lna"))
    with pytest.raises(model.BenchError):
        model.role_names(model.lna_elements(str(path)))


# parameter file and the model

def test_parameter_file(tmp_path):
    path = tmp_path / "p.params"
    model.write_params(str(path), [("cin_f", 6e-12, "cin"), ("det_n", 2.03, "n")], ["made here"])
    assert path.read_text().splitlines() == ["# made here", "cin_f 6e-12  # cin", "det_n 2.03  # n"]
    with pytest.raises(model.BenchError):
        model.write_params(str(path), [("cin_f", float("nan"), "cin")], [])


def run_model_bench(folder, params_text):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the model")
    if params_text is not None:
        (folder / model.PARAMS).write_text(params_text)
    image = str(folder / "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image, model.MODEL, model.TESTBENCH], check=True)
    return subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)


def tt_params():
    with open(TT_PARAMS) as handle:
        return handle.read()


def test_model_at_typical(tmp_path):
    result = run_model_bench(tmp_path, tt_params())
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    # the model bench at tt put the transistor s21 at 16.54 dB
    assert float(figures["s21_db"]) == pytest.approx(16.54, abs=0.05)
    assert 1.0 < float(figures["nf_db"]) < 4.0
    assert float(figures["det_mv"]) > 60.0


@pytest.mark.parametrize("change, message", [
    ("missing", "gives no det_tap"), ("unknown", "unknown parameter det_gain"), ("garbled", "4.5e-13x is not a number"),
    ("twice", "cin_f given twice"), ("file", "cannot open")])
def test_model_stops_on_a_bad_parameter_file(tmp_path, change, message):
    text = tt_params()
    if change == "missing":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("det_tap "))
    elif change == "unknown":
        text += "det_gain 2.0\n"
    elif change == "garbled":
        text = text.replace("cex_f ", "cex_f 4.5e-13x  # ", 1)
    elif change == "twice":
        text += "cin_f 6e-12\n"
    else:
        text = None
    result = run_model_bench(tmp_path, text)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert message in result.stdout + result.stderr
