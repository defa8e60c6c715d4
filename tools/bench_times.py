#!/usr/bin/env python3
"""Wall time of each bench in the last sign-off run of each configuration.

A run's time is taken as the time from writing its deck (run.sp, or header.spice
for a command bench) to the last write of its log. Prints one line per bench
with the number of runs, their sum and the longest.
"""
import glob
import os
import sys


def run_seconds(folder):
    starts = [os.path.join(folder, name) for name in ("run.sp", "header.spice")]
    ends = [os.path.join(folder, name) for name in ("run.log", "command.log", "post.log")]
    start = [os.path.getmtime(path) for path in starts if os.path.exists(path)]
    end = [os.path.getmtime(path) for path in ends if os.path.exists(path)]
    if not start or not end:
        return None
    return max(end) - min(start)


def main(configs):
    status = 0
    for config in configs:
        name = os.path.splitext(os.path.basename(config))[0]
        root = os.path.join("build", "signoff", name, "spec")
        if not os.path.isdir(root):
            print(f"bench times: no runs under {root}", file=sys.stderr)
            status = 1
            continue
        print(f"== bench times, {name} (wall seconds from deck to last log write)")
        for bench in sorted(os.listdir(root)):
            folders = [os.path.dirname(path) for path in glob.glob(os.path.join(root, bench, "**", "*.log"), recursive=True)]
            times = [t for t in (run_seconds(folder) for folder in sorted(set(folders))) if t is not None]
            if times:
                print(f"{bench:12} runs {len(times):3}  sum {sum(times):8.1f}  longest {max(times):7.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
