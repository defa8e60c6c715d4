#!/usr/bin/env python3
import glob
import os
import sys


# a run lasts from writing its deck (run.sp, or header.spice for a command bench) to the last
# write of its log
def run_span(folder):
    starts = [os.path.join(folder, name) for name in ("run.sp", "header.spice")]
    ends = [os.path.join(folder, name) for name in ("run.log", "command.log", "post.log")]
    start = [os.path.getmtime(path) for path in starts if os.path.exists(path)]
    end = [os.path.getmtime(path) for path in ends if os.path.exists(path)]
    if not start or not end:
        return None
    return min(start), max(end)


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
        every = []
        for bench in sorted(os.listdir(root)):
            logs = glob.glob(os.path.join(root, bench, "**", "*.log"), recursive=True)
            spans = [span for span in (run_span(folder) for folder in sorted({os.path.dirname(p) for p in logs}))
                     if span is not None]
            if spans:
                times = [end - start for start, end in spans]
                every += spans
                print(f"{bench:14} runs {len(times):3}  sum {sum(times):8.1f}  longest {max(times):7.1f}")
        if every:
            total = sum(end - start for start, end in every)
            wall = max(end for _, end in every) - min(start for start, _ in every)
            print(f"{'total':14} runs {len(every):3}  sum {total:8.1f}  first deck to last log {wall:7.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
