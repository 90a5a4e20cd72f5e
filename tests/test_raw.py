import math

import numpy as np
import pytest

from tavis_meas import raw, wave
from tavis_meas.raw import RawError

FORMATS = ("binary", "ascii")
TAU = 1e-6
POINTS = 311


@pytest.fixture(scope="module")
def plots(rc_raw_files):
    return {kind: raw.read(path) for kind, path in rc_raw_files.items()}


# GOOD FILES

@pytest.mark.parametrize("kind", FORMATS)
def test_names_and_lengths(plots, kind):
    plot = plots[kind]
    assert plot.plotname == "Transient Analysis"
    assert not plot.complex
    assert plot.names == ["time", "in", "out", "i(vin)"]
    assert "v(out)" in plot and "vin#branch" in plot and "v(nowhere)" not in plot
    for name in plot.names:
        assert len(plot[name]) == POINTS
    assert plot.scale is plot["time"]
    assert plot["time"][-1] == pytest.approx(3e-6)
    assert np.all(np.diff(plot["time"]) > 0)


@pytest.mark.parametrize("kind", FORMATS)
def test_rc_step_at_tau(plots, kind):
    plot = plots[kind]
    assert wave.value_at(plot["time"], plot["out"], TAU) == pytest.approx(1 - math.exp(-1), abs=1e-3)
    assert wave.value_at(plot["time"], plot["i(vin)"], TAU) == \
        pytest.approx(-math.exp(-1) * 1e-3, abs=2e-6)
    assert np.all(plot["in"] == 1.0)


def test_binary_and_ascii_agree(plots):
    for name in plots["binary"].names:
        assert np.allclose(plots["binary"][name], plots["ascii"][name], rtol=1e-12, atol=0)


def test_plot_by_name(rc_raw_files):
    assert raw.read(rc_raw_files["binary"], plotname="transient").plotname == "Transient Analysis"
    with pytest.raises(RawError):
        raw.read(rc_raw_files["binary"], plotname="ac")
    with pytest.raises(KeyError):
        raw.read(rc_raw_files["binary"])["v(nowhere)"]


# BAD FILES

def test_missing_file_raises(tmp_path):
    with pytest.raises(RawError):
        raw.read(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError):
        raw.read(path)


@pytest.mark.parametrize("kind", FORMATS)
def test_truncated_file_raises(rc_raw_files, tmp_path, kind):
    data = rc_raw_files[kind].read_bytes()
    path = tmp_path / "half.raw"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(RawError):
        raw.read(path)


@pytest.mark.parametrize("kind", FORMATS)
@pytest.mark.parametrize("good, bad", [
    (b"No. Points: 311", b"No. Points: 3x1"),
    (b"No. Points: 311", b"No. Points: 31"),
    (b"No. Points: 311", b"No. Points: 622"),
    (b"No. Variables: 4", b"No. Variables: four"),
    (b"No. Variables: 4", b"No. Variables: 3"),
])
def test_garbled_header_number_raises(rc_raw_files, tmp_path, kind, good, bad):
    data = rc_raw_files[kind].read_bytes()
    assert data.count(good) == 1
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(good, bad))
    with pytest.raises(RawError):
        raw.read(path)
