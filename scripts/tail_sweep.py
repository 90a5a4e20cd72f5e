#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
BENCHES = ROOT / "benches"

# SWEEP POINTS
CAPACITOR_SCALES = (1, 4)
SWITCH_SCALES = (1, 0.25)

# (name, kit section, temperature, supply, MIM capacitance: True for high, "low", or False for nominal)
TAIL_CONDITIONS = (
    ("ss_cold_1v98", "ss", -40, 1.98, True),
    ("ff_cold_1v98_mim_high", "ff", -40, 1.98, True),
)
REACT_CONDITION = ("ss_cold", "ss", -40, 1.62, True)
ENERGY_CONDITION = ("tt", "tt", 27, 1.8, False)

# cap_mim_m3_1 area capacitance and edge growth, nominal and high (continuous/parameters_cap_*.spice)
MIM = {False: (2.0e-15, 0.15), True: (2.23e-15, 0.245)}

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
PARALLEL = 3


# NETLIST VARIANTS
def mos_size(width):
    return (f"w={width:g}", f"ad={width * 0.29:.4g}", f"as={width * 0.29:.4g}",
            f"pd={2 * (width + 0.29):.4g}", f"ps={2 * (width + 0.29):.4g}")


def resize(line, key, value):
    return re.sub(rf"\b{key}=\S+", f"{key}={value}", line)


def amplifier_variant(text, capacitor_scale, switch_scale):
    """The amplifier with the capacitor widened and the tail switch scaled."""
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name == "XC1":
            width = float(re.search(r"\bw=(\S+)", line).group(1))
            line = resize(line, "w", f"{width * capacitor_scale:g}")
        elif name == "XMT":
            width = float(re.search(r"\bw=(\S+)", line).group(1)) * switch_scale
            for field in mos_size(width):
                key, value = field.split("=")
                line = resize(line, key, value)
        lines.append(line)
    return "\n".join(lines) + "\n"


def capacitor_size(text):
    line = next(line for line in text.splitlines() if line.startswith("XC1"))
    width = float(re.search(r"\bw=(\S+)", line).group(1))
    length = float(re.search(r"\bl=(\S+)", line).group(1))
    return width, length


def capacitance_ff(width, length, high):
    area, edge = MIM[high]
    return 1e15 * area * (width + edge) * (length + edge)


def switch_width(text):
    line = next(line for line in text.splitlines() if line.startswith("XMT"))
    return float(re.search(r"\bw=(\S+)", line).group(1))


def plain_copy(amplifier):
    """The react bench's plain latch: the amplifier's devices less the capacitor and chain."""
    devices = [line.split("$")[0].rstrip() for line in amplifier.splitlines()
               if line.startswith("X") and not line.startswith(("XC1", "XI", "XD"))]
    return devices


def metered(amplifier):
    """The amplifier with zero-volt sources on its supplies, SAE pin, plate and tail switch.

    The devices are those of the design; only their supply, SAE and plate nets are split off
    so that each share of the energy can be integrated on its own source."""
    lines = []
    for line in amplifier.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            if line.startswith(".ends"):
                lines += ["vlatch VDD vdd_latch 0", "vchain VDD vdd_chain 0",
                          "vsae SAE sae_in 0", "vplate boost plate 0"]
            lines.append(line)
            continue
        name = words[0]
        body = line.split("$")[0].split()
        if name.startswith(("XI", "XD")):
            body = ["vdd_chain" if word == "VDD" else word for word in body]
        elif name != "XC1":
            body = ["vdd_latch" if word == "VDD" else word for word in body]
        if name in ("XMT", "XI1P", "XI1N"):
            body = [body[0], body[1], "sae_in"] + body[3:]
        if name == "XC1":
            body = [body[0], body[1], "plate"] + body[3:]
        lines.append(" ".join(body))
    return "\n".join(lines) + "\n"


# DECKS
def header(pdk, section, temp, vdd, mim):
    lines = [f".lib {pdk}/libs.tech/combined/sky130.lib.spice {section}"]
    if mim:
        # The kit moves MIM capacitance through its cap parameter sets, not a section of its own.
        level = "low" if mim == "low" else "high"
        lines.append(f".include {pdk}/libs.tech/combined/continuous/parameters_cap_{level}.spice")
    lines += [
        f".include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return lines


def blocks(amplifier_file):
    names = ["tavis_cell", "tavis_write", "tavis_precharge", "tavis_colmux", "tavis_dout"]
    return [f".include {SPICE / (name + '.spice')}" for name in names] + [f".include {amplifier_file}"]


def deck_body(bench, replacements=()):
    lines = bench.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            line = f".include {(bench.parent / match.group(1)).resolve()}"
        body.append(line)
    text = "\n".join(body) + "\n"
    for old, new in replacements:
        assert old in text, f"{bench.name} has no {old!r}"
        text = text.replace(old, new, 1)
    return lines[0], text


TAIL_TIMING = """
* PLATE TIMING
let window = (time gt edge_first) * (time lt edge_first + 1n)
let settled = vecmin(time + 1 - window * (v(xdut.xsa.tail) lt 0.1))
let plate = vecmin(time + 1 - window * (v(xdut.xsa.boost) lt 0.5 * @vsup[dc]))
let settle_ps = 1e12 * (settled - edge_first)
let plate_ps = 1e12 * (plate - edge_first)
echo "settle_ps = $&settle_ps"
echo "plate_ps = $&plate_ps"
.endc"""

ENERGY = """
* ENERGY OF THE FIRST READ
* From the first precharge release to the second, so that the latch nodes, tail and plate
* are restored by the end of the window.
let vdd_value = @vsup[dc]
let window = (time ge 1n) * (time lt 11n)
let latch = 1e15 * vdd_value * integ(i(v.xdut.xsa.vlatch) * window)
let chain = 1e15 * vdd_value * integ(i(v.xdut.xsa.vchain) * window)
let plate_in = i(v.xdut.xsa.vplate) * window * (i(v.xdut.xsa.vplate) gt 0)
let capacitor = 1e15 * vdd_value * integ(plate_in)
let sae_in = i(v.xdut.xsa.vsae) * window * (i(v.xdut.xsa.vsae) gt 0)
let sae = 1e15 * vdd_value * integ(sae_in)
let last = length(time) - 1
let latch_fj = latch[last]
let chain_fj = chain[last] - capacitor[last]
let capacitor_fj = capacitor[last]
let sae_fj = sae[last]
let total_fj = latch_fj + chain[last] + sae_fj
echo "latch_fj = $&latch_fj"
echo "capacitor_fj = $&capacitor_fj"
echo "chain_fj = $&chain_fj"
echo "sae_fj = $&sae_fj"
echo "total_fj = $&total_fj"
.endc"""


def tail_deck(pdk, folder, amplifier_file, condition):
    _, section, temp, vdd, mim = condition
    title, body = deck_body(BENCHES / "tail.sp", [("\n.endc", TAIL_TIMING)])
    return "\n".join([title] + header(pdk, section, temp, vdd, mim) + blocks(amplifier_file)) + "\n" + body


def react_deck(pdk, folder, amplifier_file, amplifier, condition):
    _, section, temp, vdd, mim = condition
    # The plain latch follows the swept amplifier, in place of the design's plain latch.
    old = f".include {(SPICE / 'tavis_sa_plain.spice').resolve()}"
    new = "\n".join([".subckt tavis_sa_plain SN SNB SAE PCH_N VDD VSS"] + plain_copy(amplifier)
                    + [".ends tavis_sa_plain"])
    title, body = deck_body(BENCHES / "react.sp", [(old, new)])
    return "\n".join([title] + header(pdk, section, temp, vdd, mim) + blocks(amplifier_file)) + "\n" + body


def energy_deck(pdk, folder, amplifier_file, condition):
    _, section, temp, vdd, mim = condition
    title, body = deck_body(BENCHES / "tail.sp", [
        ("save v(xdut.xsa.tail)", "save i(v.xdut.xsa.vlatch) i(v.xdut.xsa.vchain) i(v.xdut.xsa.vplate) "
                                  "i(v.xdut.xsa.vsae) v(xdut.xsa.tail)"),
        ("\n.endc", ENERGY),
    ])
    return "\n".join([title] + header(pdk, section, temp, vdd, mim) + blocks(amplifier_file)) + "\n" + body


LATCH_NODE = """
* LATCH-NODE CAPACITANCE
* SN steps down 0.1 V with SNB held, precharge, mux and SAE off, as the latch stands at SAE.
.include {slice}
vsup vdd 0 {{vdd}}
vpch pch_n 0 {{vdd}}
vsel sel_n 0 {{vdd}}
vsae sae 0 0
vrst rst_n 0 {{vdd}}
vsn sn 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n {{vdd-0.1}})
vsnb snb 0 {{vdd}}
xdut vdd vdd vdd vdd pch_n sel_n sel_n sae sn snb vdd 0 tavis_slice
xout sn snb sae rst_n q vdd 0 tavis_dout
.tran 1p 2n
.control
set num_threads=1
run
let charge = integ(i(vsn) * (time gt 0.9n))
let latch_node_ff = 1e15 * charge[length(time) - 1] / 0.1
echo "latch_node_ff = $&latch_node_ff"
.endc
.end
"""


def latch_node_deck(pdk, amplifier_file, condition):
    _, section, temp, vdd, mim = condition
    lines = ["Tavis latch-node capacitance"] + header(pdk, section, temp, vdd, mim) + blocks(amplifier_file)
    return "\n".join(lines) + LATCH_NODE.format(slice=SPICE / "tavis_slice.spice")


# RUNS
def simulate(job):
    name, folder, deck = job
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout)
               if re.match(r"^[-+0-9.eE]+$", value)}
    problem = ""
    if result.returncode != 0:
        reasons = [line for line in result.stdout.splitlines() if re.match(r"^(tail|react):", line)]
        problem = (reasons[-1] if reasons else f"ngspice exit {result.returncode}")
    return name, figures, problem


def cell(figures, key, form):
    return form.format(figures[key]) if key in figures else "none"


def main():
    parser = argparse.ArgumentParser(description="tail dip and boost speed-up against capacitor and tail switch")
    parser.add_argument("--out", default=str(ROOT / "build" / "tail_sweep"))
    arguments = parser.parse_args()

    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    out = Path(arguments.out)
    design = (SPICE / "tavis_sa.spice").read_text()
    width, length = capacitor_size(design)
    switch = switch_width(design)

    jobs = []
    variants = {}
    for capacitor_scale in CAPACITOR_SCALES:
        for switch_scale in SWITCH_SCALES:
            key = f"c{capacitor_scale:g}_s{switch_scale:g}"
            amplifier = amplifier_variant(design, capacitor_scale, switch_scale)
            folder = out / key
            folder.mkdir(parents=True, exist_ok=True)
            amplifier_file = folder / "tavis_sa.spice"
            amplifier_file.write_text(amplifier)
            variants[key] = (capacitor_scale, switch_scale)
            for condition in TAIL_CONDITIONS:
                jobs.append((f"tail_{condition[0]}", folder, tail_deck(pdk, folder, amplifier_file, condition)))
            jobs.append(("react_ss_cold", folder, react_deck(pdk, folder, amplifier_file, amplifier, REACT_CONDITION)))

    energy_folder = out / "energy"
    energy_folder.mkdir(parents=True, exist_ok=True)
    energy_file = energy_folder / "tavis_sa.spice"
    energy_file.write_text(metered(design))
    jobs.append(("energy_tt", energy_folder, energy_deck(pdk, energy_folder, energy_file, ENERGY_CONDITION)))
    design_file = energy_folder / "tavis_sa_design.spice"
    design_file.write_text(design)
    jobs.append(("latch_node_tt", energy_folder, latch_node_deck(pdk, design_file, ENERGY_CONDITION)))

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for job, result in zip(jobs, pool.map(simulate, jobs)):
            results[(job[1].name, job[0])] = result

    # TABLE
    c_react = capacitance_ff(width, length, REACT_CONDITION[4])
    rows = ["| capacitor | C at ss_cold (fF) | tail switch | condition | tail_min (V) | tail below 0.1 V (ps after SAE) "
            "| plate edge (ps after SAE) | react boosted / plain (ps), ss_cold 1.62 V | speed-up (%) | speed-up per fF (%) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    failures = 0
    for key, (capacitor_scale, switch_scale) in variants.items():
        capacitance = capacitance_ff(width * capacitor_scale, length, REACT_CONDITION[4])
        _, react, react_problem = results[(key, "react_ss_cold")]
        if react_problem:
            failures += 1
            react_text, speedup, per_ff = f"failed: {react_problem}", "none", "none"
        else:
            react_text = f"{react['react_boost_ps']:.1f} / {react['react_plain_ps']:.1f}"
            speedup = f"{react['speedup_pct']:.1f}"
            per_ff = f"{react['speedup_pct'] / capacitance:.2f}"
        for condition in TAIL_CONDITIONS:
            _, tail, problem = results[(key, f"tail_{condition[0]}")]
            if problem:
                failures += 1
            tail_text = f"failed: {problem}" if problem else cell(tail, "tail_min_v", "{:.3f}")
            rows.append(
                f"| {capacitor_scale:g} x ({width * capacitor_scale:g} x {length:g} um) | {capacitance:.1f} "
                f"| {switch_scale:g} x ({switch * switch_scale:g} um) | {condition[0]} | {tail_text} "
                f"| {cell(tail, 'settle_ps', '{:.0f}')} | {cell(tail, 'plate_ps', '{:.0f}')} "
                f"| {react_text} | {speedup} | {per_ff} |")

    _, energy, energy_problem = results[("energy", "energy_tt")]
    if energy_problem:
        failures += 1
        energy_rows = [f"energy at tt failed: {energy_problem}"]
    else:
        energy_rows = [
            "| share, one amplifier, one read at tt 1.8 V | fJ | x 16 (pJ) |",
            "|---|---|---|",
        ] + [f"| {label} | {energy[key]:.1f} | {16e-3 * energy[key]:.3f} |" for label, key in (
            ("latch supply (latch nodes and tail)", "latch_fj"),
            ("boost capacitor (plate charge)", "capacitor_fj"),
            ("chain", "chain_fj"),
            ("SAE pin (tail switch and chain input)", "sae_fj"),
            ("total", "total_fj"),
        )]

    _, node, node_problem = results[("energy", "latch_node_tt")]
    if node_problem or "latch_node_ff" not in node:
        failures += 1
        energy_rows.append("latch-node capacitance at tt failed")
    else:
        energy_rows += ["", f"Latch-node capacitance at tt, precharged, mux off: {node['latch_node_ff']:.1f} fF."]

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    report = [f"Tail sweep of {stamp}, `make tail_sweep`, schematic, C at ss_cold {c_react:.2f} fF for 1 x.", ""]
    report += rows + [""] + energy_rows + [""]
    report.append(f"{failures} of {len(jobs)} runs failed." if failures else f"All {len(jobs)} runs finished.")
    text = "\n".join(report) + "\n"
    (out / "table.md").write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
