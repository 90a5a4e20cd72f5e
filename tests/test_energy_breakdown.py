import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tavis_meas import raw
from tavis_meas.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("energy_breakdown", ROOT / "scripts" / "energy_breakdown.py")
breakdown = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(breakdown)

VDD = 1.8
KINDS = [kind for kind, _ in breakdown.BLOCKS.values()]


# METERED NETLIST
PORT = """.subckt tavis_port VDD VSS CLK Q0
+ BL0 BLB0
xctrl clki RST_N
+ en_q VDD VSS tavis_ctrl
xslice0 BL0 BLB0 pch_n VDD VSS tavis_slice
xdout0 sn0 snb0 sae RST_N Q0 VDD VSS tavis_dout
.ends
"""


def test_each_block_type_gets_its_own_meter():
    lines = breakdown.metered_port(PORT).splitlines()
    assert lines[0].split()[:3] == [".subckt", "tavis_port", "VDD"]
    assert "xctrl clki RST_N en_q vdd_registers VSS tavis_ctrl" in lines
    assert "xslice0 BL0 BLB0 pch_n vdd_slices VSS tavis_slice" in lines
    assert "xdout0 sn0 snb0 sae RST_N Q0 vdd_output_latches VSS tavis_dout" in lines
    meters = [line for line in lines if line.startswith("vmeter_")]
    assert meters == ["vmeter_registers VDD vdd_registers 0", "vmeter_slices VDD vdd_slices 0",
                      "vmeter_output_latches VDD vdd_output_latches 0"]
    assert lines.index(meters[-1]) < lines.index(".ends")


def test_unknown_block_is_refused():
    with pytest.raises(ValueError, match="no block type"):
        breakdown.metered_port(PORT.replace("tavis_dout", "tavis_replica"))


def test_block_without_supply_is_refused():
    with pytest.raises(ValueError, match="exactly once"):
        breakdown.metered_port(PORT.replace("pch_n VDD VSS", "pch_n VSS"))


# ENERGY PER READ
PROGRAM = {"vdd_node": "vdd", "supply_source": "vmacro", "period_ns": 10.0,
           "edges_ns": [10.0, 20.0, 30.0, 40.0, 50.0], "lone_reads": {"a": [1, 2], "b": [3]}}


def plot_with(currents):
    """Currents in A, each flowing only through the named port's cycles."""
    time = np.linspace(0, 60e-9, 6001)
    vectors = {"time": time, "vdd": np.full_like(time, VDD)}
    macro = np.zeros_like(time)
    for port in "ab":
        cycles = PROGRAM["lone_reads"][port]
        start, stop = PROGRAM["edges_ns"][cycles[0]] * 1e-9, PROGRAM["edges_ns"][cycles[-1]] * 1e-9 + 10e-9
        window = ((time >= start) & (time <= stop)).astype(float)
        for kind in KINDS:
            current = currents.get((port, kind), 0.0) * window
            vectors[f"i(v.xdut.xport{port}.vmeter_{kind})"] = current
            macro += current
    vectors["i(vmacro)"] = -macro
    return raw.Plot("synthetic", "Transient Analysis", False, list(vectors), vectors)


def test_energy_per_read_has_the_known_answer():
    # 100 uA at 1.8 V for a 10 ns cycle is 1.8 pJ; the slices draw three times the registers.
    currents = {("a", "registers"): 100e-6, ("a", "slices"): 300e-6, ("b", "output_latches"): 50e-6}
    found = breakdown.energies(plot_with(currents), PROGRAM)
    assert found["a"]["registers"] == pytest.approx(1.8, rel=0.01)
    assert found["a"]["slices"] == pytest.approx(5.4, rel=0.01)
    assert found["a"]["timer"] == pytest.approx(0.0, abs=1e-9)
    assert found["a"]["whole macro"] == pytest.approx(7.2, rel=0.01)
    assert found["b"]["output_latches"] == pytest.approx(0.9, rel=0.01)
    assert found["b"]["registers"] == pytest.approx(0.0, abs=1e-9)


def test_ports_are_not_swapped():
    found = breakdown.energies(plot_with({("a", "timer"): 200e-6, ("b", "timer"): 20e-6}), PROGRAM)
    assert found["a"]["timer"] == pytest.approx(3.6, rel=0.01)
    assert found["b"]["timer"] == pytest.approx(0.36, rel=0.01)


def test_missing_meter_fails():
    plot = plot_with({})
    del plot.vectors["i(v.xdut.xporta.vmeter_timer)"]
    plot.names.remove("i(v.xdut.xporta.vmeter_timer)")
    with pytest.raises(MeasureError, match="vmeter_timer"):
        breakdown.energies(plot, PROGRAM)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises((OSError, raw.RawError)):
        breakdown.report(tmp_path / "energy.raw")
