#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "compare.sp"
CONFIG = "signoff/tavis.toml"
CORNERS = ("ss_cold", "tt")
SPLITS_MV = (20, 40, 80, 160)
WAVEFORM_SPLIT_MV = 40
PARALLEL = 3

# Offset rows of the extracted slices, 40 samples at tt on floating bitlines. A rerun of both
# offset benches costs about 5 CPU minutes, the whole budget of this target.
OFFSET_SIGMA_MV = {"boost": 7.163, "plain": 6.541}
OFFSET_RUN = "signoff sim signoff/tavis.toml offset and signoff run signoff/tavis_slice_plain.toml, 2026-12-26"


# Metal 2 carries SN and SNB from the mux to the bottom edge, so it sets the outline of either
# slice. The other GDS layers show where the devices end (layer 69 holds metal 2, its labels
# and via 2).
LEADS_LAYER = 69

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
NUMBER = re.compile(r"^[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?$")
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted by Magic", re.MULTILINE)
SLICE_PROBE = re.compile(r"\b(xdut|xref)\.xsa\.(\w+)")

# Figures of each deck as it prints them; 1 and 2 name the sense.
FIGURES = tuple(f"{name}_{sense}_{unit}" for sense in (1, 2) for name, unit in (
    ("react_boost", "ps"), ("react_plain", "ps"), ("latch_split_boost", "mv"), ("latch_split_plain", "mv"),
    ("tail_start_boost", "v"), ("tail_start_plain", "v"), ("tail_min_boost", "v"),
    ("tail_settle_boost", "ps"), ("tail_settle_plain", "ps"), ("plate_edge", "ps"))) + (
    "supply_boost_fj", "supply_plain_fj", "sae_boost_fj", "sae_plain_fj")
COLUMNS = ("corner", "split_mv") + FIGURES + ("raw", "run")


class CompareError(Exception):
    pass


# EXTRACTED SLICES
def extract(out):
    """Both slices extracted by signoff through its react bench, one run per corner."""
    folder = out / "extract"
    command = ["signoff", "sim", CONFIG, "react", "--corner", ",".join(CORNERS), "-j", "2",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "extract.log").write_text(result.stdout + result.stderr)
    react = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^react (\w+): (.+)$", line)
        if match:
            react[match.group(1)] = {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", match.group(2))}

    runs = {}
    for corner in CORNERS:
        run = folder / "spec" / "react" / corner
        deck, cells = run / "run.sp", run / "cells.spice"
        if not deck.is_file() or not cells.is_file():
            raise CompareError(f"signoff sim left no react run at {corner}, see {out / 'extract.log'}")
        extracted = set(EXTRACTED.findall(cells.read_text()))
        if not {"tavis_slice", "tavis_slice_plain"} <= extracted:
            raise CompareError(f"{cells} does not hold both extracted slices")
        runs[corner] = run
    return runs, react


def corner_header(run):
    """The model and corner lines of signoff's own deck, up to its cells."""
    lines = []
    for line in (run / "run.sp").read_text().splitlines():
        if line.startswith(".include cells.spice"):
            lines.append(f".include {run / 'cells.spice'}")
            return lines
        lines.append(line)
    raise CompareError(f"{run / 'run.sp'} does not include its cells")


def deck_text(run, split_mv):
    lines = BENCH.read_text().splitlines()
    body = []
    for line in lines[1:]:
        # The extracted slices replace the schematic ones.
        if re.match(r"^\.include\s+\S*spice/tavis_slice", line, re.IGNORECASE):
            continue
        if line.startswith(".param split="):
            line = f".param split={split_mv / 1000:g}"
        body.append(SLICE_PROBE.sub(r"\1.xsa_\2", line))
    return "\n".join([lines[0]] + corner_header(run) + body) + "\n"


# RUNS
def simulate(job):
    corner, split_mv, folder, deck, spiceinit = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "compare.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "compare.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "compare.log").write_text(result.stdout + result.stderr)
    figures = {key: float(value) for key, value in PRINTED.findall(result.stdout) if NUMBER.match(value)}
    missing = [key for key in FIGURES if key not in figures]
    problem = ""
    if result.returncode != 0:
        reasons = [line for line in result.stdout.splitlines() if line.startswith("compare:")]
        problem = reasons[-1] if reasons else f"ngspice exit {result.returncode}"
    elif missing:
        problem = f"no {', '.join(missing)}"
    elif not (folder / "compare.raw").is_file():
        problem = "no raw file"
    return corner, split_mv, figures, problem


def record(corner, split_mv, figures, raw, run):
    entry = {"corner": corner, "split_mv": split_mv}
    entry.update({key: figures[key] for key in FIGURES})
    entry.update({"raw": raw, "run": run})
    return entry


def write_csv(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for entry in records:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in entry.items()})


# AREA
OUTLINE = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
devices = db.Box()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.layer == int(sys.argv[2]):
        continue
    devices += db.Region(top.begin_shapes_rec(index)).bbox()
box = top.dbbox()
inner = devices.to_dtype(layout.dbu)
print(json.dumps({"cell": top.name, "outline": [box.width(), box.height()],
                  "devices": [inner.left, inner.bottom, inner.right, inner.top]}))
"""


def layout_extent(gds):
    """Outline of the top cell and the box of every layer but metal 2, in um, through KLayout."""
    python = os.environ.get("PYTHON_EXE") or sys.executable
    result = subprocess.run([python, "-c", OUTLINE, str(gds), str(LEADS_LAYER)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CompareError(f"KLayout could not read {gds}: {result.stderr.strip()}")
    return json.loads(result.stdout)


# RECORD
def fmt(value, form="{:.1f}"):
    return form.format(value)


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


CORNER_TEXT = {
    "ss_cold": "ss_cold (ss, 1.62 V, -40 C, high R and C)",
    "tt": "tt (tt, 1.8 V, 27 C)",
}


def speedup(entry, sense):
    return 100 * (1 - entry[f"react_boost_{sense}_ps"] / entry[f"react_plain_{sense}_ps"])


def energy_fj(entry, side):
    return entry[f"supply_{side}_fj"] + entry[f"sae_{side}_fj"]


def pair(entry, form, key):
    return f"{form.format(entry[key.format(side='boost')])} / {form.format(entry[key.format(side='plain')])}"


def corner_section(corner, entries, react):
    title = CORNER_TEXT[corner]
    lines = [title, "-" * len(title), ""]
    if not entries:
        return lines + ["Every run at this corner failed.", ""]
    rows = [[f"{entry['split_mv']}",
             pair(entry, "{:.1f}", "latch_split_{side}_2_mv"),
             pair(entry, "{:.1f}", "react_{side}_2_ps"),
             f"{speedup(entry, 2):.1f}",
             pair(entry, "{:.1f}", "react_{side}_1_ps"),
             f"{speedup(entry, 1):.1f}",
             f"{energy_fj(entry, 'boost'):.1f} / {energy_fj(entry, 'plain'):.1f}"] for entry in entries]
    lines += rst_table(["Split (mV)", "Latch-node split at SAE, boosted / plain (mV)",
                        "Reaction, boosted / plain (ps)", "Speed-up (%)",
                        "First sense, boosted / plain (ps)", "Speed-up (%)",
                        "Energy per sense, boosted / plain (fJ)"], rows)
    lines.append("")

    middle = next((entry for entry in entries if entry["split_mv"] == WAVEFORM_SPLIT_MV), entries[0])
    text = (f"At {middle['split_mv']} mV the tail stands at {middle['tail_start_boost_2_v']:.2f} V in the boosted "
            f"slice and {middle['tail_start_plain_2_v']:.2f} V in the plain one as SAE rises in the second sense, "
            f"and the boosted tail falls to {middle['tail_min_boost_2_v']:.3f} V. In the first sense the tails "
            f"stand at {middle['tail_start_boost_1_v']:.2f} and {middle['tail_start_plain_1_v']:.2f} V.")
    reference = next((entry for entry in entries if entry["split_mv"] == 40), None)
    if corner in react and reference:
        bench = react[corner]
        agree = (abs(bench["react_boost_ps"] - reference["react_boost_1_ps"]) < 1
                 and abs(bench["react_plain_ps"] - reference["react_plain_1_ps"]) < 1)
        text += (f" The react bench of the same signoff call gave {bench['react_boost_ps']:.1f} / "
                 f"{bench['react_plain_ps']:.1f} ps at 40 mV, "
                 + ("which the first sense repeats within 1 ps." if agree else
                    f"against {reference['react_boost_1_ps']:.1f} / {reference['react_plain_1_ps']:.1f} ps "
                    "in the first sense."))
    lines += textwrap.wrap(text, width=96)
    lines += ["", f"Energy per sense at {middle['split_mv']} mV, second cycle:", ""]
    lines += rst_table(["Share", "Boosted (fJ)", "Plain (fJ)"], [
        ["VDD pin", fmt(middle["supply_boost_fj"]), fmt(middle["supply_plain_fj"])],
        ["SAE pin", fmt(middle["sae_boost_fj"]), fmt(middle["sae_plain_fj"])],
        ["Total", fmt(energy_fj(middle, "boost")), fmt(energy_fj(middle, "plain"))],
        ["16 slices of a port (pJ)", f"{16e-3 * energy_fj(middle, 'boost'):.3f}",
         f"{16e-3 * energy_fj(middle, 'plain'):.3f}"],
    ])
    return lines + [""]


def bullets(items):
    lines = []
    for item in items:
        lines += textwrap.wrap(item, width=96, initial_indent="- ", subsequent_indent="  ")
    return lines


def findings(records):
    """What the two senses show, in sentences built from the figures themselves."""
    lines = ["What the comparison shows", "-------------------------", ""]
    items = []
    middle = {entry["corner"]: entry for entry in records if entry["split_mv"] == WAVEFORM_SPLIT_MV}
    for corner in CORNERS:
        entries = [entry for entry in records if entry["corner"] == corner]
        if entries:
            first = [speedup(entry, 1) for entry in entries]
            second = [speedup(entry, 2) for entry in entries]
            items.append(f"At {corner} the speed-up of the boosted slice over the plain one lies between "
                         f"{min(second):.1f} and {max(second):.1f} % in the second sense, and between "
                         f"{min(first):.1f} and {max(first):.1f} % in the first (negative means slower).")
    if set(middle) != set(CORNERS):
        items.append(f"A {WAVEFORM_SPLIT_MV} mV run failed, so the causes are not drawn out here.")
        return lines + bullets(items) + [""]

    def both(key, form="{:.0f}"):
        return " and ".join(f"{form.format(middle[corner][key])} ({corner})" for corner in CORNERS)

    slow = middle["ss_cold"]
    widest = max((entry for entry in records if entry["corner"] == "ss_cold"), key=lambda entry: entry["split_mv"])
    late = "after" if slow["plate_edge_2_ps"] > widest["react_plain_2_ps"] else "before"
    items += [
        "The capacitor loads the tail. Until the chain switches, the plate is held at VDD, so the tail "
        "switch empties the tail and the capacitor together. In the second sense at "
        f"{WAVEFORM_SPLIT_MV} mV the boosted tail falls below 0.1 V {both('tail_settle_boost_2_ps')} ps after "
        f"SAE, against {both('tail_settle_plain_2_ps')} ps for the plain tail.",
        f"The plate crosses half supply {both('plate_edge_2_ps')} ps after SAE. At ss_cold that is {late} the "
        f"{widest['react_plain_2_ps']:.0f} ps in which the plain latch resolves {widest['split_mv']} mV. The "
        "boost then comes late and the slower tail remains, which fits the boosted latch losing most at large "
        "splits.",
        "After SAE falls, the chain lifts the plate while precharge lifts the tail through the input pair. "
        "The tails start the second sense at "
        + ", ".join(f"{middle[corner]['tail_start_boost_2_v']:.2f} (boosted) and "
                    f"{middle[corner]['tail_start_plain_2_v']:.2f} V (plain) at {corner}" for corner in CORNERS) + ".",
        "In the first sense the tail starts from the zero of the initial condition and "
        "charges through the input pair while the split develops. With the capacitor on the tail that "
        f"draws more charge, which amplifies the split before SAE. At {WAVEFORM_SPLIT_MV} mV and ss_cold the "
        f"latch-node split at SAE is {slow['latch_split_boost_1_mv']:.1f} mV in the boosted slice against "
        f"{slow['latch_split_plain_1_mv']:.1f} mV in the plain one, and {slow['latch_split_boost_2_mv']:.1f} "
        f"against {slow['latch_split_plain_2_mv']:.1f} mV in the second sense.",
        "In the macro the input pair charges the tail whenever the latch nodes are precharged, so a read "
        "does not start from an empty tail, and the second sense is the case to quote. The react bench, "
        "and with it the boost_speedup row, measures the second of two reads too.",
        "The plain tail charges slowly through the input pair during precharge, and a higher tail makes "
        "the plain latch slower, so the second-sense figures depend on the precharge time. With 1 ns of "
        "precharge (``make compare`` at commit 75d5d07, 2026-12-25 15:51 UTC, extracted) the plain tail "
        "reached 0.91 V at ss_cold and the speed-up at 40 mV was -2.6 %, against "
        f"{slow['tail_start_plain_2_v']:.2f} V and {speedup(slow, 2):.1f} % here.",
        f"The boost costs energy in every sense. At {WAVEFORM_SPLIT_MV} mV the boosted slice draws "
        f"{both('supply_boost_fj', '{:.1f}')} fJ on its VDD pin against {both('supply_plain_fj', '{:.1f}')} fJ, "
        f"and {both('sae_boost_fj', '{:.1f}')} fJ on SAE against {both('sae_plain_fj', '{:.1f}')} fJ.",
    ]
    return lines + bullets(items) + [""]


def report(records, stamp, areas, react, failures, jobs):
    run = f"``make compare``, {stamp}"
    lines = [
        "Boosted and plain sense amplifier",
        "=================================",
        "",
    ] + textwrap.wrap(
        "The boosted amplifier is compared with the same latch and tail switch without the coupling "
        "capacitor and its chain (tavis_slice_plain). Both slices are drawn by ``layout/tavis_slice.tcl`` and "
        "extracted by signoff. Every figure on this page comes from the extracted slices in the run of "
        f"``make compare`` at {stamp}, unless a row names another run.", width=96) + [
        "",
        "How the comparison runs",
        "-----------------------",
        "",
        "``make compare`` runs ``scripts/compare.py``. It calls",
        f"``signoff sim {CONFIG} react --corner {','.join(CORNERS)}`` once, so that signoff extracts",
        "both slices and writes each corner's model header, and builds its decks under",
        "``build/compare`` from ``benches/compare.sp`` with those extracted netlists. One deck runs",
        "per corner and split, three at a time, each ngspice on one thread.",
        "",
        "The deck is the react testbench stretched to two senses 9 ns apart, with 5 ns of precharge",
        "between them, the low phase at 100 MHz. Both slices see the same sources through their own",
        "bitline resistors, buffers and output latches. BL0 falls by the split while the mux is open,",
        "the mux closes 0.2 ns before SAE, and the latch resolves the frozen split. The bitlines return",
        "to VDD with the mux off, so the precharge that follows restores only the latch nodes, the",
        "tail and the plate.",
        "",
        "- Reaction is the time from SAE at half supply to a latch-node split of half supply, the",
        "  measure of the react bench. The tables give it for the second sense, which starts from",
        "  the tail that the first cycle and its precharge left, and for the first sense, which",
        "  starts with the tail set to zero at time zero, as the react bench once measured.",
        "- The latch-node split and the tail are taken where SAE crosses a tenth of the supply.",
        "- Energy per sense is taken over the second cycle, from precharge release to the next",
        "  release. It is the energy drawn by the slice's VDD pin (latch nodes, tail, chain and",
        "  plate, and the column devices, which draw next to nothing here) plus the energy that the",
        "  SAE driver puts into the slice's SAE pin (tail switch, chain input and wiring).",
        "",
    ]
    for corner in CORNERS:
        entries = sorted((entry for entry in records if entry["corner"] == corner), key=lambda entry: entry["split_mv"])
        lines += corner_section(corner, entries, react)
    lines += findings(records)
    lines += [
        "Figures",
        "-------",
        "",
        "``make datasheet_plots`` draws these from ``build/compare/compare.csv`` and the raw files of the",
        f"{WAVEFORM_SPLIT_MV} mV decks. Each caption names the run that it reads.",
        "",
        ".. image:: reaction_split.png",
        "",
        ".. image:: tail_waveform.png",
        "",
    ]

    lines += ["The macro read with the plain slice in every position against the boosted slices, same timer,",
              "is in doc/compare_macro.rst (``make compare_macro``).", ""]
    lines += ["Offset and area", "---------------", ""]
    boost, plain = areas["boost"], areas["plain"]
    rows = [
        ["Offset sigma, 40 samples at tt (mV)", f"{OFFSET_SIGMA_MV['boost']:.2f}", f"{OFFSET_SIGMA_MV['plain']:.2f}",
         f"{OFFSET_RUN}, extracted"],
        ["GDS outline (um)", f"{boost['outline'][0]:.2f} x {boost['outline'][1]:.2f}",
         f"{plain['outline'][0]:.2f} x {plain['outline'][1]:.2f}", f"{run}, KLayout on the GDS of ``make layout``"],
        ["GDS outline (um2)", f"{boost['outline'][0] * boost['outline'][1]:.2f}",
         f"{plain['outline'][0] * plain['outline'][1]:.2f}", "as above"],
    ]
    lines += rst_table(["Figure", "Boosted", "Plain", "Run"], rows)
    extra = boost["outline"][0] * boost["outline"][1] - plain["outline"][0] * plain["outline"][1]
    text = ("The plain reference is the same drawing with the capacitor, the chain and its delay branch "
            f"left out, so the difference of {extra:.0f} um2 is what the boost costs in area.")
    lines += [""] + textwrap.wrap(text, width=96) + [""]
    lines.append(f"{failures} of {jobs} runs failed." if failures else f"All {jobs} runs finished.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="boosted against plain sense amplifier, extracted")
    parser.add_argument("--out", default=str(ROOT / "build" / "compare"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "compare.rst"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    try:
        runs, react = extract(out)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    spiceinit = (out / "extract" / "spice" / ".spiceinit").read_text()

    jobs = []
    for corner in CORNERS:
        for split_mv in SPLITS_MV:
            folder = out / corner / f"split_{split_mv}"
            jobs.append((corner, split_mv, folder, deck_text(runs[corner], split_mv), spiceinit))

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(simulate, jobs))

    run = f"make compare, {stamp}, extracted slices"
    records, failures = [], 0
    for (corner, split_mv, folder, _, _), (_, _, figures, problem) in zip(jobs, results):
        if problem:
            failures += 1
            print(f"compare: {corner} {split_mv} mV failed: {problem}, see {folder / 'compare.log'}", file=sys.stderr)
            continue
        records.append(record(corner, split_mv, figures, str(folder / "compare.raw"), run))
    write_csv(out / "compare.csv", records)

    try:
        areas = {"boost": layout_extent(ROOT / "build" / "layout" / "tavis_slice.gds"),
                 "plain": layout_extent(ROOT / "build" / "layout" / "tavis_slice_plain.gds")}
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    text = report(records, stamp, areas, react, failures, len(jobs))
    Path(arguments.doc).write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
