#!/usr/bin/env python3
"""Read energy of port A net by net: capacitance from the netlists, swing from the energy run."""
import argparse
import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tavis_meas import raw, wave  # noqa: E402

FOLDER = ROOT / "build" / "net_energy"
PROGRAM = ROOT / "benches" / "stim" / "energy.json"
CELLS = pathlib.Path("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SCHEMATIC = ["spice/tavis.spice", "spice/tavis_port.spice", "spice/tavis_array.spice", "spice/tavis_cell.spice",
             "spice/tavis_timer.spice", "spice/tavis_rowdec.spice", "spice/tavis_dout.spice",
             "spice/tavis_write.spice", "build/tavis_ctrl.spice"]
DEVICE = re.compile(r"sky130_fd_pr__(nfet|pfet)_01v8\w*$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
PORT = "xporta."

# Budget rows of the third cut, in pJ, and the nets that belong to each (first match wins).
ROWS = [
    ("bitlines", 0.25, r"^bla\d+$|^blab\d+$"),
    ("latch nodes", 0.5, r"^xporta\.snb?\d+$"),
    ("boost plate and chain", 0.45, r"xsa_(boost|c1|c2|d1|dl|n3)$|xsa\.(boost|c1|c2|d1|dl|n3)$"),
    ("tails", 0.1, r"xsa[_.]tail$"),
    ("PCH_N", 0.3, r"^xporta\.pch_n$"),
    ("SEL_N", 0.22, r"^xporta\.sel[01]_n$"),
    ("SAE net", 0.3, r"^xporta\.sae$"),
    ("wordline, dummy, predecode, freeze", 0.7, r"^wla\d$|^xporta\.(dwl|wlen|wloff_n)$|^xporta\.xrowdec\."),
    ("timer drivers, replica, CLKI", None, r"^xporta\.xtimer\.|^xporta\.clki$|^xporta\.(rep_q|rep_old)$"),
    ("registers", 0.5, r"^xporta\.xctrl\.|^xporta\.[a-z]+\d*_q$"),
    ("output latches and Q", 0.45, r"^xporta\.xdout\d+\.|^qa\d+$"),
    ("slice internals", None, r"^xporta\.xslice\d+\."),
    ("write drivers", 0.0, r"^xporta\.xwrite\d+\."),
]


def value(text):
    """A netlist number in um (w, l) or F, with the kit's u suffix taken as a plain scale."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# NETLIST
def statements(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(paths):
    found, name = {}, None
    for path in paths:
        for line in statements(pathlib.Path(path).read_text()):
            words = line.split("$")[0].split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                found[name] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                found[name]["lines"].append(words)
    return found


def devices(subckts, name, path="", ports=None, out=None):
    """Every MOSFET, MIM capacitor and wire capacitor below name, on flattened net names."""
    out = [] if out is None else out
    ports = ports or {}
    body = subckts[name]

    def net(local):
        local = local.lower()
        if local in ("vdd", "vss", "0", "vpwr", "vgnd", "vpb", "vnb"):
            return ports.get(local, local)
        return ports.get(local, path + local)

    for words in body["lines"]:
        head = words[0].lower()
        params = {key.lower(): value(number) for key, number in (word.split("=") for word in words if "=" in word)}
        pins = [word for word in words[1:] if "=" not in word]
        if head.startswith("c"):
            out.append(("wire", [net(pins[0]), net(pins[1])], value(pins[2]), 0.0))
        elif head.startswith("x") and DEVICE.match(pins[-1].lower()):
            kind = pins[-1].lower()
            out.append((kind, [net(pin) for pin in pins[:4]], params["w"], params["l"]))
        elif head.startswith("x") and pins[-1].lower() == MIM:
            out.append((MIM, [net(pins[0]), net(pins[1])], params["w"], params["l"]))
        elif head.startswith("x") and pins[-1].lower() in subckts:
            child = pins[-1].lower()
            mapping = dict(zip(subckts[child]["ports"], [net(pin) for pin in pins[:-1]]))
            devices(subckts, child, f"{path}{head}.", mapping, out)
    return out


# CHARACTERISATION
def characterise(kinds):
    """Charge per um of width of a gate and of a drain over a full swing, and the MIM capacitor."""
    lines = ["Tavis net energy: gate and drain charge per um of width", "vsup vdd 0 {vdd}",
             "vramp ramp 0 pwl(0 0 1n 0 2n {vdd})", "vfall fall 0 pwl(0 {vdd} 1n {vdd} 2n 0)"]
    measures = []
    for index, (kind, length) in enumerate(sorted(kinds)):
        if kind == MIM:
            lines += [f"vm{index} mim{index} ramp 0", f"xm{index} mim{index} 0 {MIM} w=3 l=2"]
            measures.append((f"mim_{index}", f"i(vm{index})", (kind, length)))
            continue
        n = "nfet" in kind
        rail, swing = ("0", "ramp") if n else ("vdd", "fall")
        lines += [f"vg{index} g{index} {swing} 0",
                  f"xg{index} {rail} g{index} {rail} {rail} {kind} w=1 l={length} ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"vd{index} d{index} {swing} 0",
                  f"xd{index} d{index} {rail} {rail} {rail} {kind} w=1 l={length} ad=0.29 as=0.29 pd=2.58 ps=2.58"]
        measures += [(f"gate_{index}", f"i(vg{index})", (kind, length, "gate")),
                     (f"drain_{index}", f"i(vd{index})", (kind, length, "drain"))]
    lines += [".tran 5p 3n", ".control", "set num_threads=1", "run"]
    lines += [f"meas tran {label} integ {current} from=0.5n to=2.5n" for label, current, _ in measures]
    lines += [f"print {label}" for label, _, _ in measures]
    lines += [".endc", ".end"]
    FOLDER.mkdir(parents=True, exist_ok=True)
    deck = FOLDER / "charge.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_deck.py"), str(deck), "--corner", "tt"],
                            capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(result.stderr + result.stdout)
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    vdd = 1.8
    table = {}
    for label, _, key in measures:
        if label not in figures:
            raise RuntimeError(f"{label} missing from the characterisation run")
        table[json.dumps(key)] = abs(float(figures[label])) / vdd
    return table


def capacitance(found, table):
    """Total capacitance on each net in F, a device's charge split over the terminals it swings."""
    total = {}

    def add(net, farad):
        total[net] = total.get(net, 0.0) + farad

    for kind, pins, width, length in found:
        if kind == "wire":
            add(pins[0], width)
            add(pins[1], width)
        elif kind == MIM:
            farad = table[json.dumps([MIM, 0])] * (width * length) / 6.0
            add(pins[0], farad)
            add(pins[1], farad)
        else:
            drain, gate, source, _ = pins
            add(gate, width * table[json.dumps([kind, length, "gate"])])
            per_side = width * table[json.dumps([kind, length, "drain"])]
            add(drain, per_side)
            add(source, per_side)
    return total


# SWING
def rise(time, volts, start, stop):
    """Sum of the upward steps of a net in a window, in V: what the supply charges it by."""
    keep = (time >= start) & (time <= stop)
    steps = volts[keep][1:] - volts[keep][:-1]
    return float(steps[steps > 0].sum())


def row_of(net):
    for name, _, pattern in ROWS:
        if re.search(pattern, net):
            return name
    return None


def port_nets(total):
    """Nets of port A with a budget row. The kit cells' stack nodes (named with #) can't be saved by name."""
    return sorted(net for net in total if (net.startswith(PORT) or re.match(r"^(bla|blab|wla)\d+$|^qa\d+$", net))
                  and row_of(net) and "#" not in net)


def split_ratio(plot, program, cycles, vdd):
    """Least latch-node split over its bitline split at SAE of the lone reads of port A."""
    time = plot["time"]
    ratios = []
    for cycle in cycles:
        start = program["edges_ns"][cycle] * 1e-9
        sense = wave.cross(time, plot["v(xdut.xporta.sae)"], vdd / 2, "rise", after=start)
        for column in range(32):
            bitline = abs(wave.value_at(time, plot[f"v(xdut.bla{column})"], sense)
                          - wave.value_at(time, plot[f"v(xdut.blab{column})"], sense))
            latch = abs(wave.value_at(time, plot[f"v(xdut.xporta.sn{column // 2})"], sense)
                        - wave.value_at(time, plot[f"v(xdut.xporta.snb{column // 2})"], sense))
            ratios.append((latch / bitline, latch, bitline, cycle, column))
    # The read column of each slice is the one whose bitline split the latch nodes follow.
    by_slice = {}
    for ratio in ratios:
        key = (ratio[3], ratio[4] // 2)
        by_slice[key] = max(by_slice.get(key, ratio), ratio)
    return min(by_slice.values())


def bound(name, farad, swing, vdd, floor):
    """Least energy a net of a row must take in one read of this topology, in J."""
    if name == "bitlines":
        return farad * vdd * min(swing, floor)
    if name == "latch nodes":
        return farad * vdd * vdd / 2
    return farad * vdd * min(swing, vdd)


def report(rawfile, capacitances, vdd=1.8, limit=0.060):
    program = json.loads(PROGRAM.read_text())
    plot = raw.read(rawfile, plotname="transient")
    time = plot["time"]
    cycles = program["lone_reads"]["a"]
    ratio, latch, bitline, cycle, column = split_ratio(plot, program, cycles, vdd)
    floor = limit / ratio
    print(f"least latch-node split {latch * 1e3:.1f} mV at a bitline split of {bitline * 1e3:.1f} mV "
          f"(cycle {cycle}, column {column}), so {limit * 1e3:.0f} mV needs {floor * 1e3:.0f} mV on the bitline")
    rows = {name: [0.0, 0.0, 0, 0.0] for name, _, _ in ROWS}
    per_net = []
    for net, farad in capacitances.items():
        name = f"v(xdut.{net})"
        if name not in plot:
            continue
        swing = sum(rise(time, plot[name], program["edges_ns"][c] * 1e-9,
                         (program["edges_ns"][c] + program["period_ns"]) * 1e-9) for c in cycles) / len(cycles)
        row = row_of(net)
        energy = farad * vdd * swing
        rows[row][0] += farad
        rows[row][1] += energy
        rows[row][2] += 1
        rows[row][3] += bound(row, farad, swing, vdd, floor)
        per_net.append((energy, net, farad, swing))
    if not per_net:
        raise wave.MeasureError("no saved net of port A in the raw file")
    print(f"{'row':38s} {'nets':>5s} {'C (fF)':>9s} {'dV (V)':>7s} {'C VDD dV':>9s} {'bound':>7s} {'budget':>7s}")
    for name, budget, _ in ROWS:
        farad, energy, count, least = rows[name]
        mean = energy / (farad * vdd) if farad else 0.0
        print(f"{name:38s} {count:5d} {farad * 1e15:9.1f} {mean:7.3f} {energy * 1e12:9.3f} {least * 1e12:7.3f} "
              f"{'' if budget is None else format(budget, '7.2f')}")
    total = sum(row[1] for row in rows.values())
    least = sum(row[3] for row in rows.values())
    print(f"{'all saved nets (pJ)':38s} {sum(row[2] for row in rows.values()):5d} {'':9s} {'':7s} "
          f"{total * 1e12:9.3f} {least * 1e12:7.3f}")
    print(f"net_energy_a_pj = {total * 1e12:.4g}")
    print(f"net_bound_a_pj = {least * 1e12:.4g}")
    print()
    print("largest nets: net, C (fF), rise (V), pJ")
    for energy, net, farad, swing in sorted(per_net, reverse=True)[:25]:
        print(f"  {net:40s} {farad * 1e15:8.2f} {swing:7.3f} {energy * 1e12:8.4f}")
    return rows


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="step", required=True)
    step = sub.add_parser("build")
    step.add_argument("--slices", required=True, help="folder holding tavis_slice.spice and tavis_slice_b.spice")
    step.add_argument("--deck", default=str(ROOT / "build" / "energy" / "energy.sp"))
    step = sub.add_parser("report")
    step.add_argument("rawfile")
    args = parser.parse_args()

    FOLDER.mkdir(parents=True, exist_ok=True)
    if args.step == "build":
        import os
        paths = [ROOT / path for path in SCHEMATIC] + [pathlib.Path(args.slices) / "tavis_slice.spice",
                                                       pathlib.Path(args.slices) / "tavis_slice_b.spice",
                                                       pathlib.Path(os.path.expandvars(str(CELLS)))]
        subckts = subcircuits(paths)
        found = devices(subckts, "tavis")
        kinds = {(kind, length) for kind, _, _, length in found if DEVICE.match(kind)} | {(MIM, 0)}
        table = characterise(kinds)
        total = capacitance(found, table)
        nets = port_nets(total)
        (FOLDER / "capacitance.json").write_text(json.dumps({net: total[net] for net in nets}, indent=0))
        deck = pathlib.Path(args.deck).read_text().splitlines()
        saves = [f"save {' '.join(f'v(xdut.{net})' for net in nets[i:i + 12])}" for i in range(0, len(nets), 12)]
        out = []
        for line in deck:
            if line.strip().lower() == "run":
                out += saves
            out.append(line)
        (pathlib.Path(args.deck).parent / "energy_nets.sp").write_text("\n".join(out) + "\n")
        print(f"{len(nets)} nets of port A, capacitance in {FOLDER / 'capacitance.json'}")
    else:
        report(args.rawfile, json.loads((FOLDER / "capacitance.json").read_text()))


if __name__ == "__main__":
    main()
