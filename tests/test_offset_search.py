import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "offset.sp"
SPICE = ROOT / "spice"
CASES = ROOT / "tests" / "cases"
SKEWED_LATCH = CASES / "tavis_sa_gate_skew.spice"
SKEWED_MUX = CASES / "tavis_colmux_bitline_skew.spice"

FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
NOMINAL = re.compile(r"^offset: nominal split (\S+) mV, pulse gain (\S+),", re.MULTILINE)


# DECK ASSEMBLY
def write_deck(folder, latch=SPICE / "tavis_sa.spice", mux=SPICE / "tavis_colmux.spice", params=()):
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    for path in (BENCH, latch, mux):
        assert path.is_file(), f"missing {path}"

    lines = BENCH.read_text().splitlines()
    header = [
        lines[0],
        f".lib {pdk}/libs.tech/combined/sky130.lib.spice tt",
        f".include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {SPICE / 'tavis_precharge.spice'}",
        f".include {mux}",
        f".include {latch}",
        f".include {SPICE / 'tavis_dout.spice'}",
        ".param vdd=1.8",
    ]
    header += [f".param {name}={value}" for name, value in params]

    # The bench reaches the slice level by a path relative to benches/.
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            line = f".include {(BENCH.parent / match.group(1)).resolve()}"
        body.append(line)

    deck = Path(folder) / "offset.sp"
    deck.write_text("\n".join(header + body) + "\n")
    return deck


def run_search(folder, **deck_options):
    deck = write_deck(folder, **deck_options)
    return subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)


def offset_of(result):
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    found = FIGURE.findall(result.stdout)
    assert len(found) == 1, log[-3000:]
    return float(found[0])


def nominal_and_gain_of(result):
    found = NOMINAL.findall(result.stdout)
    assert len(found) == 1, (result.stdout + result.stderr)[-3000:]
    return float(found[0][0]), float(found[0][1])


# CASE COPIES
def devices(path, renamed=None):
    """Instance lines without comments, skew sources or the skewed net names."""
    renamed = renamed or {}
    found = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*") or line.lower().startswith(("vskew", "iskew")):
            continue
        words = [renamed.get(word, word) for word in line.split()]
        found.append(" ".join(words))
    return found


def test_skewed_latch_is_the_design_latch():
    assert devices(SKEWED_LATCH, {"gate_sn": "SNB"}) == devices(SPICE / "tavis_sa.spice")


def test_skewed_mux_is_the_design_mux():
    assert devices(SKEWED_MUX) == devices(SPICE / "tavis_colmux.spice")


# SEARCH
def test_bitline_skew_is_found_with_its_sign(tmp_path):
    # The case draws the charge of a 15 mV split from BL0 with the bench's own pulse shape, so
    # only an equal pulse on BLB0 cancels it: a nominal split of +15 mV. The printed offset is
    # that split times the pulse gain that the bench measures, which lies below one.
    result = run_search(tmp_path, mux=SKEWED_MUX, params=[("bitline_skew", "15m")])
    offset = offset_of(result)
    nominal, gain = nominal_and_gain_of(result)
    assert nominal == pytest.approx(15.0, abs=0.5)
    assert 0.3 < gain <= 1.0
    assert offset == pytest.approx(gain * 15.0, abs=0.5)


def test_input_pair_skew_is_found_with_its_sign(tmp_path):
    # The SN-side fingers pull harder, so BL0 must start higher. The mux is off before SAE, so the
    # latch nodes hold the whole bitline split and the skew reads close to its own size. The
    # window is the skew's 15 mV within 10 %, three mV wide as before, centred on the known
    # answer rather than on the 14.0 mV that the 1 um2 pair once read (15.6 mV with 1.5 um2).
    result = run_search(tmp_path, latch=SKEWED_LATCH, params=[("gate_skew", "15m")])
    offset = offset_of(result)
    assert 13.5 < offset < 16.5


def test_design_latch_without_mismatch_is_centred(tmp_path):
    assert offset_of(run_search(tmp_path)) == pytest.approx(0.0, abs=0.5)


def test_offset_outside_bracket_gives_no_figure(tmp_path):
    result = run_search(tmp_path, mux=SKEWED_MUX, params=[("bitline_skew", "80m")])
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert "not bracketed" in result.stdout
