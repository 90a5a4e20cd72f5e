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
ARRAY = breakdown.ARRAY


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


def test_port_b_slices_share_the_slice_meter_and_each_port_gets_its_own():
    second = PORT.replace("tavis_port ", "tavis_port_b ").replace("VSS tavis_slice", "VSS tavis_slice_b")
    second = second.replace("xdout0 sn0 snb0 sae RST_N Q0 VDD VSS tavis_dout\n", "")
    lines = breakdown.metered_port(PORT + second).splitlines()
    assert "xslice0 BL0 BLB0 pch_n vdd_slices VSS tavis_slice_b" in lines
    ends = [index for index, line in enumerate(lines) if line == ".ends"]
    assert len(ends) == 2
    second_meters = [line for line in lines[ends[0]:ends[1]] if line.startswith("vmeter_")]
    assert second_meters == ["vmeter_registers VDD vdd_registers 0", "vmeter_slices VDD vdd_slices 0"]


def test_unknown_block_is_refused():
    with pytest.raises(ValueError, match="no block type"):
        breakdown.metered_port(PORT.replace("tavis_dout", "tavis_replica"))


def test_block_without_supply_is_refused():
    with pytest.raises(ValueError, match="exactly once"):
        breakdown.metered_port(PORT.replace("pch_n VDD VSS", "pch_n VSS"))


TOP = """.subckt tavis CLKA VDD VSS
xarray VDD VSS wla0
+ bla0 tavis_array
xporta VDD VSS CLKA wla0 bla0 tavis_port
.ends
"""


def test_array_gets_a_meter_and_the_ports_keep_their_supply():
    lines = breakdown.metered_top(TOP).splitlines()
    assert "xarray vdd_cell_array VSS wla0 bla0 tavis_array" in lines
    assert "xporta VDD VSS CLKA wla0 bla0 tavis_port" in lines
    assert lines[-2:] == ["vmeter_cell_array VDD vdd_cell_array 0", ".ends"]


def test_top_without_array_is_refused():
    with pytest.raises(ValueError, match="0 xarray"):
        breakdown.metered_top(TOP.replace("xarray", "xcells"))


def test_top_array_without_supply_is_refused():
    with pytest.raises(ValueError, match="exactly once"):
        breakdown.metered_top(TOP.replace("xarray VDD VSS", "xarray VSS VSS"))


# INTEGRATION WINDOW
PROGRAM = {"vdd_node": "vdd", "supply_source": "vmacro", "period_ns": 10.0,
           "edges_ns": [10.0, 20.0, 30.0, 40.0, 50.0], "lone_reads": {"a": [1, 2], "b": [3]},
           "lone_writes": {"a": [{"cycle": 1, "address": 4, "old": "0xaaaa", "word": "0x5555"}],
                           "b": [{"cycle": 3, "address": 11, "old": "0x5555", "word": "0xaaaa"}]}}


def test_window_runs_from_a_rising_edge_to_the_next():
    assert breakdown.window(PROGRAM, 0) == pytest.approx((10e-9, 20e-9))
    assert breakdown.window(PROGRAM, 3) == pytest.approx((40e-9, 50e-9))


def test_window_follows_the_period():
    program = dict(PROGRAM, period_ns=5.0, edges_ns=[5.0, 10.0])
    assert breakdown.window(program, 1) == pytest.approx((10e-9, 15e-9))


# ENERGY PER OPERATION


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
        array = currents.get((port, ARRAY), 0.0) * window
        vectors[f"i(v.xdut.vmeter_{ARRAY})"] = vectors.get(f"i(v.xdut.vmeter_{ARRAY})", 0.0) + array
        macro += array
    vectors["i(vmacro)"] = -macro
    return raw.Plot("synthetic", "Transient Analysis", False, list(vectors), vectors)


def test_energy_per_read_has_the_known_answer():
    # 100 uA at 1.8 V for a 10 ns cycle is 1.8 pJ; the slices draw three times the registers.
    currents = {("a", "registers"): 100e-6, ("a", "slices"): 300e-6, ("b", "output_latches"): 50e-6}
    found = breakdown.energies(plot_with(currents), PROGRAM, PROGRAM["lone_reads"])
    assert found["a"]["registers"] == pytest.approx(1.8, rel=0.01)
    assert found["a"]["slices"] == pytest.approx(5.4, rel=0.01)
    assert found["a"]["timer"] == pytest.approx(0.0, abs=1e-9)
    assert found["a"]["whole macro"] == pytest.approx(7.2, rel=0.01)
    assert found["b"]["output_latches"] == pytest.approx(0.9, rel=0.01)
    assert found["b"]["registers"] == pytest.approx(0.0, abs=1e-9)


def test_ports_are_not_swapped():
    found = breakdown.energies(plot_with({("a", "timer"): 200e-6, ("b", "timer"): 20e-6}), PROGRAM,
                                 PROGRAM["lone_reads"])
    assert found["a"]["timer"] == pytest.approx(3.6, rel=0.01)
    assert found["b"]["timer"] == pytest.approx(0.36, rel=0.01)


def test_missing_meter_fails():
    plot = plot_with({})
    del plot.vectors["i(v.xdut.xporta.vmeter_timer)"]
    plot.names.remove("i(v.xdut.xporta.vmeter_timer)")
    with pytest.raises(MeasureError, match="vmeter_timer"):
        breakdown.energies(plot, PROGRAM, PROGRAM["lone_reads"])


def test_array_counts_in_the_macro_but_not_in_the_blocks():
    currents = {("a", "slices"): 100e-6, ("a", ARRAY): 50e-6}
    found = breakdown.energies(plot_with(currents), PROGRAM, PROGRAM["lone_reads"])
    assert found["a"][ARRAY] == pytest.approx(0.9, rel=0.01)
    assert found["a"]["whole macro"] == pytest.approx(2.7, rel=0.01)


def test_one_cycle_per_port_is_averaged_over_itself_only():
    # Port A draws 100 uA in cycles 1 and 2; a list naming cycle 1 alone still gives 1.8 pJ.
    found = breakdown.energies(plot_with({("a", "registers"): 100e-6}), PROGRAM, {"a": [1], "b": [3]})
    assert found["a"]["registers"] == pytest.approx(1.8, rel=0.01)
    assert found["b"]["registers"] == pytest.approx(0.0, abs=1e-9)


def test_port_without_cycles_fails():
    with pytest.raises(MeasureError, match="port b"):
        breakdown.energies(plot_with({}), PROGRAM, {"a": [1], "b": []})


# WRITTEN CELLS
def plot_of_cells(levels):
    """Cell nodes that hold one level each from 10 ns on, with the supply at VDD."""
    time = np.linspace(0, 60e-9, 601)
    vectors = {"time": time, "vdd": np.full_like(time, VDD)}
    for node, level in levels.items():
        vectors[node] = np.where(time < 10e-9, VDD - level, level)
    return raw.Plot("synthetic", "Transient Analysis", False, list(vectors), vectors)


def cells_holding(port_words):
    levels = {}
    for address, word in port_words:
        for bit in range(16):
            node = f"xdut.xarray.xr{address >> 1}c{2 * bit + (address & 1)}.q"
            levels[node] = VDD * ((word >> bit) & 1)
    return levels


def test_cell_nodes_follow_the_column_map():
    nodes = breakdown.cell_nodes(PROGRAM)
    assert len(nodes) == 32
    assert nodes[0] == "xdut.xarray.xr2c0.q" and nodes[15] == "xdut.xarray.xr2c30.q"
    assert nodes[16] == "xdut.xarray.xr5c1.q" and nodes[31] == "xdut.xarray.xr5c31.q"


def test_written_cells_pass():
    plot = plot_of_cells(cells_holding([(4, 0x5555), (11, 0xAAAA)]))
    assert breakdown.unwritten_bits(plot, PROGRAM) == []


def test_cell_that_kept_its_old_value_is_named():
    plot = plot_of_cells(cells_holding([(4, 0x5554), (11, 0xAAAA)]))
    assert breakdown.unwritten_bits(plot, PROGRAM) == ["port a cycle 1 word 4 bit 0"]


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises((OSError, raw.RawError)):
        breakdown.report(tmp_path / "energy.raw")
