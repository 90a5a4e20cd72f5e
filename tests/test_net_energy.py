import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("net_energy", ROOT / "scripts" / "net_energy.py")
nets = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(nets)

VDD = 1.8


# SWING
def test_rise_counts_only_the_upward_steps_inside_the_window():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    volts = np.array([1.8, 1.0, 1.8, 0.5, 1.8, 0.0])
    assert nets.rise(time, volts, 0.0, 4.0) == pytest.approx(0.8 + 1.3)
    assert nets.rise(time, volts, 0.0, 2.0) == pytest.approx(0.8)
    assert nets.rise(time, volts[::-1], 0.0, 5.0) == pytest.approx(1.8 + 1.3 + 0.8)


def test_a_falling_edge_alone_takes_nothing():
    time = np.linspace(0.0, 1.0, 11)
    assert nets.rise(time, VDD - time, 0.0, 1.0) == 0.0


# CAPACITANCE
SLICE = """.subckt tiny IN OUT VDD VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
Cw0 OUT VSS 3f
.ends
.subckt top A B VDD VSS
xa A mid VDD VSS tiny
xb mid B VDD VSS tiny
X2 mid B sky130_fd_pr__cap_mim_m3_1 w=3 l=2
.ends
"""
TABLE = {json.dumps(["sky130_fd_pr__nfet_01v8", 0.15, "gate"]): 1e-15,
         json.dumps(["sky130_fd_pr__nfet_01v8", 0.15, "drain"]): 0.5e-15,
         json.dumps(["sky130_fd_pr__pfet_01v8_hvt", 0.15, "gate"]): 2e-15,
         json.dumps(["sky130_fd_pr__pfet_01v8_hvt", 0.15, "drain"]): 0.25e-15,
         json.dumps([nets.MIM, 0]): 10e-15}


def test_capacitance_sums_gates_drains_wires_and_the_mim_through_the_hierarchy(tmp_path):
    path = tmp_path / "tiny.spice"
    path.write_text(SLICE)
    found = nets.devices(nets.subcircuits([path]), "top")
    total = nets.capacitance(found, TABLE)
    gate = 2 * 1e-15 + 1 * 2e-15
    drain = 2 * 0.5e-15 + 1 * 0.25e-15 + 3e-15
    assert total["a"] == pytest.approx(gate)
    assert total["mid"] == pytest.approx(drain + gate + 10e-15)
    assert total["b"] == pytest.approx(drain + 10e-15)
    assert "xa.out" not in total


def test_kit_widths_in_its_micro_scale_read_as_um():
    assert nets.value("1e+06u") == pytest.approx(1.0)
    assert nets.value("150000u") == pytest.approx(0.15)
    assert nets.value("0.5625f") == pytest.approx(0.5625e-15)


# ROWS AND BOUND
def test_each_budget_net_lands_in_its_own_row():
    assert nets.row_of("bla7") == "bitlines"
    assert nets.row_of("xporta.snb15") == "latch nodes"
    assert nets.row_of("xporta.xslice3.xsa_boost") == "boost plate and chain"
    assert nets.row_of("xporta.xslice3.xsa_tail") == "tails"
    assert nets.row_of("xporta.sel1_n") == "SEL_N"
    assert nets.row_of("xporta.xrowdec.freeze") == "wordline, dummy, predecode, freeze"
    assert nets.row_of("xporta.xslice3.sn") == "slice internals"
    assert nets.row_of("xportb.sae") is None


def test_bound_caps_the_bitline_at_its_floor_and_a_latch_node_at_half_a_swing():
    farad = 10e-15
    assert nets.bound("bitlines", farad, 0.9, VDD, 0.3) == pytest.approx(farad * VDD * 0.3)
    assert nets.bound("bitlines", farad, 0.2, VDD, 0.3) == pytest.approx(farad * VDD * 0.2)
    assert nets.bound("latch nodes", farad, 1.0, VDD, 0.3) == pytest.approx(farad * VDD * VDD / 2)
    assert nets.bound("SAE net", farad, 2 * VDD, VDD, 0.3) == pytest.approx(farad * VDD * VDD)
