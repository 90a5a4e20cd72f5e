import math
import re

import numpy as np

from . import wave
from .memory import BITS, PORTS
from .wave import MeasureError
from .worst import worst

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPLITS_MV = (20, 40, 80, 160)


# FIGURES

def parse_figures(text, required=()):
    """The "name = number" lines of a simulator's output, as floats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {word} is not finite")
        figures[name] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)} in the output")
    return figures


# PROBE COPY OF THE SLICE
# The tail and the plate are internal nets of the slice. A copy of the slice with both as ports
# lets a deck hold or drive them. The extracted slice is flat (xsa_tail, xsa_boost); the
# schematic one reaches them through its tavis_sa instance (tail, boost).

def _subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def _rename(body, new, extra_ports):
    lines = body.splitlines()
    index = 1
    while index < len(lines) and lines[index].startswith("+"):
        index += 1
    words = " ".join(line.lstrip("+") for line in lines[:index]).split()
    first = f".subckt {new} " + " ".join(words[2:] + list(extra_ports))
    text = "\n".join([first] + lines[index:])
    return re.sub(r"^\.ends\b.*$", f".ends {new}", text, flags=re.MULTILINE)


def tail_nets(netlist):
    """Names of the tail and the plate as seen from a tavis_slice instance."""
    if re.search(r"^\.subckt\s+tavis_sa\s", netlist, re.IGNORECASE | re.MULTILINE):
        return "xsa.tail", "xsa.boost"
    body = _subckt(netlist, "tavis_slice").lower()
    if not re.search(r"\bxsa_tail\b", body) or not re.search(r"\bxsa_boost\b", body):
        raise MeasureError("the slice has no net xsa_tail or xsa_boost")
    return "xsa_tail", "xsa_boost"


def probe_slice(netlist):
    """tavis_slice_probe: the slice with TAIL and PLATE as two more ports."""
    if re.search(r"^\.subckt\s+tavis_sa\s", netlist, re.IGNORECASE | re.MULTILINE):
        amplifier = _rename(_subckt(netlist, "tavis_sa"), "tavis_sa_probe",
                            ["tail", "boost"])
        slice_ = _rename(_subckt(netlist, "tavis_slice"), "tavis_slice_probe",
                         ["TAIL", "PLATE"])
        instance = re.compile(r"^(xsa\s.*?)\btavis_sa\s*$", re.IGNORECASE | re.MULTILINE)
        if not instance.search(slice_):
            raise MeasureError("the slice has no tavis_sa instance xsa")
        slice_ = instance.sub(lambda match: f"{match.group(1)}TAIL PLATE tavis_sa_probe", slice_)
        return amplifier + "\n\n" + slice_ + "\n"
    tail, plate = tail_nets(netlist)
    slice_ = _rename(_subckt(netlist, "tavis_slice"), "tavis_slice_probe",
                     [tail, plate])
    return slice_ + "\n"


# EDGES

def ramp_time(time, values, low, high, edge, after=None):
    """Full-swing time of the straight ramp through the 10 % and 90 % points of one edge."""
    if high <= low:
        raise ValueError("high must be above low")
    first, last = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
    start = wave.cross(time, values, low + first * (high - low), edge, after=after)
    stop = wave.cross(time, values, low + last * (high - low), edge, after=start)
    return (stop - start) / 0.8


# SENSE REACTION

def fit_reaction(splits, times, vdd):
    """tau and t_cm of t = t_cm + tau ln(vdd / 2 / split), least squares in ln(split)."""
    splits = np.asarray(splits, dtype=float)
    times = np.asarray(times, dtype=float)
    if splits.shape != times.shape or splits.size < 2:
        raise MeasureError("the reaction fit needs two splits or more, each with a time")
    if np.any(splits <= 0) or not np.all(np.isfinite(times)):
        raise MeasureError("a split is not positive or a reaction time is missing")
    if np.ptp(np.log(splits)) < math.log(1.5):
        raise MeasureError("the splits are too close together to fit")
    slope, intercept = np.polyfit(np.log(splits), times, 1)
    tau = -slope
    if tau <= 0:
        raise MeasureError(f"reaction does not fall with the split (tau {tau:g})")
    return float(tau), float(intercept + slope * math.log(vdd / 2))


def latch_split(slope, freeze, lag):
    """Latch-node split at the freeze for a bitline split that grows at slope behind the mux."""
    if lag <= 0:
        return slope * freeze
    return slope * (freeze - lag * (1 - math.exp(-freeze / lag)))


def mux_lag(slope, freeze, split):
    """The lag through the mux that leaves the latch node at split when the mux closes."""
    if slope <= 0 or freeze <= 0 or split <= 0:
        raise MeasureError("mux lag needs a positive slope, freeze time and split")
    if split >= slope * freeze:
        raise MeasureError(f"a latch-node split of {split:g} V is more than the bitline's "
                           f"{slope * freeze:g} V at the freeze")
    low, high = 0.0, freeze
    while latch_split(slope, freeze, high) > split:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if latch_split(slope, freeze, middle) > split:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def access_error(model_ns, transistor_ns):
    """Per-port error of the model in % of the transistor access, and the worse port."""
    errors = []
    for port in PORTS:
        if port not in model_ns or port not in transistor_ns:
            raise MeasureError(f"no access time for port {port}")
        if transistor_ns[port] <= 0:
            raise MeasureError(f"transistor access of port {port} is not positive")
        errors.append((port, 100 * abs(model_ns[port] - transistor_ns[port]) / transistor_ns[port]))
    return errors, worst(errors, "max")


# TAIL DIP
# The same equation as the model's tail_dip, for fitting its conductance scale.

def tail_dip(coupling, tail, conductance, edge, vdd):
    driven = coupling * vdd / (edge * conductance)
    return -driven * (1 - math.exp(-edge * conductance / (coupling + tail)))


def fit_conductance_scale(cases):
    """The one scale on the measured tail conductance that best fits the cases' dips.

    Each case holds coupling, tail, conductance, edge, vdd and the measured dip. The error is the
    log of the ratio of model to measured dip, so a shallow dip weighs as much as a deep one. The
    scale is searched on a log grid from 0.05 to 20 and refined by golden section.
    """
    if not cases:
        raise MeasureError("no tail cases to fit")
    if any(case["measured"] >= 0 for case in cases):
        raise MeasureError("a measured dip is not below ground")

    def error(scale):
        return sum(math.log(tail_dip(case["coupling"], case["tail"], scale * case["conductance"],
                                     case["edge"], case["vdd"]) / case["measured"]) ** 2
                   for case in cases)

    grid = np.geomspace(0.05, 20, 401)
    best = int(np.argmin([error(scale) for scale in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    scale = (low + high) / 2
    if scale <= grid[0] * 1.001 or scale >= grid[-1] * 0.999:
        raise MeasureError(f"the conductance scale runs to the end of its range ({scale:g})")
    return float(scale)


# BLOCK MEASUREMENTS

def supply(plot):
    return float(np.median(plot["vdd"]))


def port_timing(plot):
    """Clock pin to WLEN, WLEN to wordline, wordline to mux off and to SAE in ns, and the
    latch-node split and common mode of column 0 at SAE in V."""
    time = plot["time"]
    half = supply(plot) / 2
    clock = wave.cross(time, plot["clk"], half, "rise")
    wlen = wave.cross(time, plot["xport.wlen"], half, "rise", after=clock)
    wordline = wave.cross(time, plot["wl0"], half, "rise", after=clock)
    sense = wave.cross(time, plot["xport.sae"], half, "rise", after=clock)
    selected = wave.cross(time, plot["xport.sel0_n"], half, "fall", after=clock)
    freeze = wave.cross(time, plot["xport.sel0_n"], half, "rise", after=selected)
    if not clock < wlen < wordline < freeze < sense:
        raise MeasureError("the port's edges come out of order: clock, WLEN, wordline, mux off, SAE")
    true = wave.value_at(time, plot["xport.sn0"], sense)
    bar = wave.value_at(time, plot["xport.snb0"], sense)
    return {"T_CLK_WLEN": (wlen - clock) * 1e9, "T_WLEN_WL": (wordline - wlen) * 1e9,
            "T_WL_FREEZE": (freeze - wordline) * 1e9, "T_WL_SAE": (sense - wordline) * 1e9,
            "latch_split": true - bar, "latch_common": (true + bar) / 2}


def plate_edge(time, plate, vdd, sense):
    """Full-swing time of the plate's fall after SAE at the slope of its own swing.

    The one-shot drive restores the plate before it reaches ground at the fast corners, so the
    ramp is taken through 10 % and 90 % of the swing down to the plate's lowest point, and
    scaled to a full supply swing at that slope.
    """
    floor = -wave.maximum(time, -plate, sense, time[-1])
    swing = vdd - floor
    if swing < 0.5 * vdd:
        raise MeasureError(f"the plate falls only to {floor:.3f} V after SAE")
    return ramp_time(time, plate, floor, vdd, "fall", after=sense) * vdd / swing


def slice_timing(plot, tail, plate, copies=len(SPLITS_MV)):
    """Per copy: latch-node split and common mode at SAE, reaction, output delay, tail minimum
    and plate edge.

    The reaction ends when the output latch's set node qn falls through half supply, and the
    output delay runs from there to Q at half supply.
    """
    time = plot["time"]
    vdd = supply(plot)
    half = vdd / 2
    sense = wave.cross(time, plot["sae"], half, "rise")
    results = []
    for copy in range(1, copies + 1):
        true = wave.value_at(time, plot[f"sn{copy}"], sense)
        bar = wave.value_at(time, plot[f"snb{copy}"], sense)
        decided = wave.cross(time, plot[f"xo{copy}.qn"], half, "fall", after=sense)
        output = wave.cross(time, plot[f"q{copy}"], half, "rise", after=sense)
        if output < decided:
            raise MeasureError(f"slice {copy}: Q rises before the output latch has set")
        low = wave.maximum(time, -plot[f"xs{copy}.{tail}"], sense, time[-1])
        edge = plate_edge(time, plot[f"xs{copy}.{plate}"], vdd, sense)
        results.append({"split": true - bar, "common": (true + bar) / 2,
                        "reaction": decided - sense, "output": output - decided,
                        "tail_min": -low, "plate_edge": edge})
    return results


def clock_to_q(plot, port):
    """Clock pin to the last Q bit of one port at half supply, in ns."""
    time = plot["time"]
    half = supply(plot) / 2
    clock = wave.cross(time, plot["clk" + port], half, "rise")
    settled = []
    for bit in range(BITS):
        try:
            settled.append((f"q{port}{bit}",
                            wave.cross(time, plot[f"q{port}{bit}"], half, "rise", after=clock)))
        except MeasureError:
            raise MeasureError(f"q{port}{bit} does not rise after the clock") from None
    return (worst(settled, "max")[1] - clock) * 1e9


# MODEL PARAMETERS

def sv_parameters(values):
    """Parameter overrides for a tavis_model instance, one per line."""
    lines = []
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"    .{name}({value:.6g})")
    return ",\n".join(lines) + "\n"
