import math

import numpy as np
import pytest

from tavis_meas import model
from tavis_meas.raw import Plot
from tavis_meas.wave import MeasureError


def plot_of(vectors):
    names = list(vectors)
    return Plot("test", "transient", False, names, {name: np.asarray(value, dtype=float)
                                                     for name, value in vectors.items()})


# FIGURES

def test_figures_are_read_and_other_lines_skipped():
    text = "Circuit: x\ncell_current_ua = 141.5\nnoise\n c_bl_ff = 2.8e1 \n"
    figures = model.parse_figures(text, ["cell_current_ua", "c_bl_ff"])
    assert figures == {"cell_current_ua": 141.5, "c_bl_ff": 28.0}


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="c_sn_ff"):
        model.parse_figures("c_bl_ff = 28\n", ["c_bl_ff", "c_sn_ff"])


@pytest.mark.parametrize("word", ["1.2.3", "nan", "inf", "fF"])
def test_garbled_figure_fails(word):
    with pytest.raises(MeasureError):
        model.parse_figures(f"c_bl_ff = {word}\n", ["c_bl_ff"])


# REACTION FIT

SPLITS = [0.02, 0.04, 0.08, 0.16]


VDD = 1.8


def reactions(tau, common_mode):
    return [common_mode + tau * math.log(VDD / 2 / split) for split in SPLITS]


def test_fit_returns_the_tau_and_common_mode_delay_it_was_made_with():
    tau, common_mode = model.fit_reaction(SPLITS, reactions(30e-12, 120e-12), VDD)
    assert tau == pytest.approx(30e-12, rel=1e-9)
    assert common_mode == pytest.approx(120e-12, rel=1e-9)


def test_fit_tells_tau_from_twice_tau():
    tau, _ = model.fit_reaction(SPLITS, reactions(60e-12, 120e-12), VDD)
    assert tau == pytest.approx(60e-12, rel=1e-9)


def test_fit_does_not_depend_on_the_order_of_the_points():
    times = reactions(45e-12, 80e-12)
    assert model.fit_reaction(SPLITS[::-1], times[::-1], VDD) == pytest.approx(
        model.fit_reaction(SPLITS, times, VDD))


def test_reaction_that_grows_with_the_split_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        model.fit_reaction(SPLITS, reactions(30e-12, 120e-12)[::-1], VDD)


@pytest.mark.parametrize("splits, times", [
    ([0.04], [1e-10]),
    ([0.04, 0.041], [1e-10, 0.99e-10]),
    ([0.04, -0.08], [1e-10, 0.8e-10]),
    ([0.04, 0.08], [1e-10]),
    ([0.04, 0.08], [1e-10, float("nan")]),
])
def test_fit_refuses_too_little_or_bad_data(splits, times):
    with pytest.raises(MeasureError):
        model.fit_reaction(splits, times, VDD)


# EDGES

def test_ramp_time_of_a_straight_falling_edge():
    time = np.linspace(0, 1e-9, 2001)
    plate = np.clip(1.8 - 1.8 * (time - 0.3e-9) / 50e-12, 0, 1.8)
    assert model.ramp_time(time, plate, 0.0, 1.8, "fall") == pytest.approx(50e-12, rel=1e-3)


def test_ramp_time_of_a_rising_edge_is_not_taken_as_a_fall():
    time = np.linspace(0, 1e-9, 2001)
    rising = np.clip(1.8 * (time - 0.3e-9) / 50e-12, 0, 1.8)
    with pytest.raises(MeasureError):
        model.ramp_time(time, rising, 0.0, 1.8, "fall")
    assert model.ramp_time(time, rising, 0.0, 1.8, "rise") == pytest.approx(50e-12, rel=1e-3)


# MUX LAG

def test_mux_lag_returns_the_lag_that_made_the_split():
    split = model.latch_split(5.0, 0.135, 0.08)
    assert model.mux_lag(5.0, 0.135, split) == pytest.approx(0.08, rel=1e-6)
    assert model.mux_lag(5.0, 0.135, model.latch_split(5.0, 0.135, 0.16)) == pytest.approx(
        0.16, rel=1e-6)


def test_latch_split_trails_a_slow_mux_and_follows_a_fast_one():
    assert model.latch_split(5.0, 0.1, 0.0) == pytest.approx(0.5)
    assert model.latch_split(5.0, 0.1, 1e-6) == pytest.approx(0.5 - 5e-6, rel=1e-6)
    # Far behind a slow mux the node has taken slope t^2 / (2 lag).
    assert model.latch_split(5.0, 0.1, 100.0) == pytest.approx(5.0 * 0.01 / 200, rel=1e-3)


@pytest.mark.parametrize("slope, freeze, split", [(5.0, 0.1, 0.6), (5.0, 0.1, 0.0),
                                                  (0.0, 0.1, 0.1), (5.0, -0.1, 0.1)])
def test_mux_lag_refuses_a_split_it_cannot_make(slope, freeze, split):
    with pytest.raises(MeasureError):
        model.mux_lag(slope, freeze, split)


# ACCESS ERROR

@pytest.mark.parametrize("transistor, worse", [({"a": 2.0, "b": 2.5}, "b"),
                                               ({"a": 2.5, "b": 2.0}, "a")])
def test_access_error_picks_the_worse_port_in_both_orders(transistor, worse):
    modelled = {"a": 2.2, "b": 2.2}
    errors, (port, error) = model.access_error(modelled, transistor)
    assert port == worse
    assert error == pytest.approx(12.0)
    assert dict(errors)["b" if worse == "a" else "a"] == pytest.approx(10.0)


def test_access_error_is_taken_against_the_transistors():
    # 2.0 ns modelled against 1.0 ns of transistors is 100 %, not 50 %.
    _, (_, error) = model.access_error({"a": 2.0, "b": 1.0}, {"a": 1.0, "b": 1.0})
    assert error == pytest.approx(100.0)


def test_access_error_needs_both_ports():
    with pytest.raises(MeasureError, match="port b"):
        model.access_error({"a": 2.0}, {"a": 2.0, "b": 2.0})


# BLOCK MEASUREMENTS

def step(time, at, rise=True, vdd=1.8, edge=20e-12):
    ramp = np.clip((time - at) / edge + 0.5, 0, 1)
    return vdd * (ramp if rise else 1 - ramp)


def test_port_timing_of_known_edges():
    time = np.linspace(0, 4e-9, 40001)
    sel = np.where(time < 2.5e-9, step(time, 1.7e-9, False), step(time, 2.55e-9))
    plot = plot_of({"time": time, "vdd": np.full_like(time, 1.8), "clk": step(time, 1e-9),
                    "xport.wlen": step(time, 1.9e-9), "wl0": step(time, 2.15e-9),
                    "xport.sel0_n": sel, "xport.sae": step(time, 2.7e-9),
                    "xport.sn0": np.full_like(time, 1.8),
                    "xport.snb0": 1.8 - 0.12 * np.clip((time - 2.2e-9) / 0.4e-9, 0, 1)})
    timing = model.port_timing(plot)
    assert timing["latch_split"] == pytest.approx(0.12, abs=1e-6)
    assert timing["latch_common"] == pytest.approx(1.74, abs=1e-6)
    assert timing["T_CLK_WLEN"] == pytest.approx(0.9, abs=1e-4)
    assert timing["T_WLEN_WL"] == pytest.approx(0.25, abs=1e-4)
    assert timing["T_WL_SAE"] == pytest.approx(0.55, abs=1e-4)
    assert timing["T_WL_FREEZE"] == pytest.approx(0.4, abs=1e-4)


def test_port_timing_with_sae_before_the_wordline_fails():
    time = np.linspace(0, 4e-9, 40001)
    sel = np.where(time < 2.5e-9, step(time, 1.7e-9, False), step(time, 2.55e-9))
    plot = plot_of({"time": time, "vdd": np.full_like(time, 1.8), "clk": step(time, 1e-9),
                    "xport.wlen": step(time, 1.9e-9), "wl0": step(time, 2.15e-9),
                    "xport.sel0_n": sel, "xport.sae": step(time, 2.0e-9)})
    with pytest.raises(MeasureError, match="order"):
        model.port_timing(plot)


def test_clock_to_q_is_the_last_bit():
    time = np.linspace(0, 4e-9, 40001)
    vectors = {"time": time, "vdd": np.full_like(time, 1.8), "clka": step(time, 1e-9)}
    for bit in range(16):
        vectors[f"qa{bit}"] = step(time, (2.5 + 0.01 * bit) * 1e-9)
    vectors["qa7"] = step(time, 2.8e-9)
    assert model.clock_to_q(plot_of(vectors), "a") == pytest.approx(1.8, abs=1e-4)


def test_clock_to_q_with_a_bit_that_never_rises_fails():
    time = np.linspace(0, 4e-9, 40001)
    vectors = {"time": time, "vdd": np.full_like(time, 1.8), "clka": step(time, 1e-9)}
    for bit in range(16):
        vectors[f"qa{bit}"] = step(time, 2.5e-9)
    vectors["qa3"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="qa3"):
        model.clock_to_q(plot_of(vectors), "a")


def test_slice_timing_of_known_edges():
    time = np.linspace(0, 2e-9, 20001)
    vdd = np.full_like(time, 1.8)
    vectors = {"time": time, "vdd": vdd, "sae": step(time, 0.5e-9)}
    for copy, split in enumerate((0.02, 0.04), start=1):
        vectors[f"sn{copy}"] = vdd.copy()
        vectors[f"snb{copy}"] = np.where(time < 0.6e-9, 1.8 - split, step(time, 0.9e-9, False))
        vectors[f"xo{copy}.qn"] = step(time, (1.0 + 0.1 * copy) * 1e-9, False)
        vectors[f"q{copy}"] = step(time, (1.2 + 0.1 * copy) * 1e-9)
        vectors[f"xs{copy}.tail"] = -0.05 * copy * np.exp(-((time - 0.6e-9) / 30e-12) ** 2)
        vectors[f"xs{copy}.plate"] = np.clip(1.8 - 1.8 * (time - 0.55e-9) / 100e-12, 0, 1.8)
    senses = model.slice_timing(plot_of(vectors), "tail", "plate", copies=2)
    assert [sense["split"] for sense in senses] == pytest.approx([0.02, 0.04])
    assert [sense["common"] for sense in senses] == pytest.approx([1.79, 1.78])
    assert [sense["reaction"] for sense in senses] == pytest.approx([0.6e-9, 0.7e-9], abs=1e-13)
    assert [sense["output"] for sense in senses] == pytest.approx([0.2e-9, 0.2e-9], abs=1e-13)
    assert [sense["tail_min"] for sense in senses] == pytest.approx([-0.05, -0.10], abs=1e-4)
    assert [sense["plate_edge"] for sense in senses] == pytest.approx([100e-12] * 2, rel=1e-3)


def test_plate_edge_of_a_partial_swing_is_scaled_to_the_full_swing():
    # The plate falls from 1.8 to 0.6 V in 50 ps and is restored, so its slope is that of a
    # full 1.8 V ramp in 75 ps.
    time = np.linspace(0, 2e-9, 20001)
    plate = np.clip(1.8 - 1.2 * (time - 0.6e-9) / 50e-12, 0.6, 1.8)
    plate = np.where(time > 0.9e-9, 1.8, plate)
    assert model.plate_edge(time, plate, 1.8, 0.5e-9) == pytest.approx(75e-12, rel=1e-3)
    slower = np.clip(1.8 - 1.2 * (time - 0.6e-9) / 100e-12, 0.6, 1.8)
    assert model.plate_edge(time, slower, 1.8, 0.5e-9) == pytest.approx(150e-12, rel=1e-3)


def test_plate_that_hardly_falls_fails():
    time = np.linspace(0, 2e-9, 2001)
    plate = np.clip(1.8 - 0.6 * (time - 0.6e-9) / 50e-12, 1.2, 1.8)
    with pytest.raises(model.MeasureError, match="plate falls only"):
        model.plate_edge(time, plate, 1.8, 0.5e-9)


def test_missing_vector_fails():
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(KeyError):
        model.slice_timing(plot_of({"time": time, "vdd": np.full_like(time, 1.8),
                                    "sae": step(time, 0.5e-9)}), "tail", "plate", copies=1)


# PROBE COPY OF THE SLICE

EXTRACTED = """* the cells
.subckt tavis_slice BL0 BLB0 BL1 BLB1 PCH_N SEL0_N SEL1_N SAE
+ SN SNB VDD VSS
X1 SN SNB xsa_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X4 xsa_tail xsa_boost sky130_fd_pr__cap_mim_m3_1 l=3 w=2
.ends
.subckt tavis_timer CLK VDD VSS
.ends
"""

SCHEMATIC = """.subckt tavis_sa SN SNB SAE PCH_N VDD VSS
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XC1 tail boost sky130_fd_pr__cap_mim_m3_1 w=3 l=2
.ends tavis_sa
.subckt tavis_slice BL0 BLB0 BL1 BLB1 PCH_N SEL0_N SEL1_N SAE SN SNB VDD VSS
xsa SN SNB SAE PCH_N VDD VSS tavis_sa
.ends tavis_slice
"""


def test_probe_of_the_extracted_slice_exports_tail_and_plate():
    assert model.tail_nets(EXTRACTED) == ("xsa_tail", "xsa_boost")
    probe = model.probe_slice(EXTRACTED)
    lines = probe.strip().splitlines()
    assert lines[0].split() == [".subckt", "tavis_slice_probe", "BL0", "BLB0", "BL1", "BLB1",
                                "PCH_N", "SEL0_N", "SEL1_N", "SAE", "SN", "SNB", "VDD", "VSS",
                                "xsa_tail", "xsa_boost"]
    assert lines[-1] == ".ends tavis_slice_probe"
    assert "tavis_timer" not in probe
    assert "X4 xsa_tail xsa_boost" in probe


def test_probe_of_the_schematic_slice_exports_through_the_amplifier():
    assert model.tail_nets(SCHEMATIC) == ("xsa.tail", "xsa.boost")
    probe = model.probe_slice(SCHEMATIC)
    assert ".subckt tavis_sa_probe SN SNB SAE PCH_N VDD VSS tail boost" in probe
    assert ".subckt tavis_slice_probe BL0 BLB0 BL1 BLB1 PCH_N SEL0_N SEL1_N SAE SN SNB VDD VSS TAIL PLATE" in probe
    assert "xsa SN SNB SAE PCH_N VDD VSS TAIL PLATE tavis_sa_probe" in probe
    assert probe.count(".ends tavis_sa_probe") == 1 and probe.count(".ends tavis_slice_probe") == 1


def test_slice_without_a_tail_net_fails():
    with pytest.raises(MeasureError):
        model.tail_nets(EXTRACTED.replace("xsa_tail", "net7"))
    with pytest.raises(MeasureError):
        model.probe_slice(".subckt tavis_timer CLK\n.ends\n")


# PARAMETERS

def test_parameters_are_written_one_a_line():
    text = model.sv_parameters({"TAU": 0.0412, "C_BL": 2.8e-14})
    assert text == "    .TAU(0.0412),\n    .C_BL(2.8e-14)\n"


def test_non_finite_parameter_fails():
    with pytest.raises(MeasureError, match="TAU"):
        model.sv_parameters({"TAU": float("nan")})


# TAIL DIP

def test_tail_dip_tends_to_the_divider_for_a_slow_restore():
    dip = model.tail_dip(14e-15, 16e-15, 1e-9, 50e-12, 1.8)
    assert dip == pytest.approx(-1.8 * 14 / 30, rel=1e-3)


def test_tail_dip_tends_to_the_coupled_current_over_g_for_a_fast_restore():
    dip = model.tail_dip(14e-15, 16e-15, 50e-3, 200e-12, 1.8)
    assert dip == pytest.approx(-14e-15 * 1.8 / 200e-12 / 50e-3, rel=1e-6)
    # Twice the conductance, half the dip.
    assert model.tail_dip(14e-15, 16e-15, 100e-3, 200e-12, 1.8) == pytest.approx(dip / 2, rel=1e-6)


def sweep_cases(scale):
    cases = []
    for coupling, conductance, edge in ((14e-15, 3.5e-3, 200e-12), (56e-15, 3.5e-3, 350e-12),
                                        (14e-15, 1.2e-3, 210e-12), (56e-15, 1.2e-3, 380e-12)):
        cases.append({"coupling": coupling, "tail": 16e-15, "conductance": conductance,
                      "edge": edge, "vdd": 1.98,
                      "measured": model.tail_dip(coupling, 16e-15, scale * conductance, edge, 1.98)})
    return cases


@pytest.mark.parametrize("scale", [0.7, 1.4, 3.0])
def test_conductance_scale_is_recovered(scale):
    assert model.fit_conductance_scale(sweep_cases(scale)) == pytest.approx(scale, rel=1e-4)


def test_conductance_scale_out_of_range_fails():
    cases = sweep_cases(1.0)
    for case in cases:
        case["measured"] = -5.0
    with pytest.raises(MeasureError):
        model.fit_conductance_scale(cases)
    cases[0]["measured"] = 0.01
    with pytest.raises(MeasureError, match="below ground"):
        model.fit_conductance_scale(cases)
    with pytest.raises(MeasureError):
        model.fit_conductance_scale([])
