import pytest

from tavis_meas import stimulus
from tavis_meas.memory import IDLE, WORDS, read, write

PROGRAM = [{"a": IDLE, "b": IDLE},
           {"a": write(2, 0xBEEF), "b": IDLE},
           {"a": IDLE, "b": read(2)},
           {"a": IDLE, "b": IDLE}]


def test_read_after_write_across_ports():
    checks = {(check["port"], check["cycle"]): check
              for check in stimulus.expectations(PROGRAM, [0] * WORDS)}
    assert checks[("b", 2)] == {"port": "b", "cycle": 2, "time_ns": 39.8, "address": 2,
                                "word": "0xbeef", "kind": "read"}
    assert checks[("b", 3)]["word"] == "0xbeef" and checks[("b", 3)]["kind"] == "hold"
    assert checks[("a", 1)]["word"] == "0x0000" and checks[("a", 1)]["kind"] == "hold"


def test_inputs_change_after_the_falling_edge():
    waves = stimulus.waveforms(PROGRAM)
    clock = [when for when, level in waves["clka"].points]
    data = [when for when, level in waves["da0"].points]
    assert clock[1:5] == pytest.approx([9.95, 10.05, 14.95, 15.05])
    assert data[1:3] == pytest.approx([15.95, 16.05])
