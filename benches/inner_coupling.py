"""Coupling of the slice's inner nets (tail, plate) to the latch nodes, from the extracted capacitors."""
import os
import pathlib
import sys

AGGRESSORS = {"tail": "xsa_tail", "plate": "xsa_boost"}
VICTIMS = {"sn": "SN", "snb": "SNB"}


def subcircuit_capacitors(text, cell):
    inside = False
    nets = set()
    capacitors = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1] == cell
            if inside:
                nets.update(fields[2:])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("*"):
            continue
        if keyword.startswith("c") and len(fields) >= 4:
            capacitors.append((fields[1], fields[2], float(fields[3])))
        nets.update(field for field in fields[1:] if "=" not in field)
    return nets, capacitors


def main():
    cell = sys.argv[1]
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    nets, capacitors = subcircuit_capacitors(text, cell)
    if not capacitors:
        sys.exit(f"no capacitors of {cell} in {os.environ['SIGNOFF_NETLIST']}")

    # A missing net means a renamed node, so nothing is measured.
    missing = [net for net in list(AGGRESSORS.values()) + list(VICTIMS.values()) if net not in nets]
    if missing:
        sys.exit(f"nets missing from the extracted {cell}: {', '.join(missing)}")

    for name, aggressor in AGGRESSORS.items():
        coupling = {}
        for label, victim in VICTIMS.items():
            coupling[label] = 1e15 * sum(value for a, b, value in capacitors
                                         if {a, b} == {aggressor, victim})
            print(f"couple_{name}_{label}_ff = {coupling[label]:.5f}")
        print(f"couple_{name}_diff_ff = {coupling['sn'] - coupling['snb']:.5f}")


if __name__ == "__main__":
    main()
