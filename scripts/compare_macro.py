#!/usr/bin/env python3
import argparse
import datetime
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tavis_meas import post  # noqa: E402

CONFIG = "signoff/tavis.toml"
PROGRAM = ROOT / "benches" / "stim" / "read.json"
PORT_SLICES = ("tavis_slice", "tavis_slice_b")
PLAIN = "tavis_slice_plain"
FIGURES = ("access_a_ns", "access_b_ns", "split_mv", "latch_split_mv", "latch_split_max_mv",
           "energy_a_pj", "energy_b_pj", "bit_errors")
SLICE_LINE = re.compile(r"^(xslice\d+\s.*\s)(\w+)\s*$")
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted by Magic", re.MULTILINE)


class CompareError(Exception):
    pass


# BOOSTED MACRO
def boosted_run(out, corner):
    """The read bench as signed off, extracted slices in both ports."""
    folder = out / "boosted"
    command = ["signoff", "sim", CONFIG, "read", "--corner", corner, "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "boosted.log").write_text(result.stdout + result.stderr)
    run = folder / "spec" / "read" / corner
    for name in ("run.sp", "cells.spice", "read.raw"):
        if not (run / name).is_file():
            raise CompareError(f"signoff sim left no {name} at {run}, see {out / 'boosted.log'}")
    return folder, run


# PLAIN MACRO
def plain_slice(out):
    """The plain slice as signoff extracts it."""
    result = subprocess.run(["signoff", "extract", CONFIG, PLAIN], cwd=ROOT, capture_output=True, text=True)
    (out / "extract.log").write_text(result.stdout + result.stderr)
    netlist = ROOT / "build" / "extracted" / f"{PLAIN}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise CompareError(f"signoff extract gave no {netlist}, see {out / 'extract.log'}")
    text = netlist.read_text()
    if not re.search(rf"^\.subckt\s+{PLAIN}\s", text, re.MULTILINE | re.IGNORECASE):
        raise CompareError(f"{netlist} holds no subcircuit {PLAIN}")
    return netlist


def plain_deck(run, netlist):
    """The boosted run's deck with every port slice swapped for the plain slice."""
    lines, swapped = [], 0
    for line in (run / "run.sp").read_text().splitlines():
        if line.startswith(".include cells.spice"):
            lines.append(f".include {run / 'cells.spice'}")
            lines.append(f".include {netlist}")
            continue
        match = SLICE_LINE.match(line)
        if match and match.group(2) in PORT_SLICES:
            line = match.group(1) + PLAIN
            swapped += 1
        lines.append(line)
    # Each port subcircuit holds 16 slices.
    if swapped != 16 * len(PORT_SLICES):
        raise CompareError(f"swapped {swapped} slice instances, not {16 * len(PORT_SLICES)}")
    return "\n".join(lines) + "\n"


def plain_run(out, run, netlist, spiceinit):
    folder = out / "plain"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(plain_deck(run, netlist))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "read.raw").is_file():
        raise CompareError(f"plain macro run failed, see {folder / 'run.log'}")
    return folder


# FIGURES
def measure(raw_file, log):
    found = {}
    for line in post_lines(raw_file, log):
        name, _, value = line.partition(" = ")
        found[name.strip()] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CompareError(f"{raw_file}: no {', '.join(missing)}")
    return found


def post_lines(raw_file, log):
    result = subprocess.run([sys.executable, "-m", "tavis_meas.post", "read", str(PROGRAM), str(raw_file)],
                            cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CompareError(f"post-processing of {raw_file} failed, see {log}")
    return [line for line in result.stdout.splitlines() if " = " in line]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--out", default=str(ROOT / "build" / "compare_macro"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    try:
        folder, run = boosted_run(out, args.corner)
        netlist = plain_slice(out)
        plain = plain_run(out, run, netlist, folder / "spice" / ".spiceinit")
        boosted = measure(run / "read.raw", out / "boosted_post.log")
        reference = measure(plain / "read.raw", out / "plain_post.log")
    except (CompareError, post.MeasureError) as error:
        print(f"compare_macro: {error}", file=sys.stderr)
        return 1

    print(f"macro read at {args.corner}, extracted slices, started {started}")
    print(f"{'figure':<22} {'boosted':>10} {'plain':>10}")
    for name in FIGURES:
        print(f"{name:<22} {boosted[name]:>10.4g} {reference[name]:>10.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
