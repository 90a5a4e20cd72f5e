import io
import pathlib

import numpy as np
import pytest

from tavis_meas import post, raw
from tavis_meas.memory import BITS

VDD = 1.8
WORDS = {"a": 0x1234, "b": 0x00FF}


def run_with(flipped=()):
    expect = {
        "period_ns": 10.0,
        "edges_ns": [10.0, 20.0, 30.0],
        "vdd_node": "vdd",
        "program": [{"cycle": 0, "a": "idle", "b": "idle"},
                    {"cycle": 1, "a": "read 3", "b": "read 8"},
                    {"cycle": 2, "a": "idle", "b": "idle"}],
        "checks": [{"port": port, "cycle": 1, "time_ns": 29.8, "address": address,
                    "word": f"{WORDS[port]:#06x}", "kind": "read"}
                   for port, address in (("a", 3), ("b", 8))],
    }

    # Q pins, flipped bits inverted
    time = np.linspace(0, 40e-9, 5)
    vectors = {"time": time, "vdd": np.full_like(time, VDD)}
    for port, word in WORDS.items():
        for bit in range(BITS):
            level = (word >> bit) & 1
            if (port, bit) in flipped:
                level ^= 1
            vectors[f"q{port}{bit}"] = np.full_like(time, VDD * level)
    plot = raw.Plot("synthetic", "Transient Analysis", False, list(vectors), vectors)
    return post.Run(expect, plot)


def test_bit_errors_clean_run():
    log = io.StringIO()
    assert post.bit_errors(run_with(), log) == 0
    assert log.getvalue() == ""


@pytest.mark.parametrize("port, bit", [("a", 2), ("a", 0), ("b", 15)])
def test_bit_errors_counts_one_flipped_bit(port, bit):
    log = io.StringIO()
    assert post.bit_errors(run_with({(port, bit)}), log) == 1
    seen = WORDS[port] ^ (1 << bit)
    assert log.getvalue().count("miss:") == 1
    assert f"port {port} cycle 1" in log.getvalue()
    assert f"expected {WORDS[port]:#06x} seen {seen:#06x}" in log.getvalue()


def test_bit_errors_counts_bits_not_words():
    assert post.bit_errors(run_with({("a", 1), ("a", 12), ("b", 3)}), io.StringIO()) == 3


# READ TIMING
# Port A reads word 3 (row 1) in cycle 1. Every net is a 100 ps ramp whose 50 % point is given
# in ns, so each segment has a known answer.

NS = 1e-9
TIME = np.linspace(0, 30 * NS, 30001)
EVENTS = {"clka": 10.0, "xdut.xporta.clki": 10.2, "xdut.xporta.wlen": 11.5, "xdut.wla1": 11.9,
          "xdut.xporta.wloff_n": 12.1, "xdut.xporta.sae": 12.3}
FALLING = {"xdut.xporta.wloff_n"}


def ramp(at_ns, falling=False, back_ns=15.0):
    corners = [0, at_ns - 0.05, at_ns + 0.05, back_ns - 0.05, back_ns + 0.05, 30]
    levels = [0, 0, VDD, VDD, 0, 0]
    wave = np.interp(TIME, np.array(corners) * NS, levels)
    return VDD - wave if falling else wave


def timing_run(q_ns, drop=(), falling=FALLING):
    expect = {
        "period_ns": 10.0,
        "edges_ns": [0.0, 10.0],
        "vdd_node": "vdd",
        "program": [{"cycle": 0, "a": "idle", "b": "idle"},
                    {"cycle": 1, "a": "read 3", "b": "idle"}],
        "checks": [{"port": "a", "cycle": 0, "time_ns": 9.8, "address": None, "word": "0x0000",
                    "kind": "hold"},
                   {"port": "a", "cycle": 1, "time_ns": 19.8, "address": 3, "word": "0x0003",
                    "kind": "read"}],
    }
    vectors = {"time": TIME, "vdd": np.full_like(TIME, VDD)}
    for node, at in EVENTS.items():
        vectors[node] = ramp(at, node in falling)
    vectors["clka"] = ramp(EVENTS["clka"])
    for bit in range(BITS):
        vectors[f"qa{bit}"] = ramp(q_ns[bit], back_ns=29.0) if bit in q_ns else np.zeros_like(TIME)
    for name in drop:
        del vectors[name]
    plot = raw.Plot("synthetic", "Transient Analysis", False, list(vectors), vectors)
    return post.Run(expect, plot)


def segments(run):
    return dict(post.access_segments(run, "a"))


def test_access_segments_add_up_to_the_slowest_bit():
    run = timing_run({0: 12.8, 1: 12.95})
    found = segments(run)
    expected = {"clki": 0.2, "wlen": 1.3, "wordline": 0.4, "trigger": 0.2, "sae": 0.2, "q": 0.65}
    for name, value in expected.items():
        assert found[f"access_a_{name}_ns"] == pytest.approx(value, abs=2e-3)
    assert sum(found.values()) == pytest.approx(post.access(run, "a"), abs=2e-3)
    assert post.access(run, "a") == pytest.approx(2.95, abs=2e-3)


@pytest.mark.parametrize("late_bit, late_ns", [(0, 13.1), (1, 13.1)])
def test_access_takes_the_later_bit_in_either_order(late_bit, late_ns):
    q = {0: 12.8, 1: 12.8}
    q[late_bit] = late_ns
    run = timing_run(q)
    assert post.access(run, "a") == pytest.approx(3.1, abs=2e-3)
    assert segments(run)["access_a_q_ns"] == pytest.approx(0.8, abs=2e-3)


def test_trigger_is_the_falling_edge_of_wloff_n():
    # A rising WLOFF_N is a swapped edge and must not be measured.
    run = timing_run({0: 12.8, 1: 12.95}, falling=())
    with pytest.raises(post.MeasureError, match="wloff_n has no fall"):
        segments(run)


@pytest.mark.parametrize("node", ["xdut.xporta.wlen", "xdut.wla1", "xdut.xporta.sae"])
def test_access_segments_fail_on_a_missing_net(node):
    with pytest.raises(post.MeasureError, match="missing"):
        segments(timing_run({0: 12.8, 1: 12.95}, drop=[node]))


# SPLIT AT SENSE ENABLE
# Port A reads word 3 (columns 1 and 31 for bits 0 and 15) and port B is idle. Each pair holds a
# known difference at SAE (12.3 ns) and a larger one 0.2 ns later, so a late sample shows.

def held(before, after, at_ns=12.4):
    return np.where(TIME < at_ns * NS, before, after)


def split_plot(latch_mv, bitline_mv):
    run = timing_run({0: 12.8, 1: 12.95})
    extra = {}
    for index, (bit, column) in enumerate(((0, 1), (15, 31))):
        extra[f"xdut.xporta.sn{bit}"] = held(VDD, VDD)
        extra[f"xdut.xporta.snb{bit}"] = held(VDD - latch_mv[index] / 1000, 0.0)
        extra[f"xdut.bla{column}"] = held(VDD - bitline_mv[index] / 1000, 0.0)
        extra[f"xdut.blab{column}"] = held(VDD, VDD)
    names = list(run.plot.names) + list(extra)
    vectors = {name: run.plot[name] for name in run.plot.names}
    vectors.update(extra)
    return post.Run(run.expect, raw.Plot("synthetic", "Transient Analysis", False, names, vectors))


@pytest.mark.parametrize("latch_mv", [(150.0, 90.0), (90.0, 150.0)])
def test_latch_split_takes_the_smaller_pair_in_either_order(latch_mv):
    run = split_plot(latch_mv, (300.0, 300.0))
    assert post.split(run, latch=True) == pytest.approx(90.0, abs=0.5)


@pytest.mark.parametrize("bitline_mv", [(320.0, 210.0), (210.0, 320.0)])
def test_bitline_split_reads_the_selected_columns(bitline_mv):
    run = split_plot((150.0, 150.0), bitline_mv)
    assert post.split(run, latch=False) == pytest.approx(210.0, abs=0.5)


def test_split_fails_without_sense_enable():
    run = split_plot((150.0, 150.0), (300.0, 300.0))
    run.plot.vectors["xdut.xporta.sae"] = np.zeros_like(TIME)
    with pytest.raises(post.MeasureError, match="SAE does not rise"):
        post.split(run, latch=True)


@pytest.mark.parametrize("latch_mv", [(150.0, 90.0), (90.0, 150.0)])
def test_largest_latch_split_takes_the_larger_pair_in_either_order(latch_mv):
    run = split_plot(latch_mv, (300.0, 300.0))
    assert post.split(run, latch=True, statistic="max") == pytest.approx(150.0, abs=0.5)


@pytest.mark.parametrize("bitline_mv", [(320.0, 210.0), (210.0, 320.0)])
def test_largest_bitline_split_takes_the_larger_pair_in_either_order(bitline_mv):
    run = split_plot((150.0, 150.0), bitline_mv)
    assert post.split(run, latch=False, statistic="max") == pytest.approx(320.0, abs=0.5)


# FREEZE
# The trigger (WLOFF_N) falls at 12.1 ns. The selected wordline (row 1) falls 40 ps later and the
# odd column's select rises 70 ps later.

def freeze_run(wordline_back_ns=12.14, select_back_ns=12.17, select_falls=True):
    run = timing_run({0: 12.8, 1: 12.95})
    vectors = {name: run.plot[name] for name in run.plot.names}
    vectors["xdut.wla1"] = ramp(EVENTS["xdut.wla1"], back_ns=wordline_back_ns)
    vectors["xdut.xporta.sel1_n"] = ramp(11.5, falling=select_falls, back_ns=select_back_ns)
    names = list(vectors)
    return post.Run(run.expect, raw.Plot("synthetic", "Transient Analysis", False, names, vectors))


def test_freeze_delays_have_known_answers():
    run = freeze_run()
    assert post.freeze_delays(run, "a", "wordline") == pytest.approx(40.0, abs=1.0)
    assert post.freeze_delays(run, "a", "mux") == pytest.approx(70.0, abs=1.0)


def test_freeze_mux_is_the_rising_select():
    # A select that rises at the read and falls after the trigger is a swapped edge.
    run = freeze_run(select_falls=False)
    with pytest.raises(post.MeasureError, match="sel1_n has no fall and rise"):
        post.freeze_delays(run, "a", "mux")


def test_freeze_delay_is_negative_for_a_select_ahead_of_the_trigger():
    run = freeze_run(select_back_ns=12.08)
    assert post.freeze_delays(run, "a", "mux") == pytest.approx(-20.0, abs=1.0)


def test_freeze_fails_without_a_trigger():
    run = freeze_run()
    run.plot.vectors["xdut.xporta.wloff_n"] = np.full_like(TIME, VDD)
    with pytest.raises(post.MeasureError, match="wloff_n has no fall"):
        post.freeze_delays(run, "a", "wordline")


# COMMAND LINE

READ_EXPECT = str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "stim" / "read.json")


def test_main_fails_on_a_missing_raw_file(tmp_path, capsys):
    assert post.main(["read", READ_EXPECT, str(tmp_path / "absent.raw")]) == 1
    assert "error" in capsys.readouterr().err


def test_main_fails_on_a_truncated_raw_file(rc_raw_files, tmp_path, capsys):
    data = rc_raw_files["binary"].read_bytes()
    path = tmp_path / "half.raw"
    path.write_bytes(data[:len(data) // 2])
    assert post.main(["read", READ_EXPECT, str(path)]) == 1
    assert "error" in capsys.readouterr().err
