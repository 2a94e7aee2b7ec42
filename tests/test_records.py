import numpy as np
import pytest

from adfbamp_sim import records
from adfbamp_sim.measure import MeasureError


def ramp(rate, start, low, high, stop=100e-6, step=1e-8):
    """out held at low, then moving at rate from start until it reaches high."""
    time = np.arange(0, stop, step)
    out = np.clip(low + rate * np.clip(time - start, 0, None), min(low, high), max(low, high))
    return time, out


@pytest.mark.parametrize("rate", [50e3, 20e3])
def test_slew_of_a_known_rising_ramp(rate):
    time, out = ramp(rate, 10e-6, 0.8, 1.0)
    assert records.slew(time, out, 5e-6, 100e-6, 0.8, 1.0) == pytest.approx(rate, rel=1e-3)


def test_slew_of_a_falling_ramp_is_negative():
    time, out = ramp(-40e3, 10e-6, 1.0, 0.8)
    assert records.slew(time, out, 5e-6, 100e-6, 1.0, 0.8) == pytest.approx(-40e3, rel=1e-3)


def test_slew_that_never_arrives_fails():
    time, out = ramp(50e3, 10e-6, 0.8, 0.85)
    with pytest.raises(MeasureError, match="does not pass"):
        records.slew(time, out, 5e-6, 100e-6, 0.8, 1.0)


def test_slew_of_a_window_that_starts_past_the_level_fails():
    time, out = ramp(50e3, 10e-6, 0.8, 1.0)
    with pytest.raises(MeasureError):
        records.slew(time, out, 50e-6, 100e-6, 0.8, 1.0)


def test_step_points_are_centred():
    points = records.step_points(0.2)
    assert points[0] == (0, pytest.approx(0.8))
    assert points[2][1] == pytest.approx(1.0)
    assert points[-1][1] == pytest.approx(0.8)


def test_tracking_of_a_known_error():
    time = np.linspace(0, 1e-3, 2001)
    inp = 0.9 + 0.05 * np.sin(2 * np.pi * 1e3 * time)
    out = inp + 1e-3 * np.sin(2 * np.pi * 2e3 * time)
    largest, rms = records.tracking(time, inp, out, 0)
    assert largest == pytest.approx(1e-3, rel=1e-3)
    assert rms == pytest.approx(1e-3 / np.sqrt(2), rel=1e-2)
    with pytest.raises(MeasureError):
        records.tracking(time, inp, out, 2e-3)


def test_missing_parameter_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(records.verilator, "build", lambda folder: tmp_path / "binary")
    assert records.main(["--params", str(tmp_path), "--out", str(tmp_path / "r.txt")]) == 1
    assert "tt_light.txt" in capsys.readouterr().err
