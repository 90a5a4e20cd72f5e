#!/usr/bin/env python3
"""Energy per lone read by block type: a copy of the read bench with a meter on each block's supply."""
import argparse
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tavis_meas import raw, wave  # noqa: E402

PORT = ROOT / "spice" / "tavis_port.spice"
BENCH = ROOT / "benches" / "read.sp"
PROGRAM = ROOT / "benches" / "stim" / "read.json"
CONFIG = ROOT / "signoff" / "tavis.toml"
FOLDER = ROOT / "build" / "energy"
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)

# Block types of tavis_port and their share of the energy budget per read, in pJ. The timer
# carries CLKI with the replica path, PCH_N, SEL_N and SAE; the slices the latch nodes, boost
# capacitors, bitlines, tails and chains.
BLOCKS = {
    "tavis_ctrl": ("registers", 0.2),
    "tavis_timer": ("timer", 1.08),
    "tavis_rowdec": ("row_decoder", 0.5),
    "tavis_slice": ("slices", 1.27),
    "tavis_write": ("write_drivers", 0.0),
    "tavis_dout": ("output_latches", 0.6),
}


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
            subckt = words[-1]
            if subckt not in BLOCKS:
                raise ValueError(f"{words[0]} is a {subckt}, which has no block type")
            if words[1:-1].count("VDD") != 1:
                raise ValueError(f"{words[0]} does not reach VDD exactly once")
            kind = BLOCKS[subckt][0]
            seen.add(kind)
            line = " ".join([words[0]] + [f"vdd_{kind}" if word == "VDD" else word for word in words[1:]])
        elif words and words[0].lower() == ".ends":
            out += [f"vmeter_{kind} VDD vdd_{kind} 0" for kind, _ in BLOCKS.values() if kind in seen]
        out.append(line)
    return "\n".join(out) + "\n"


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


def build():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "tavis_port.spice").write_text(metered_port(PORT.read_text()))
    macro = absolute((BENCH.parent / "macro.inc").read_text(), BENCH.parent,
                     {"../spice/tavis_port.spice": str(FOLDER / "tavis_port.spice")})
    (FOLDER / "macro.inc").write_text(macro)

    # The leaf blocks come from the sign-off cell list, as the sign-off decks get them.
    cells = tomllib.loads(CONFIG.read_text())["cell"]
    files = []
    for cell in cells:
        schematic = cell.get("schematic") or []
        for path in [schematic] if isinstance(schematic, str) else schematic:
            if path not in files:
                files.append(path)
    leaves = [f".include {ROOT / path}" for path in files]

    lines = absolute(BENCH.read_text(), BENCH.parent, {"macro.inc": str(FOLDER / "macro.inc")}).splitlines()
    deck = [lines[0] + " (energy by block type)"] + leaves
    meters = " ".join(f"v.xdut.xport{port}.vmeter_{kind}#branch" for port in "ab" for kind, _ in BLOCKS.values())
    for line in lines[1:]:
        if line.strip().lower() == "run":
            deck.append(f"save {meters}")
        deck.append(line.replace("write read.raw", "write energy.raw"))
    (FOLDER / "energy.sp").write_text("\n".join(deck) + "\n")


# REPORT
def energies(plot, program):
    """pJ per lone read of each port: every block type, then the whole macro."""
    time = plot["time"]
    supply = plot[program["vdd_node"]]
    edges = [edge * 1e-9 for edge in program["edges_ns"]]
    period = program["period_ns"] * 1e-9

    def per_read(current, port):
        cycles = program["lone_reads"][port]
        if not cycles:
            raise wave.MeasureError(f"no lone reads marked for port {port}")
        total = sum(wave.integral(time, supply * current, edges[cycle], edges[cycle] + period) for cycle in cycles)
        return total / len(cycles) * 1e12

    found = {}
    for port in "ab":
        found[port] = {}
        for kind, _ in BLOCKS.values():
            name = f"i(v.xdut.xport{port}.vmeter_{kind})"
            if name not in plot:
                raise wave.MeasureError(f"{name} missing from the raw file")
            found[port][kind] = per_read(plot[name], port)
        # A source delivering current reads negative in ngspice.
        found[port]["whole macro"] = per_read(-plot[f"i({program['supply_source']})"], port)
    return found


def report(rawfile):
    found = energies(raw.read(rawfile, plotname="transient"), json.loads(PROGRAM.read_text()))
    for port, energy in found.items():
        blocks = sum(energy[kind] for kind, _ in BLOCKS.values())
        print(f"port {port}, pJ per lone read")
        print(f"{'block':16s} {'measured':>9s} {'budget':>7s}")
        for kind, budget in BLOCKS.values():
            print(f"{kind:16s} {energy[kind]:9.3f} {budget:7.2f}")
        print(f"{'blocks':16s} {blocks:9.3f} {sum(b for _, b in BLOCKS.values()):7.2f}")
        print(f"{'whole macro':16s} {energy['whole macro']:9.3f}")
        print(f"energy_{port}_blocks_pj = {blocks:.4g}")
        print(f"energy_{port}_macro_pj = {energy['whole macro']:.4g}")
        if blocks <= 0 or energy["whole macro"] <= 0:
            raise wave.MeasureError(f"port {port} totals are not positive, check the meters' sign")


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="step", required=True)
    sub.add_parser("build")
    step = sub.add_parser("report")
    step.add_argument("rawfile")
    args = parser.parse_args()
    try:
        if args.step == "build":
            build()
        else:
            report(args.rawfile)
    except (OSError, ValueError, KeyError, raw.RawError, wave.MeasureError) as error:
        sys.exit(f"energy_breakdown: {error}")


if __name__ == "__main__":
    main()
