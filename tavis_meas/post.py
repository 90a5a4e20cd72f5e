import argparse
import json
import sys

import numpy as np

from . import raw, wave
from .memory import BITS, PORTS, ROWS, Op, column_of, row_of
from .wave import MeasureError
from .worst import worst

BENCHES = ("read", "pattern", "traffic")
WORDLINE_SETTLE_NS = 0.2
SPLIT_BITS = (0, 15)


class Run:
    def __init__(self, expect, plot):
        self.expect = expect
        self.plot = plot
        self.period = expect["period_ns"] * 1e-9
        self.edges = [edge * 1e-9 for edge in expect["edges_ns"]]
        self.program = [{port: Op.parse(entry[port]) for port in PORTS}
                        for entry in expect["program"]]
        self.checks = {(check["port"], check["cycle"]): check for check in expect["checks"]}
        if "time" not in plot:
            raise MeasureError("raw file has no time vector")
        self.time = plot["time"]
        self.supply = float(np.median(self.vector(expect["vdd_node"])))
        if self.supply <= 0:
            raise MeasureError(f"supply {expect['vdd_node']} reads {self.supply:g} V")
        self.half = self.supply / 2

    def vector(self, name):
        if name not in self.plot:
            raise MeasureError(f"vector {name} missing from the raw file")
        return self.plot[name]

    def reads(self, port):
        return [(cycle, ops[port]) for cycle, ops in enumerate(self.program)
                if ops[port].kind == "read"]

    def clock_edge(self, port, cycle):
        edge = self.edges[cycle]
        clock = self.vector("clk" + port)
        try:
            return wave.cross(self.time, clock, self.half, "rise",
                              after=edge - 1e-9, before=edge + self.period / 2)
        except MeasureError:
            raise MeasureError(f"clk{port} does not rise in cycle {cycle}") from None

    def word_at(self, port, when):
        value = 0
        for bit in range(BITS):
            level = wave.value_at(self.time, self.vector(f"q{port}{bit}"), when)
            value |= int(level > self.half) << bit
        return value


# FIGURES

def bit_errors(run, log):
    errors = 0
    for check in run.expect["checks"]:
        port = check["port"]
        expected = int(check["word"], 16)
        seen = run.word_at(port, check["time_ns"] * 1e-9)
        wrong = bin(expected ^ seen).count("1")
        if wrong:
            errors += wrong
            address = "-" if check["address"] is None else check["address"]
            print(f"miss: port {port} cycle {check['cycle']} word {address} ({check['kind']}) "
                  f"expected {expected:#06x} seen {seen:#06x}", file=log)
    return errors


def read_delays(run, port):
    delays = []
    for cycle, op in run.reads(port):
        now = run.checks.get((port, cycle))
        before = run.checks.get((port, cycle - 1))
        if now is None or before is None:
            continue
        changed = int(now["word"], 16) ^ int(before["word"], 16)
        if not changed:
            continue
        start = run.clock_edge(port, cycle)
        stop = now["time_ns"] * 1e-9
        for bit in range(BITS):
            if not (changed >> bit) & 1:
                continue
            edge = "rise" if (int(now["word"], 16) >> bit) & 1 else "fall"
            output = run.vector(f"q{port}{bit}")
            try:
                settled = wave.cross(run.time, output, run.half, edge,
                                     after=start, before=stop, last=True)
            except MeasureError:
                raise MeasureError(f"q{port}{bit} has no {edge} crossing in cycle {cycle}") from None
            delays.append((f"q{port}{bit} cycle {cycle}", settled - start, cycle, settled))
    if not delays:
        raise MeasureError(f"no read on port {port} changes a Q bit")
    return delays


def access(run, port):
    return worst([(label, delay * 1e9) for label, delay, _, _ in read_delays(run, port)], "max")[1]


# The read that sets the access figure, cut at the 50 % point of each net on the way from the
# clock pin to Q. The trigger is WLOFF_N, which freezes the mux and the wordlines.
SEGMENTS = (("clki", "xdut.xport{port}.clki", "rise"),
            ("wlen", "xdut.xport{port}.wlen", "rise"),
            ("wordline", "xdut.wl{port}{row}", "rise"),
            ("trigger", "xdut.xport{port}.wloff_n", "fall"),
            ("sae", "xdut.xport{port}.sae", "rise"))


def access_segments(run, port):
    delays = read_delays(run, port)
    label, _ = worst([(label, delay) for label, delay, _, _ in delays], "max")
    _, _, cycle, settled = next(entry for entry in delays if entry[0] == label)
    row = row_of(run.program[cycle][port].address)
    start = run.clock_edge(port, cycle)
    stop = run.edges[cycle] + run.period / 2

    times = [start]
    for name, node, edge in SEGMENTS:
        vector = run.vector(node.format(port=port, row=row))
        try:
            times.append(wave.cross(run.time, vector, run.half, edge, after=start, before=stop))
        except MeasureError:
            raise MeasureError(f"{node.format(port=port, row=row)} has no {edge} crossing "
                               f"in cycle {cycle}") from None
    times.append(settled)

    names = [name for name, _, _ in SEGMENTS] + ["q"]
    return [(f"access_{port}_{name}_ns", (later - earlier) * 1e9)
            for name, earlier, later in zip(names, times, times[1:])]


def split(run, latch, statistic="min"):
    splits = []
    for port in PORTS:
        for cycle, op in run.reads(port):
            start = run.clock_edge(port, cycle)
            enable = run.vector(f"xdut.xport{port}.sae")
            try:
                sense = wave.cross(run.time, enable, run.half, "rise",
                                   after=start, before=run.edges[cycle] + run.period)
            except MeasureError:
                raise MeasureError(f"port {port} SAE does not rise in cycle {cycle}") from None
            for bit in SPLIT_BITS:
                if latch:
                    true, bar = f"xdut.xport{port}.sn{bit}", f"xdut.xport{port}.snb{bit}"
                else:
                    column = column_of(op.address, bit)
                    true, bar = f"xdut.bl{port}{column}", f"xdut.bl{port}b{column}"
                difference = (wave.value_at(run.time, run.vector(true), sense)
                              - wave.value_at(run.time, run.vector(bar), sense))
                splits.append((f"{true} cycle {cycle}", abs(difference) * 1000))
    if not splits:
        raise MeasureError("no reads in the program")
    return worst(splits, statistic)[1]


# Freeze timing of every read, from the trigger (WLOFF_N falling) to the selected wordline's fall
# and to the rise of the selected column's mux select, each at 50 %. The select can close a
# little before the trigger's 50 % point (ff_hot), so each net's closing edge is the first one
# after it opened in that cycle, and the delay may be negative.
def freeze_delays(run, port, target):
    delays = []
    for cycle, op in run.reads(port):
        start = run.clock_edge(port, cycle)
        stop = run.edges[cycle] + run.period / 2
        trigger_node = f"xdut.xport{port}.wloff_n"
        if target == "wordline":
            node, opening, edge = f"xdut.wl{port}{row_of(op.address)}", "rise", "fall"
        else:
            node, opening, edge = f"xdut.xport{port}.sel{op.address & 1}_n", "fall", "rise"
        try:
            trigger = wave.cross(run.time, run.vector(trigger_node), run.half, "fall",
                                 after=start, before=stop)
        except MeasureError:
            raise MeasureError(f"{trigger_node} has no fall in cycle {cycle}") from None
        try:
            opened = wave.cross(run.time, run.vector(node), run.half, opening,
                                after=start, before=stop)
            reached = wave.cross(run.time, run.vector(node), run.half, edge,
                                 after=opened, before=stop)
        except MeasureError:
            raise MeasureError(f"{node} has no {opening} and {edge} in cycle {cycle}") from None
        delays.append((f"{node} cycle {cycle}", (reached - trigger) * 1e12))
    if not delays:
        raise MeasureError(f"no reads on port {port}")
    return worst(delays, "max")[1]


def energy(run, port):
    cycles = run.expect["lone_reads"][port]
    if not cycles:
        raise MeasureError(f"no lone reads marked for port {port}")

    # A source delivering current reads negative in ngspice.
    power = -run.vector(f"i({run.expect['supply_source']})") * run.vector(run.expect["vdd_node"])
    total = sum(wave.integral(run.time, power, run.edges[cycle], run.edges[cycle] + run.period)
                for cycle in cycles)
    per_read = total / len(cycles) * 1e12
    if per_read <= 0:
        raise MeasureError(f"energy per read on port {port} is {per_read:g} pJ, check the sign "
                           f"of i({run.expect['supply_source']})")
    return per_read


def wordline_unselected(run):
    peaks = []
    for port in PORTS:
        for cycle, ops in enumerate(run.program):
            op = ops[port]
            selected = row_of(op.address) if op.enabled else None
            start = run.edges[cycle] + WORDLINE_SETTLE_NS * 1e-9
            stop = run.edges[cycle] + run.period
            for row in range(ROWS):
                if row == selected:
                    continue
                line = f"xdut.wl{port}{row}"
                peaks.append((f"{line} cycle {cycle}",
                              wave.maximum(run.time, run.vector(line), start, stop)))
    return worst(peaks, "max")[1]


def figures(bench, run, log):
    plan = [("bit_errors", lambda: bit_errors(run, log))]
    if bench == "read":
        plan += [("access_a_ns", lambda: access(run, "a")),
                 ("access_b_ns", lambda: access(run, "b")),
                 ("split_mv", lambda: split(run, latch=False)),
                 ("latch_split_mv", lambda: split(run, latch=True)),
                 ("latch_split_max_mv", lambda: split(run, latch=True, statistic="max")),
                 ("split_max_mv", lambda: split(run, latch=False, statistic="max")),
                 ("freeze_a_wordline_ps", lambda: freeze_delays(run, "a", "wordline")),
                 ("freeze_a_mux_ps", lambda: freeze_delays(run, "a", "mux")),
                 ("freeze_b_wordline_ps", lambda: freeze_delays(run, "b", "wordline")),
                 ("freeze_b_mux_ps", lambda: freeze_delays(run, "b", "mux")),
                 ("energy_a_pj", lambda: energy(run, "a")),
                 ("energy_b_pj", lambda: energy(run, "b"))]
        for port in PORTS:
            plan.append((f"access_{port}_segments", lambda port=port: access_segments(run, port)))
    if bench == "pattern":
        plan += [("wl_unselected_max_v", lambda: wordline_unselected(run))]

    results, failures = [], []
    for name, measure in plan:
        try:
            value = measure()
            results += value if isinstance(value, list) else [(name, value)]
        except (MeasureError, ValueError) as error:
            failures.append(f"{name}: {error}")
    return results, failures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tavis_meas.post")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("expect")
    parser.add_argument("rawfile")
    args = parser.parse_args(argv)

    try:
        with open(args.expect) as handle:
            expect = json.load(handle)
        if expect.get("kind") != args.bench:
            raise MeasureError(f"{args.expect} is for the {expect.get('kind')} bench, "
                               f"not {args.bench}")
        plot = raw.read(args.rawfile, plotname="transient")
        run = Run(expect, plot)
    except (OSError, ValueError, KeyError, raw.RawError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results, failures = figures(args.bench, run, sys.stderr)
    for name, value in results:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
