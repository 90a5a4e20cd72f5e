#!/usr/bin/env python3
"""Energy of lone reads and writes by block type: the read bench with a meter on each block's supply."""
import argparse
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tavis_meas import raw, wave  # noqa: E402
from tavis_meas.memory import BITS, PORTS, column_of, row_of  # noqa: E402

TOP = ROOT / "spice" / "tavis.spice"
PORT = ROOT / "spice" / "tavis_port.spice"
BENCH = ROOT / "benches" / "read.sp"
STIMULUS = ROOT / "benches" / "stim" / "energy.spice"
PROGRAM = ROOT / "benches" / "stim" / "energy.json"
CONFIG = ROOT / "signoff" / "tavis.toml"
FOLDER = ROOT / "build" / "energy"
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
TRAN = re.compile(r"^\.tran\s+(\S+)\s+\S+", re.IGNORECASE)
ARRAY = "cell_array"

# Block types of the port subcircuits and their share of the third-cut energy budget per
# read, in pJ. The timer carries CLKI with the replica path, PCH_N, SEL_N and SAE; the slices
# the latch nodes, boost capacitors, bitlines, tails and chains.
BLOCKS = {
    "tavis_ctrl": ("registers", 0.2),
    "tavis_timer": ("timer", 1.12),
    "tavis_rowdec": ("row_decoder", 0.7),
    "tavis_slice": ("slices", 1.3),
    "tavis_write": ("write_drivers", 0.0),
    "tavis_dout": ("output_latches", 0.45),
}
# Port B's slices are the same block drawn for the inner bitline tracks.
SAME_BLOCK = {"tavis_slice_b": "tavis_slice"}


def statements(text):
    """SPICE lines with their continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


# DECK
def metered_port(text):
    out, seen = [], set()
    for line in statements(text):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            subckt = SAME_BLOCK.get(words[-1], words[-1])
            if subckt not in BLOCKS:
                raise ValueError(f"{words[0]} is a {subckt}, which has no block type")
            if words[1:-1].count("VDD") != 1:
                raise ValueError(f"{words[0]} does not reach VDD exactly once")
            kind = BLOCKS[subckt][0]
            seen.add(kind)
            line = " ".join([words[0]] + [f"vdd_{kind}" if word == "VDD" else word for word in words[1:]])
        elif words and words[0].lower() == ".ends":
            out += [f"vmeter_{kind} VDD vdd_{kind} 0" for kind, _ in BLOCKS.values() if kind in seen]
            seen = set()
        out.append(line)
    return "\n".join(out) + "\n"


def metered_top(text):
    """The array sits beside the ports in tavis, so it gets a meter of its own there."""
    out, found = [], 0
    for line in statements(text):
        words = line.split()
        if words and words[0].lower() == "xarray":
            if words[1:-1].count("VDD") != 1:
                raise ValueError("xarray does not reach VDD exactly once")
            line = " ".join([words[0]] + [f"vdd_{ARRAY}" if word == "VDD" else word for word in words[1:]])
            found += 1
        elif words and words[0].lower() == ".ends":
            out.append(f"vmeter_{ARRAY} VDD vdd_{ARRAY} 0")
        out.append(line)
    if found != 1:
        raise ValueError(f"tavis holds {found} xarray instances, not one")
    return "\n".join(out) + "\n"


def cell_nodes(program):
    """Storage nodes of every cell that a lone write sets."""
    nodes = []
    for port in PORTS:
        for entry in program["lone_writes"][port]:
            nodes += [f"xdut.xarray.xr{row_of(entry['address'])}c{column_of(entry['address'], bit)}.q"
                      for bit in range(BITS)]
    return nodes


def absolute(text, folder, renames=None):
    renames = renames or {}
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            target = renames.get(match.group(1), str((folder / match.group(1)).resolve()))
            line = f".include {target}"
        out.append(line)
    return "\n".join(out) + "\n"


def build(slices=None):
    """The energy deck; slices names a folder of extracted tavis_slice and tavis_slice_b netlists."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    drawn = {}
    if slices:
        drawn = {f"spice/{name}.spice": str(pathlib.Path(slices).resolve() / f"{name}.spice")
                 for name in ("tavis_slice", "tavis_slice_b")}
        for path in drawn.values():
            if not pathlib.Path(path).is_file():
                raise ValueError(f"{path} missing")
    stem = "energy_extracted" if slices else "energy"
    program = json.loads(PROGRAM.read_text())
    (FOLDER / "tavis.spice").write_text(metered_top(TOP.read_text()))
    (FOLDER / "tavis_port.spice").write_text(metered_port(PORT.read_text()))
    macro = absolute((BENCH.parent / "macro.inc").read_text(), BENCH.parent,
                     {"../spice/tavis.spice": str(FOLDER / "tavis.spice"),
                      "../spice/tavis_port.spice": str(FOLDER / "tavis_port.spice")}
                     | {f"../{path}": target for path, target in drawn.items()})
    (FOLDER / f"macro_{stem}.inc").write_text(macro)

    # The leaf blocks come from the sign-off cell list, as the sign-off decks get them.
    cells = tomllib.loads(CONFIG.read_text())["cell"]
    files = []
    for cell in cells:
        schematic = cell.get("schematic") or []
        for path in [schematic] if isinstance(schematic, str) else schematic:
            if path not in files:
                files.append(path)
    leaves = [f".include {drawn.get(path, ROOT / path)}" for path in files]

    # The read bench with the energy stimulus, run on to the end of its last cycle.
    lines = absolute(BENCH.read_text(), BENCH.parent, {"macro.inc": str(FOLDER / f"macro_{stem}.inc"),
                                                       "stim/read.spice": str(STIMULUS)}).splitlines()
    deck = [lines[0] + " (energy by block type)"] + leaves
    meters = [f"v.xdut.xport{port}.vmeter_{kind}#branch" for port in PORTS for kind, _ in BLOCKS.values()]
    meters.append(f"v.xdut.vmeter_{ARRAY}#branch")
    cells = [f"v({node})" for node in cell_nodes(program)]
    for line in lines[1:]:
        if TRAN.match(line):
            line = TRAN.sub(lambda match: f".tran {match.group(1)} {program['stop_ns']:g}n", line)
        if line.strip().lower() == "run":
            deck += [f"save {' '.join(meters)}"] + [f"save {' '.join(cells[i:i + 16])}"
                                                      for i in range(0, len(cells), 16)]
        deck.append(line.replace("write read.raw", f"write {stem}.raw"))
    (FOLDER / f"{stem}.sp").write_text("\n".join(deck) + "\n")


# REPORT
def window(program, cycle):
    """Integration window of one cycle in s, from its rising clock edge to the next."""
    start = program["edges_ns"][cycle] * 1e-9
    return start, start + program["period_ns"] * 1e-9


def energies(plot, program, cycles):
    """pJ per operation of each port over its cycles: every block type, the cell array, the whole macro."""
    time = plot["time"]
    supply = plot[program["vdd_node"]]

    def per_operation(current, port):
        if not cycles[port]:
            raise wave.MeasureError(f"no cycles marked for port {port}")
        total = sum(wave.integral(time, supply * current, *window(program, cycle)) for cycle in cycles[port])
        return total / len(cycles[port]) * 1e12

    found = {}
    for port in PORTS:
        meters = {kind: f"i(v.xdut.xport{port}.vmeter_{kind})" for kind, _ in BLOCKS.values()}
        meters[ARRAY] = f"i(v.xdut.vmeter_{ARRAY})"
        found[port] = {}
        for kind, name in meters.items():
            if name not in plot:
                raise wave.MeasureError(f"{name} missing from the raw file")
            found[port][kind] = per_operation(plot[name], port)
        # A source delivering current reads negative in ngspice.
        found[port]["whole macro"] = per_operation(-plot[f"i({program['supply_source']})"], port)
    return found


def unwritten_bits(plot, program):
    """Cells of each lone write that do not hold the new word at the end of its cycle."""
    time = plot["time"]
    failures = []
    for port in PORTS:
        for entry in program["lone_writes"][port]:
            _, stop = window(program, entry["cycle"])
            half = wave.value_at(time, plot[program["vdd_node"]], stop) / 2
            word = int(entry["word"], 0)
            for bit in range(BITS):
                node = f"xdut.xarray.xr{row_of(entry['address'])}c{column_of(entry['address'], bit)}.q"
                held = int(wave.value_at(time, plot[node], stop) > half)
                if held != (word >> bit) & 1:
                    failures.append(f"port {port} cycle {entry['cycle']} word {entry['address']} bit {bit}")
    return failures


def table(title, energy, budgets=None):
    blocks = sum(energy[kind] for kind, _ in BLOCKS.values())
    print(title)
    print(f"{'block':16s} {'measured':>9s}" + (f" {'budget':>7s}" if budgets else ""))
    for kind, budget in BLOCKS.values():
        print(f"{kind:16s} {energy[kind]:9.3f}" + (f" {budget:7.2f}" if budgets else ""))
    print(f"{'blocks':16s} {blocks:9.3f}" + (f" {sum(budgets):7.2f}" if budgets else ""))
    print(f"{ARRAY:16s} {energy[ARRAY]:9.3f}")
    print(f"{'whole macro':16s} {energy['whole macro']:9.3f}")
    return blocks


def report(rawfile):
    program = json.loads(PROGRAM.read_text())
    plot = raw.read(rawfile, plotname="transient")
    reads = energies(plot, program, program["lone_reads"])
    writes = energies(plot, program, {port: [entry["cycle"] for entry in program["lone_writes"][port]]
                                      for port in PORTS})

    budgets = [budget for _, budget in BLOCKS.values()]
    for port in PORTS:
        blocks = table(f"port {port}, pJ per lone read", reads[port], budgets)
        print(f"energy_{port}_blocks_pj = {blocks:.4g}")
        print(f"energy_{port}_macro_pj = {reads[port]['whole macro']:.4g}")
        print()
    for port in PORTS:
        done = ", ".join(f"word {entry['address']} {entry['word']} over {entry['old']}"
                         for entry in program["lone_writes"][port])
        blocks = table(f"port {port}, pJ per lone write ({done})", writes[port])
        print(f"write_energy_{port}_blocks_pj = {blocks:.4g}")
        print(f"write_energy_{port}_array_pj = {writes[port][ARRAY]:.4g}")
        print(f"write_energy_{port}_macro_pj = {writes[port]['whole macro']:.4g}")
        print()

    for kind, found in (("read", reads), ("write", writes)):
        for port in PORTS:
            if sum(found[port][name] for name, _ in BLOCKS.values()) <= 0 or found[port]["whole macro"] <= 0:
                raise wave.MeasureError(f"port {port} {kind} totals are not positive, check the meters' sign")
    failures = unwritten_bits(plot, program)
    if failures:
        raise wave.MeasureError(f"{len(failures)} written cells did not flip: {'; '.join(failures[:4])}")


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="step", required=True)
    step = sub.add_parser("build")
    step.add_argument("--slices", help="folder of the extracted slice netlists, as a signoff run keeps them")
    step = sub.add_parser("report")
    step.add_argument("rawfile")
    args = parser.parse_args()
    try:
        if args.step == "build":
            build(args.slices)
        else:
            report(args.rawfile)
    except (OSError, ValueError, KeyError, raw.RawError, wave.MeasureError) as error:
        sys.exit(f"energy_breakdown: {error}")


if __name__ == "__main__":
    main()
