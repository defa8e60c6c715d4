#!/usr/bin/env python3
"""Types out the decks of runs/extra.toml from the benches they vary, into build/extra.

sequence_pd.sp is benches/sequence.sp with pd raised in settle high; det_zero.sp is
benches/detector.sp with no tone and a plain read of the settled levels.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "extra")

ZERO_CONTROL = """.control
set num_threads=1
save v(xdut.fdet) v(xdut.frep)
tran 1n 640n 0 1n
let dv = v(xdut.frep) - v(xdut.fdet)
meas tran dv_late find dv at=640n
let dv0_mv = dv_late * 1000
echo "dv0_mv = $&dv0_mv"
.endc
.end
"""


def replace(text, old, new, source):
    if old not in text:
        sys.exit(f"derive.py: '{old.strip()}' not found in {source}")
    return text.replace(old, new)


def bench(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        text = handle.read()
    # the derived decks sit two folders down from the project root
    text = replace(text, ".include ../cells/", ".include ../../cells/", name)
    return replace(text, ".include reference.spice", ".include ../../benches/reference.spice", name)


def main():
    os.makedirs(OUT, exist_ok=True)

    deck = bench("sequence.sp")
    deck = replace(deck, "ikalna whole circuit, test sequence under ikalna_seq",
                   "ikalna whole circuit, pd raised during the test sequence", "sequence.sp")
    deck = replace(deck, "vpd pd_src 0 0\n",
                   "* pd rises in settle high and stays high\nvpd pd_src 0 pwl(0 0 500n 0 500.2n {vdd})\n",
                   "sequence.sp")
    with open(os.path.join(OUT, "sequence_pd.sp"), "w") as handle:
        handle.write(deck)

    deck = bench("detector.sp")
    deck = replace(deck, "ikalna detector level at the 11 db point", "ikalna detector output at zero input",
                   "detector.sp")
    deck = deck[:deck.index(".control")] + ZERO_CONTROL
    with open(os.path.join(OUT, "det_zero.sp"), "w") as handle:
        handle.write(deck)


if __name__ == "__main__":
    main()
