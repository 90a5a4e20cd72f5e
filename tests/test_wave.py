import numpy as np
import pytest

from tavis_meas import wave
from tavis_meas.wave import MeasureError

NS = 1e-9
PS = 1e-12
VDD = 1.8
HALF = VDD / 2
RAMP = 0.1 * NS

TIME = np.linspace(0, 3 * NS, 431)  # 6.98 ps steps, off the edge times


def pulse(rise, fall, start_high=False):
    """Full-swing pulse whose 50 % points are at rise and fall."""
    low, high = (VDD, 0.0) if start_high else (0.0, VDD)
    corners = [0.0, rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2, 3 * NS]
    return np.interp(TIME, corners, [low, low, high, high, low, low])


def clock(cycles=5):
    """Clock whose 50 % points rise at 0.5 + k ns and fall at 1.0 + k ns."""
    corners, levels = [0.0], [0.0]
    for k in range(cycles):
        for edge, before, after in ((k + 0.5, 0.0, VDD), (k + 1.0, VDD, 0.0)):
            corners += [edge * NS - RAMP / 2, edge * NS + RAMP / 2]
            levels += [before, after]
    time = np.linspace(0, (cycles + 0.5) * NS, 787)
    return time, np.interp(time, corners, levels)


TRIGGER = pulse(1.00 * NS, 2.00 * NS)
TARGET = pulse(1.37 * NS, 2.50 * NS, start_high=True)


def measured_delay(time=TIME, trigger_edge="rise", target_edge="fall"):
    return wave.delay(time, TRIGGER, HALF, trigger_edge, TARGET, HALF, target_edge)


def wrong_or_raises(measure, expected):
    try:
        value = measure()
    except MeasureError:
        return True
    return abs(value - expected) > 1 * PS


# DELAY

def test_delay_of_known_ramps():
    assert measured_delay() == pytest.approx(0.37 * NS, abs=1 * PS)


def test_delay_wrong_edge_differs():
    assert wrong_or_raises(lambda: measured_delay(target_edge="rise"), 0.37 * NS)
    assert wrong_or_raises(lambda: measured_delay(trigger_edge="fall"), 0.37 * NS)
    assert wrong_or_raises(lambda: measured_delay(trigger_edge="fall", target_edge="rise"),
                           0.37 * NS)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_delay_time_base_error_misses(scale):
    assert wrong_or_raises(lambda: measured_delay(time=TIME * scale), 0.37 * NS)


def test_delay_never_crossing_raises():
    with pytest.raises(MeasureError):
        wave.delay(TIME, TRIGGER, HALF, "rise", np.zeros_like(TIME), HALF, "fall")
    with pytest.raises(MeasureError):
        wave.delay(TIME, TRIGGER, HALF, "rise", TARGET, VDD * 1.01, "rise")


# CROSSINGS

def test_crossings_in_window():
    time, values = clock()
    assert wave.crossings(time, values, HALF, "rise") == pytest.approx(
        np.array([0.5, 1.5, 2.5, 3.5, 4.5]) * NS, abs=1 * PS)
    assert wave.crossings(time, values, HALF, "rise", after=1 * NS, before=3 * NS) == \
        pytest.approx([1.5 * NS, 2.5 * NS], abs=1 * PS)
    assert wave.crossings(time, values, HALF, "fall", after=1.2 * NS, before=3.2 * NS) == \
        pytest.approx([2.0 * NS, 3.0 * NS], abs=1 * PS)
    assert len(wave.crossings(time, values, HALF, "either", after=1.2 * NS, before=3.2 * NS)) == 4


def test_cross_nth_and_last():
    time, values = clock()
    assert wave.cross(time, values, HALF, "rise", n=2) == pytest.approx(1.5 * NS, abs=1 * PS)
    assert wave.cross(time, values, HALF, "fall", n=2, after=1.2 * NS) == \
        pytest.approx(3.0 * NS, abs=1 * PS)
    assert wave.cross(time, values, HALF, "rise", last=True) == pytest.approx(4.5 * NS, abs=1 * PS)
    assert wave.cross(time, values, HALF, "rise", last=True, before=3 * NS) == \
        pytest.approx(2.5 * NS, abs=1 * PS)


def test_cross_missing_raises():
    time, values = clock()
    with pytest.raises(MeasureError):
        wave.cross(time, values, HALF, "rise", n=6)
    with pytest.raises(MeasureError):
        wave.cross(time, values, HALF, "rise", last=True, after=4.6 * NS)
    with pytest.raises(MeasureError):
        wave.cross(time, np.full_like(time, 0.2), HALF, "either")
    with pytest.raises(ValueError):
        wave.cross(time, values, HALF, "rise", n=0)
    with pytest.raises(ValueError):
        wave.cross(time, values, HALF, "up")


# INTEGRAL AND SAMPLES

def test_integral_of_known_waveform():
    # 2 mW flat for 3 ns, then a ramp from 0 to 4 mW over 2 ns
    time = np.array([0, 3, 3.001, 5.001]) * NS
    power = np.array([2e-3, 2e-3, 0.0, 4e-3])
    assert wave.integral(time, power, 0, 3 * NS) == pytest.approx(6e-12, rel=1e-9)
    assert wave.integral(time, power, 3.001 * NS, 4.001 * NS) == pytest.approx(1e-12, rel=1e-9)
    assert wave.integral(time, power, 1 * NS, 2 * NS) == pytest.approx(2e-12, rel=1e-9)


def test_value_at_and_maximum():
    assert wave.value_at(TIME, TRIGGER, 1.0 * NS) == pytest.approx(HALF)
    assert wave.maximum(TIME, TARGET, 1.5 * NS, 2.4 * NS) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        wave.value_at(TIME, TRIGGER, 4 * NS)
