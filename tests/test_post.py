import io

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
