#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
BENCHES = ROOT / "benches"
PARALLEL = 2

# CONDITIONS
# (name, process, resistor and capacitor skew, temperature, supply)
REACT = ("ss_cold", "ss", "high", -40, 1.62)
TAILS = (
    ("ss_cold_1v98", "ss", "high", -40, 1.98),
    ("ff_cold_1v98_mim_high", "ff", "high", -40, 1.98),
)
ENERGY = ("tt", "tt", "typical", 27, 1.8)
PUMP = ("tt_1v8", "tt", "typical", 27, 1.8)

# SWEEP POINTS
# Each point names the devices that it changes from the design amplifier, with w and l in um.
# The tail switch and the PMOS pair change in the plain latch too, so the boost is judged
# against its own latch.
SHARED = ("XMT", "XMP1", "XMP2")
CHAIN_HALF = {"XI1N": {"w": 0.75}, "XI2P": {"w": 1.5}, "XI3PA": {"w": 0.75}, "XI3PB": {"w": 0.5},
              "XI3NA": {"w": 1.5}, "XI3NB": {"w": 1.5}}
CHAIN_THIRD = {"XI1N": {"w": 0.5}, "XI2P": {"w": 1}, "XI3PA": {"w": 0.5}, "XI3PB": {"w": 0.42},
               "XI3NA": {"w": 1}, "XI3NB": {"w": 1}}
SHORT_PULSE = {name: {"l": 0.15} for name in ("XD1P", "XD1N", "XD2P", "XD2N")}
POINTS = (
    ("design", {}),
    ("switch_2", {"XMT": {"w": 2}}),
    ("switch_4", {"XMT": {"w": 4}}),
    ("cap_1.5x1.5", {"XC1": {"w": 1.5, "l": 1.5}}),
    ("cap_2x1.5", {"XC1": {"w": 2, "l": 1.5}}),
    ("cap_3x1.5", {"XC1": {"l": 1.5}}),
    ("cap_3x3", {"XC1": {"l": 3}}),
    ("plate_half", {"XI3PA": {"w": 0.75}, "XI3PB": {"w": 0.5}, "XI3NA": {"w": 1.5}, "XI3NB": {"w": 1.5}}),
    ("plate_double", {"XI3PA": {"w": 3}, "XI3PB": {"w": 2}, "XI3NA": {"w": 6}, "XI3NB": {"w": 6}}),
    ("pulse_0.15", {name: {"l": 0.15} for name in ("XD1P", "XD1N", "XD2P", "XD2N")}),
    ("pulse_0.5", {name: {"l": 0.5} for name in ("XD1P", "XD1N", "XD2P", "XD2N")}),
    ("chain_minimum", {"XI1N": {"w": 0.42}, "XI2P": {"w": 0.84}, "XI3PB": {"w": 0.42},
                       "XI3NA": {"w": 1}, "XI3NB": {"w": 1}}),
)

# PMOS PAIRS AND LEAN BOOSTS
# Run with --set lean: the pair candidates with the design chain, and the chain and capacitor
# scaled down together for the least added energy.
LEAN = (
    ("design", {}),
    ("pair_1x0.3", {"XMP1": {"l": 0.3}, "XMP2": {"l": 0.3}}),
    ("pair_0.84x0.3", {"XMP1": {"w": 0.84, "l": 0.3}, "XMP2": {"w": 0.84, "l": 0.3}}),
    ("pair_0.42x0.3", {"XMP1": {"w": 0.42, "l": 0.3}, "XMP2": {"w": 0.42, "l": 0.3}}),
    ("chain_half", CHAIN_HALF),
    ("chain_half_pulse", {**CHAIN_HALF, **SHORT_PULSE}),
    ("chain_half_cap_3x1.5", {**CHAIN_HALF, "XC1": {"l": 1.5}}),
    ("chain_half_cap_2x1.5", {**CHAIN_HALF, "XC1": {"w": 2, "l": 1.5}}),
    ("chain_third", CHAIN_THIRD),
    ("chain_third_pulse", {**CHAIN_THIRD, **SHORT_PULSE}),
    ("chain_third_cap_3x1.5", {**CHAIN_THIRD, "XC1": {"l": 1.5}}),
)

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
NUMBER = re.compile(r"^[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# cap_mim_m3_1 area capacitance and edge growth at nominal and high capacitance, from the kit's
# continuous/parameters_cap_nom.spice and parameters_cap_high.spice
MIM = {"typical": (2.0e-15, 0.15), "high": (2.23e-15, 0.245)}


# NETLIST VARIANTS
def resized(line, size):
    """A device line with w and l replaced and its junctions recomputed for the new width."""
    for key, value in size.items():
        line = re.sub(rf"\b{key}=\S+", f"{key}={value:g}", line)
    if "w" in size and not line.startswith("XC"):
        width = size["w"]
        area, perimeter = 0.29 * width, 2 * (width + 0.29)
        for key, value in (("ad", area), ("as", area), ("pd", perimeter), ("ps", perimeter)):
            line = re.sub(rf"\b{key}=\S+", f"{key}={value:.4g}", line)
    return line


def variant(text, changes):
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        lines.append(resized(line, changes[name]) if name in changes else line)
    return "\n".join(lines) + "\n"


def size_of(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return {key: float(value) for key, value in re.findall(r"\b([wl])=(\S+)", line)}


def capacitance_ff(size, skew):
    area, edge = MIM[skew]
    return 1e15 * area * (size["w"] + edge) * (size["l"] + edge)


# DECKS
def header(condition):
    _, process, skew, temp, vdd = condition
    entry = {"process": process, "temp": temp, "vdd": vdd}
    if skew != "typical":
        entry.update({"res": skew, "cap": skew})
    return run_deck.header(entry)


def blocks(folder):
    names = ["tavis_cell", "tavis_write", "tavis_precharge", "tavis_colmux", "tavis_dout",
             "tavis_slice", "tavis_slice_plain"]
    return ([f".include {SPICE / (name + '.spice')}" for name in names]
            + [f".include {folder / 'tavis_sa.spice'}", f".include {folder / 'tavis_sa_plain.spice'}"])


def body(bench, replacements=()):
    """The bench without its title and its slice and amplifier includes."""
    lines = bench.read_text().splitlines()
    kept = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            if re.search(r"spice/tavis_(slice|sa)", match.group(1)):
                continue
            line = f".include {(bench.parent / match.group(1)).resolve()}"
        kept.append(line)
    text = "\n".join(kept) + "\n"
    for old, new in replacements:
        assert old in text, f"{bench.name} has no {old!r}"
        text = text.replace(old, new, 1)
    return lines[0], text


# The tail before the second SAE and the plate, for the tail bench.
TAIL_EXTRA = """let low = vecmin(v(xdut.xsa.tail))
let before = vecmax(v(xdut.xsa.tail) * (time ge 11.9n) * (time lt 11.905n))
echo "tail_pre_v = $&before"
"""


def deck(kind, folder, condition, plain=False):
    if kind == "react":
        title, text = body(BENCHES / "react.sp")
    elif kind == "tail":
        replacements = [("let low = vecmin(v(xdut.xsa.tail))\n", TAIL_EXTRA)]
        if plain:
            replacements += [("vdd 0 tavis_slice\n\n* BITLINE LOADS", "vdd 0 tavis_slice_plain\n\n* BITLINE LOADS"),
                             (" v(xdut.xsa.boost)", "")]
        title, text = body(BENCHES / "tail.sp", replacements)
    else:
        title, text = body(BENCHES / "compare.sp", [(".param split=0.04", ".param split=0.08")])
    return "\n".join([title] + header(condition) + blocks(folder)) + "\n" + text


def simulate(job):
    name, folder, text = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout) if NUMBER.match(value)}
    problem = ""
    if result.returncode != 0:
        reasons = [line for line in result.stdout.splitlines() if re.match(r"^(tail|react|compare):", line)]
        problem = reasons[-1] if reasons else f"ngspice exit {result.returncode}"
    return name, figures, problem


def jobs_for(point, folder, kinds, plain_tail):
    jobs = []
    if "react" in kinds:
        jobs.append(("react_ss_cold", folder, deck("react", folder, REACT)))
    if "tail" in kinds:
        for condition in TAILS:
            jobs.append((f"tail_{condition[0]}", folder, deck("tail", folder, condition)))
            if plain_tail:
                jobs.append((f"tail_plain_{condition[0]}", folder, deck("tail", folder, condition, plain=True)))
        if plain_tail:
            for plain in (False, True):
                name = f"tail_{'plain_' if plain else ''}{PUMP[0]}"
                jobs.append((name, folder, deck("tail", folder, PUMP, plain=plain)))
    if "energy" in kinds:
        jobs.append(("compare_tt", folder, deck("compare", folder, ENERGY)))
    return jobs


# TABLE
def value(figures, key, form):
    return form.format(figures[key]) if key in figures else "none"


def rows(points, results, design):
    header_row = ("| point | change | C at ss_cold (fF) | boosted / plain at 40 mV (ps) | speed-up 40 mV (%) "
                  "| boosted / plain at 80 mV (ps) | speed-up 80 mV (%) | speed-up 80 mV per fF (%) "
                  "| tail before SAE, boosted / plain (V) | tail_min ss_cold 1.62 V | tail_min ss 1.98 V "
                  "| tail_min ff -40 C 1.98 V MIM high | tail_min tt | energy per sense tt, boosted / plain (fJ) |")
    table = [header_row, "|" + "---|" * (header_row.count("|") - 1)]
    for name, changes in points:
        text = variant(design, changes)
        capacitance = capacitance_ff(size_of(text, "XC1"), "high")
        found = {}
        for key in results:
            if key[0] == name:
                found.update({f"{key[1]}.{figure}": number for figure, number in results[key][1].items()})
        change = ", ".join(f"{device} " + " ".join(f"{k}={v:g}" for k, v in size.items())
                           for device, size in changes.items()) or "as designed"
        speedup_80 = found.get("react_ss_cold.speedup_least_pct")
        per_ff = f"{speedup_80 / capacitance:.2f}" if speedup_80 is not None else "none"
        energy = "none"
        if "compare_tt.supply_boost_fj" in found:
            boost = found["compare_tt.supply_boost_fj"] + found["compare_tt.sae_boost_fj"]
            plain = found["compare_tt.supply_plain_fj"] + found["compare_tt.sae_plain_fj"]
            energy = f"{boost:.1f} / {plain:.1f}"
        table.append(
            f"| {name} | {change} | {capacitance:.1f} "
            f"| {value(found, 'react_ss_cold.react_boost_ps', '{:.1f}')} / {value(found, 'react_ss_cold.react_plain_ps', '{:.1f}')} "
            f"| {value(found, 'react_ss_cold.speedup_pct', '{:.1f}')} "
            f"| {value(found, 'react_ss_cold.react_boost_least_ps', '{:.1f}')} / {value(found, 'react_ss_cold.react_plain_least_ps', '{:.1f}')} "
            f"| {value(found, 'react_ss_cold.speedup_least_pct', '{:.1f}')} | {per_ff} "
            f"| {value(found, 'react_ss_cold.tail_pre_boost_v', '{:.3f}')} / {value(found, 'react_ss_cold.tail_pre_plain_v', '{:.3f}')} "
            f"| {value(found, 'react_ss_cold.tail_low_boost_v', '{:.3f}')} "
            f"| {value(found, 'tail_ss_cold_1v98.tail_min_v', '{:.3f}')} "
            f"| {value(found, 'tail_ff_cold_1v98_mim_high.tail_min_v', '{:.3f}')} "
            f"| {value(found, 'compare_tt.tail_min_boost_2_v', '{:.3f}')} | {energy} |")
    return table


def main():
    parser = argparse.ArgumentParser(description="second-sense sweep of the boost: plate drive, pulse, tail switch, capacitor")
    parser.add_argument("--out", default=str(ROOT / "build" / "boost_sweep"))
    parser.add_argument("--only", nargs="*", help="point names to run, all by default")
    parser.add_argument("--benches", default="react,tail,energy")
    parser.add_argument("--set", choices=("sizing", "lean"), default="sizing", help="the point list")
    parser.add_argument("--point", nargs=2, action="append", default=[], metavar=("NAME", "JSON"),
                        help="an extra point, its changes as JSON")
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    kinds = arguments.benches.split(",")
    design = (SPICE / "tavis_sa.spice").read_text()
    plain = (SPICE / "tavis_sa_plain.spice").read_text()
    listed = LEAN if arguments.set == "lean" else POINTS
    points = [point for point in listed if not arguments.only or point[0] in arguments.only]
    points += [(name, json.loads(changes)) for name, changes in arguments.point]
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    jobs = []
    for name, changes in points:
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "tavis_sa.spice").write_text(variant(design, changes))
        (folder / "tavis_sa_plain.spice").write_text(variant(plain, {key: size for key, size in changes.items() if key in SHARED}))
        jobs += jobs_for(name, folder, kinds, plain_tail=(name == "design"))

    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for job, result in zip(jobs, pool.map(simulate, jobs)):
            results[(job[1].name, job[0])] = result
            if result[2]:
                failures.append(f"{job[1].name} {job[0]}: {result[2]}")

    lines = [f"Boost sweep of {stamp}, `make boost_sweep`, schematic, {len(jobs)} runs.", ""]
    lines += rows(points, results, design) + [""]
    plain_rows = [(key, figures) for key, (_, figures, _) in results.items() if key[1].startswith("tail_plain_")]
    for (name, run), figures in plain_rows:
        boosted = results[(name, run.replace("tail_plain_", "tail_"))][1]
        lines.append(f"Tail bench {run.replace('tail_plain_', '')}, point {name}: tail before the second SAE "
                     f"{value(boosted, 'tail_pre_v', '{:.3f}')} V boosted, {value(figures, 'tail_pre_v', '{:.3f}')} V plain; "
                     f"tail_min {value(boosted, 'tail_min_v', '{:.3f}')} / {value(figures, 'tail_min_v', '{:.3f}')} V.")
    lines += [""] + ([f"failed: {item}" for item in failures] or [f"All {len(jobs)} runs finished."])
    text = "\n".join(lines) + "\n"
    (out / "table.md").write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
