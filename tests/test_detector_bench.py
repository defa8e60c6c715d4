import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "runs"))
import derive  # noqa: E402

WORK = os.path.join(ROOT, "build", "test")

CONFIG = """include = "signoff/ikalna.limits.toml"
name = "noload"
[library]
cells = ["ikalna_pair", "ikalna_bias", "ikalna_att", "ikalna_det", "ikalna_cmp"]
schematic = "build/sch/{cell}.spice"
[[bench]]
name = "detector"
deck = "build/test/detector_noload.sp"
"""


def test_missing_rfout_load_fails():
    """With no 50 ohm load at rfout the detector bench must give no figure, not a
    level read against an unloaded output."""
    os.makedirs(WORK, exist_ok=True)
    deck = derive.bench("detector.sp").splitlines()
    kept = [line for line in deck if not line.startswith(("rload ", "vload "))]
    assert len(kept) == len(deck) - 2
    with open(os.path.join(WORK, "detector_noload.sp"), "w") as handle:
        handle.write("\n".join(kept) + "\n")
    with open(os.path.join(WORK, "noload.toml"), "w") as handle:
        handle.write(CONFIG)
    run = subprocess.run(
        ["signoff", "sim", "build/test/noload.toml", "detector", "--corner", "tt", "-j", "1",
         "--out", "build/test/noload"],
        cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "p_rfout_dbm=" not in run.stdout.replace(" ", "")
    assert "not measured" in run.stdout
