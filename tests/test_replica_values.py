import os
import re

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
NETLISTS = os.path.join(ROOT, "build", "sch")

# the comparator's threshold pair sits behind a physical copy of the detector's load and filter
COPIES = {"XRLSIG": "XRTHP", "XRLREP": "XRTHN", "XCFASIG": "XCTHPA", "XCFBSIG": "XCTHPB",
          "XCFAREP": "XCTHNA", "XCFBREP": "XCTHNB"}


def devices(text):
    """Model, W and L of every instance of a netlist, by name."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx":
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        sizes = dict(re.findall(r"\b([WL])=([\d.]+)", line))
        if model is None or set(sizes) != {"W", "L"}:
            raise ValueError(f"no kit model or size in: {line}")
        found[words[0]] = (model, float(sizes["W"]), float(sizes["L"]))
    return found


def network(found, prefix):
    """The devices whose names start with prefix, in name order."""
    picked = [found[name] for name in sorted(found) if name.startswith(prefix)]
    if not picked:
        raise KeyError(f"no device named {prefix}*")
    return picked


def read(cell):
    with open(os.path.join(NETLISTS, f"{cell}.spice")) as handle:
        return devices(handle.read())


def test_threshold_pair_copy_matches_the_detector():
    detector, comparator = read("ikalna_det"), read("ikalna_cmp")
    for original, copy in COPIES.items():
        assert network(comparator, copy) == network(detector, original), copy


def test_known_netlist():
    text = ("XR0 a b vss sky130_fd_pr__res_high_po W=1.41 L=240 mult=1 m=1\n"
            "XC1 a vdd sky130_fd_pr__cap_mim_m3_1 W=9.5\n+ L=9.5 MF=1 m=1\n")
    assert devices(text) == {"XR0": ("sky130_fd_pr__res_high_po", 1.41, 240.0),
                             "XC1": ("sky130_fd_pr__cap_mim_m3_1", 9.5, 9.5)}


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        devices("XR0 a b vss sky130_fd_pr__res_high_po W=1.41 mult=1\n")
    with pytest.raises(KeyError):
        network(devices("XR0 a b vss sky130_fd_pr__res_high_po W=1.41 L=2\n"), "XRTHP")
