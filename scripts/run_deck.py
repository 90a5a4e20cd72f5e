#!/usr/bin/env python3
"""Run a block deck at one corner of the specification, with the kit's models in front of it."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tavis.limits.toml"
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def corner(name):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        sys.exit(f"run_deck: no corner {name}; the corners are {', '.join(corners)}")
    return corners[name]


def header(entry):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A"
    rescap = f"res_{entry.get('res', 'typical')}__cap_{entry.get('cap', 'typical')}"
    combined = kit / "libs.tech" / "combined"
    process = entry["process"]

    # The corner's own process with its resistor and capacitor skew, as the sign-off decks are built.
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/{name}.spice" for name in
              (f"parameters_fet_{process}", f"parameters_res_{entry.get('res', 'nom')}",
               f"parameters_cap_{entry.get('cap', 'nom')}", "models_global", "models_fet", "models_bjt",
               "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/{rescap}.spice",
              f".include {combined}/rescap/{rescap}__lin.spice",
              f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
              f".temp {entry['temp']}",
              f".param vdd={entry['vdd']}"]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck).resolve()
    entry = corner(args.corner)
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        body.append(line)

    folder = ROOT / "build" / "decks" / f"{deck.stem}.{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's models want ngspice's HSPICE compatibility, as in the sign-off runs.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = folder / "run.sp"
    run.write_text("\n".join([f"{lines[0]} ({args.corner})"] + header(entry) + body) + "\n")

    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    print(f"corner = {args.corner}")
    for line in result.stdout.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout, re.IGNORECASE | re.MULTILINE):
        sys.exit(f"run_deck: ngspice failed, see {folder / 'run.log'}")


if __name__ == "__main__":
    main()
