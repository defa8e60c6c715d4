#!/usr/bin/env python3
import argparse
import os
import sys

import plot_layout

ROUTING = [entry for entry in plot_layout.LAYERS if entry[0] in ("li", "met1", "met2", "met3", "met4", "met5")]
OUTLINE = (235, 4)


def main():
    parser = argparse.ArgumentParser(description="Top view of the routed sequencer.")
    parser.add_argument("gds", nargs="?",
                        default="build/flow/results/sky130hd/ikalna_seq/base/6_final.gds",
                        help="the flow's final GDS")
    parser.add_argument("--cell", default="ikalna_seq")
    parser.add_argument("--out", default="doc/img/ikalna_seq_layout.png")
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"plot_flow: no {args.gds}; run the flow first")

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    width, height = plot_layout.plot(args.gds, args.cell, args.out, ROUTING, OUTLINE)
    print(f"{args.out}: {width} x {height} px, {os.path.getsize(args.out)} bytes")


if __name__ == "__main__":
    main()
