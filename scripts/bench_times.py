#!/usr/bin/env python3
"""Per-bench run count and time of the signoff runs left in build/signoff."""
import argparse
import pathlib
import sys


def run_span(folder):
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if not stamps:
        raise ValueError(f"{folder} holds no files")
    return min(stamps), max(stamps)


def bench_times(root):
    benches = {}
    for deck in sorted(root.glob("*/spec/*/*/run.sp")):
        run = deck.parent
        key = (run.parts[-4], run.parts[-2])
        benches.setdefault(key, []).append(run_span(run))

    # FAULT RUNS
    # A fault reruns its row's bench in a patched copy, under faults/NAME/run.
    for deck in sorted(root.glob("*/faults/*/run/spec/*/*/run.sp")):
        run = deck.parent
        key = (run.parts[-7], f"{run.parts[-5]}:{run.parts[-2]}")
        benches.setdefault(key, []).append(run_span(run))
    return benches


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("root", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root)
    benches = bench_times(root)
    if not benches:
        print(f"bench_times: no signoff runs under {root}", file=sys.stderr)
        return 1

    # Each run is one single-threaded ngspice process, so the sum of its runs' wall times
    # stands for a bench's CPU time; the span is first start to last end.
    print(f"{'configuration':<18} {'bench':<36} {'runs':>4} {'run sum min':>11} {'span min':>8}")
    total = 0.0
    for (config, bench), runs in sorted(benches.items()):
        busy = sum(end - start for start, end in runs)
        span = max(end for _, end in runs) - min(start for start, _ in runs)
        total += busy
        print(f"{config:<18} {bench:<36} {len(runs):>4} {busy / 60:>11.1f} {span / 60:>8.1f}")
    print(f"{'all':<18} {'':<36} {sum(map(len, benches.values())):>4} {total / 60:>11.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
