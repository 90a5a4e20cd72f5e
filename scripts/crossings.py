#!/usr/bin/env python3
"""Shortest benches at the crossings of the specification's ranges that the corner set leaves out."""
import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import tail_sweep  # noqa: E402

CONFIG = "signoff/tavis.toml"

# SIGN-OFF BENCHES
# (name, what it shows, bench, corner, settings, netlist); a row's own supply list still applies.
SIGNOFF_CASES = (
    ("read_ss_hot", "access at ss, 1.62 V, 125 C", "read", "ss_cold", ["temp=125"], "extracted slice"),
    ("read_ff_low", "split at ff, 1.62 V, 125 C", "read", "ff_hot", ["vdd=1.62"], "extracted slice"),
    ("tail_ff_cold", "tail at ff, -40 C, 1.62 and 1.98 V, low MIM", "tail", "ff_hot", ["temp=-40"],
     "extracted slice"),
    ("tail_ss_hot", "tail at ss, 125 C, 1.62 and 1.98 V, high MIM", "tail", "ss_cold", ["temp=125"],
     "extracted slice"),
    ("rnm_fs_high", "read margin at fs, 1.98 V, 125 C", "rnm", "fs_hot", ["vdd=1.98"], "cell schematic"),
    ("rnm_sf_hot", "read margin at sf, 1.62 V, 125 C", "rnm", "sf_cold", ["temp=125"], "cell schematic"),
)

# MIM AGAINST MOS SKEW
# The tail deck on the schematic with the kit's MIM parameter set chosen apart from the
# transistor corner, at the high supply where the dip is deepest.
MIM_CASES = (
    ("ff_cold_1v98_mim_high", "ff", -40, 1.98, True),
    ("ff_cold_1v98_mim_low", "ff", -40, 1.98, "low"),
    ("ff_hot_1v98_mim_high", "ff", 125, 1.98, True),
    ("ss_cold_1v98_mim_high", "ss", -40, 1.98, True),
    ("ss_cold_1v98_mim_low", "ss", -40, 1.98, "low"),
    ("tt_1v98_mim_high", "tt", 27, 1.98, True),
)

FIGURES = re.compile(r"^(\w+) (\S+?)(?: ([^:]+))?: (.+)$")
PAIR = re.compile(r"(\w+)=([-+0-9.eE]+)")


def signoff_case(case, out):
    name, _, bench, corner, settings, _ = case
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "2", "--out", str(out / name)]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{name}.log").write_text(result.stdout + result.stderr)
    lines = []
    for line in result.stdout.splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) == bench:
            where = " ".join(part for part in match.group(2, 3) if part)
            lines.append(f"{where}: {match.group(4)}")
        elif line.startswith("row "):
            lines.append(line)
    # signoff sim also exits 1 on a missed row, which its row line records.
    if not any(not line.startswith("row ") for line in lines):
        lines.append(f"failed: signoff sim exit {result.returncode}, see {out / name}.log")
    return lines


def mim_case(condition, out):
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    folder = out / "mim"
    folder.mkdir(parents=True, exist_ok=True)
    amplifier_file = folder / "tavis_sa.spice"
    deck = tail_sweep.tail_deck(pdk, folder, amplifier_file, condition)
    _, figures, problem = tail_sweep.simulate((f"tail_{condition[0]}", folder, deck))
    if problem:
        return [f"failed: {problem}"]
    return [f"tail_min_v={figures['tail_min_v']:.4f}, settle_ps={figures['settle_ps']:.0f}, "
            f"plate_ps={figures['plate_ps']:.0f}"]


def main():
    parser = argparse.ArgumentParser(description="benches at the crossings outside the corner set")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "mim").mkdir(exist_ok=True)
    (out / "mim" / "tavis_sa.spice").write_text((ROOT / "spice" / "tavis_sa.spice").read_text())

    # Two sign-off benches at a time hold at most two macro runs of 5 GB.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        signoff_results = list(pool.map(lambda case: signoff_case(case, out), SIGNOFF_CASES))
        mim_results = list(pool.map(lambda condition: mim_case(condition, out), MIM_CASES))

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    report = [f"Crossings of {stamp}, `make crossings`.", ""]
    for case, lines in zip(SIGNOFF_CASES, signoff_results):
        report.append(f"{case[1]} (`signoff sim {CONFIG} {case[2]} --corner {case[3]} "
                      + " ".join(f"--at {setting}" for setting in case[4]) + f"`, {case[5]}):")
        report += [f"    {line}" for line in lines] + [""]
    report.append("Tail at the high supply with the MIM parameter set apart from the transistor corner "
                  "(tail deck, schematic):")
    for condition, lines in zip(MIM_CASES, mim_results):
        report += [f"    {condition[0]}: {line}" for line in lines]
    failures = sum(line.startswith("failed") for lines in signoff_results + mim_results for line in lines)
    report += ["", f"{failures} runs failed." if failures else "Every run finished."]
    text = "\n".join(report) + "\n"
    (out / "report.txt").write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
