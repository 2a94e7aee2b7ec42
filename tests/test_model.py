import cmath
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

from adfbamp_sim import verilator
from adfbamp_sim.measure import MeasureError, settle_time

SLEW_EDGES = (200e-6, 300e-6)  # fall, rise
SLEW_STOP = 360e-6


# COMMON

@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    return verilator.build(tmp_path_factory.mktemp("model"))


def parameters(name, **changes):
    values = {}
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = line.split()
            values[key] = float(value)
    values.update(changes)
    return values


def formula(frequency, values):
    """T(s) of the model's equations."""
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * values["f0"]
    return (values["a0"] * (1 - s / (2 * math.pi * values["fz"]))
            / ((1 + s / (2 * math.pi * values["fp1"])) * (1 + s / (values["q"] * w0) + (s / w0) ** 2)))


def unity_of_formula(values, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(formula(middle, values)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_error(measured, expected):
    return math.degrees(cmath.phase(measured / expected))


def write_samples(path, time, inn, out):
    lines = ["t inp inn out"]
    lines += [f"{t:.12e} 0.9 {a:.12e} {b:.12e}" for t, a, b in zip(time, inn, out)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def synthetic_loop(path, gain, frequency=250e3, per_period=200, periods=5):
    """Samples of a loop with a known T: out = -T inn, on a DC level."""
    time = 60e-6 + np.arange(per_period * periods + 1) / (per_period * frequency)
    w = 2 * math.pi * frequency
    inn = 0.9 + 1e-3 * np.sin(w * time + 0.3)
    out = 0.9 + 1e-3 * abs(gain) * np.sin(w * time + 0.3 + cmath.phase(-gain))
    return write_samples(path, time, inn, out)


def run_binary(binary, *plusargs):
    return subprocess.run([str(binary), *plusargs], capture_output=True, text=True, timeout=60)


# PHASOR FIT

def test_phasor_of_known_sine():
    frequency = 123e3
    time = np.arange(997) * 37e-9
    values = 0.9 + 2e-3 * np.cos(2 * math.pi * frequency * time + math.radians(37))
    found = verilator.phasor(time, values, frequency)
    assert abs(found) == pytest.approx(2e-3, rel=1e-9)
    assert math.degrees(cmath.phase(found)) == pytest.approx(37, abs=1e-6)


def test_phasor_of_sine_lags_cosine_by_90_degrees():
    frequency = 50e3
    time = np.arange(1000) * 100e-9
    found = verilator.phasor(time, np.sin(2 * math.pi * frequency * time), frequency)
    assert math.degrees(cmath.phase(found)) == pytest.approx(-90, abs=1e-6)


@pytest.mark.parametrize("gain", [2.5 * cmath.exp(-1j * math.radians(120)),
                                  0.4 * cmath.exp(-1j * math.radians(200))],
                         ids=["above_unity", "below_unity"])
def test_loop_gain_from_samples(tmp_path, gain):
    found = verilator.loop_from_samples(synthetic_loop(tmp_path / "samples.txt", gain), 250e3)
    assert abs(found) == pytest.approx(abs(gain), rel=1e-6)
    assert phase_error(found, gain) == pytest.approx(0, abs=1e-4)


def test_empty_samples_fail(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        verilator.loop_from_samples(path, 250e3)


def test_garbled_samples_fail(tmp_path):
    path = synthetic_loop(tmp_path / "samples.txt", 2.0)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0] + " 0.9x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        verilator.loop_from_samples(path, 250e3)


def test_samples_without_inn_fail(tmp_path):
    path = synthetic_loop(tmp_path / "samples.txt", 2.0)
    text = path.read_text().replace("t inp inn out", "t inp vin out", 1)
    path.write_text(text)
    with pytest.raises(MeasureError, match="inn"):
        verilator.loop_from_samples(path, 250e3)


def test_too_few_samples_a_period_fail(tmp_path):
    path = synthetic_loop(tmp_path / "samples.txt", 2.0, per_period=8, periods=20)
    with pytest.raises(MeasureError, match="samples a period"):
        verilator.loop_from_samples(path, 250e3)


def test_record_of_broken_periods_fails(tmp_path):
    path = synthetic_loop(tmp_path / "samples.txt", 2.0)
    with pytest.raises(MeasureError, match="whole number"):
        verilator.loop_from_samples(path, 1.3 * 250e3)


# LOOP GAIN OF THE MODEL

def test_one_pole_crossing_and_margin(binary):
    values = parameters("model_one_pole.txt")
    unity, margin = verilator.crossing(binary, values, 100e3, 1e6)
    assert unity == pytest.approx(values["a0"] * values["fp1"], rel=0.01)
    expected = unity_of_formula(values, 100e3, 1e6)
    assert unity == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(180 + math.degrees(cmath.phase(formula(expected, values))), abs=0.5)


@pytest.mark.parametrize("bracket", [(240e3, 10e6), (10e3, 260e3)], ids=["low_end", "high_end"])
def test_crossing_near_either_end_of_the_bracket(binary, bracket):
    values = parameters("model_one_pole.txt")
    unity, _ = verilator.crossing(binary, values, *bracket)
    assert unity == pytest.approx(unity_of_formula(values, 100e3, 1e6), rel=2e-3)


@pytest.mark.parametrize("bracket", [(1e6, 100e3), (10e3, 100e3), (1e6, 10e6)],
                         ids=["reversed", "below", "above"])
def test_bracket_without_the_crossing_fails(binary, bracket):
    with pytest.raises(verilator.ModelError):
        verilator.crossing(binary, parameters("model_one_pole.txt"), *bracket)


@pytest.mark.parametrize("frequency", [100e3, 400e3, 1e6])
def test_pair_near_the_crossing_follows_the_formula(binary, frequency):
    values = parameters("model_pair.txt")
    assert values["f0"] == pytest.approx(2.5 * values["a0"] * values["fp1"])
    measured = verilator.loop_gain(binary, values, frequency)
    expected = formula(frequency, values)
    assert abs(measured) == pytest.approx(abs(expected), rel=0.01)
    assert phase_error(measured, expected) == pytest.approx(0, abs=0.5)


# The limit is 0.5 deg. An explicit step lags by about w STEP / 2 for each of the three integrators,
# near 0.5 deg at 1 MHz, while the trapezoidal rule stays within 0.001 deg, so 0.05 deg tells them apart.
def test_integration_phase_error_at_1mhz(binary):
    values = parameters("model_pair.txt")
    measured = verilator.loop_gain(binary, values, 1e6)
    assert abs(phase_error(measured, formula(1e6, values))) < 0.05


def test_loop_gain_of_a_failed_run_fails(binary):
    with pytest.raises(verilator.ModelError, match="exit"):
        verilator.loop_gain(binary, CASES / "model_bad_missing_key.txt", 250e3)


def test_loop_gain_with_too_few_samples_a_period_fails(binary):
    with pytest.raises(MeasureError, match="samples a period"):
        verilator.loop_gain(binary, parameters("model_one_pole.txt"), 250e3, samples=8)


# TESTBENCH RECORDS

def test_loop_record_and_injection(binary, tmp_path):
    frequency, settle, amplitude = 250e3, 10e-6, 2e-3
    samples = tmp_path / "samples.txt"
    result = run_binary(binary, f"+adfbamp_params={CASES / 'model_one_pole.txt'}", "+mode=loop",
                        f"+freq={frequency}", f"+settle={settle}", f"+amp={amplitude}",
                        "+periods=3", "+runin=2", f"+samples={samples}")
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(samples, skiprows=1)
    time, inn, out = data[:, 0], data[:, 2], data[:, 3]
    assert time[0] == pytest.approx(settle + 2 / frequency, abs=1e-12)
    assert time[-1] == pytest.approx(settle + 5 / frequency, abs=1e-12)
    assert np.allclose(np.diff(time), 1e-9, rtol=1e-6)
    # inn of each step carries the out of the step before
    injection = amplitude * np.sin(2 * math.pi * frequency * (time[1:] - settle))
    assert np.allclose(inn[1:] - out[:-1], injection, rtol=0, atol=1e-10)


def test_pwl_input_follows_its_points(binary):
    points = [(2e-6, 0.8), (12e-6, 1.0)]
    time, inp, _ = verilator.pwl_run(binary, parameters("model_one_pole.txt"), points, 20e-6, every=5)
    assert np.allclose(np.diff(time), 5e-9, rtol=1e-6)
    assert inp[np.searchsorted(time, 1e-6)] == pytest.approx(0.8)
    assert inp[np.searchsorted(time, 7e-6)] == pytest.approx(0.9)
    assert inp[-1] == pytest.approx(1.0)


# LARGE SIGNAL

def slope(time, out, start, low, high):
    """Rate of out over the middle 60% of the first transition between low and high after start."""
    margin = 0.2 * (high - low)
    inside = np.flatnonzero((time > start) & (out > low + margin) & (out < high - margin))
    assert inside.size > 50, "transition too short to fit"
    breaks = np.flatnonzero(np.diff(inside) > 1)
    held = inside[:breaks[0] + 1] if breaks.size else inside
    return np.polyfit(time[held], out[held], 1)[0]


@pytest.mark.parametrize("name", ["model_slew.txt", "model_slew_swapped.txt"])
def test_slew_rates(binary, name):
    values = parameters(name)
    points = np.loadtxt(CASES / "model_slew.pwl")
    time, inp, out = verilator.pwl_run(binary, values, points, SLEW_STOP, every=10)
    assert inp[np.searchsorted(time, SLEW_EDGES[0] + 1e-6)] == pytest.approx(0.6)
    load = values["cload"] + values["cout"]
    falling = slope(time, out, SLEW_EDGES[0], 0.6, 0.9)
    rising = slope(time, out, SLEW_EDGES[1], 0.6, 0.9)
    assert falling == pytest.approx(-values["isink"] / load, rel=0.02)
    assert rising == pytest.approx(values["irise"] / load, rel=0.02)


# ilim is raised so that the pair's tanh stays linear at the 9 mV error of a0 = 100.
@pytest.mark.parametrize("a0, fp1", [(1e5, 2.5), (100, 2.5e3)])
def test_closed_loop_settles_to_its_gain(binary, a0, fp1):
    values = parameters("model_one_pole.txt", a0=a0, fp1=fp1, ilim=25e-6)
    time, inp, out = verilator.pwl_run(binary, values, [(0, 0.9)], 100e-6, every=10)
    final = 0.9 * a0 / (1 + a0)
    settle_time(time, out, 50e-6, time[-1], final, 0.02e-3, "closed loop")
    assert abs(out[-1] - final) < 0.02e-3
    if a0 >= 1e5:
        assert abs(out[-1] - 0.9) < 0.1e-3
    else:
        assert abs(out[-1] - 0.9) > 8e-3


def test_output_starts_from_zero(binary):
    time, _, out = verilator.pwl_run(binary, parameters("model_one_pole.txt"), [(0, 0.9)], 2e-6,
                                     every=1)
    assert time[0] == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert 0 <= out[0] < 1e-3
    assert np.all(np.diff(out) >= 0)


# PARAMETER FILE

@pytest.mark.parametrize("name", sorted(path.name for path in CASES.glob("model_bad_*.txt")))
def test_bad_parameter_file_stops_the_model(binary, tmp_path, name):
    result = run_binary(binary, f"+adfbamp_params={CASES / name}", "+mode=pwl",
                        f"+pwl={CASES / 'model_slew.pwl'}", "+stop=1e-6",
                        f"+samples={tmp_path / 'samples.txt'}")
    assert result.returncode != 0
    assert "adfbamp:" in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_model(binary, tmp_path):
    result = run_binary(binary, f"+adfbamp_params={tmp_path / 'none.txt'}", "+mode=pwl",
                        f"+pwl={CASES / 'model_slew.pwl'}", "+stop=1e-6",
                        f"+samples={tmp_path / 'samples.txt'}")
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr


def test_missing_parameter_plusarg_stops_the_model(binary, tmp_path):
    result = run_binary(binary, "+mode=pwl", f"+pwl={CASES / 'model_slew.pwl'}", "+stop=1e-6",
                        f"+samples={tmp_path / 'samples.txt'}")
    assert result.returncode != 0
    assert "+adfbamp_params" in result.stdout + result.stderr


@pytest.mark.parametrize("change", [{"a0": 1.01}, {"q": 49.0}, {"fz": 10e3}],
                         ids=["a0_above_1", "q_under_50", "zero_below_the_pair"])
def test_parameters_inside_their_range_run(binary, change):
    time, _, _ = verilator.pwl_run(binary, parameters("model_one_pole.txt", **change),
                                   [(0, 0.9)], 1e-6)
    assert time[-1] == pytest.approx(1e-6)


# TESTBENCH PLUSARGS

@pytest.mark.parametrize("plusargs", [
    ["+freq=250e3", "+periods=4"],
    ["+mode=sweep", "+freq=250e3", "+periods=4"],
    ["+mode=loop", "+periods=4"],
    ["+mode=loop", "+freq=250e3x", "+periods=4"],
    ["+mode=loop", "+freq=250e3", "+periods=2.5"],
    ["+mode=loop", "+freq=-250e3", "+periods=4"],
    ["+mode=pwl", "+stop=1e-6"],
    ["+mode=pwl", "+pwl=PWL/model_bad_decreasing.pwl", "+stop=30e-6"],
    ["+mode=pwl", "+pwl=PWL/model_bad_short_line.pwl", "+stop=30e-6"],
    ["+mode=pwl", "+pwl=PWL/none.pwl", "+stop=30e-6"],
    ["+mode=pwl", "+pwl=PWL/model_slew.pwl"],
], ids=["no_mode", "unknown_mode", "no_freq", "garbled_freq", "fractional_periods",
        "negative_freq", "no_pwl", "decreasing_times", "short_line", "missing_pwl", "no_stop"])
def test_bad_testbench_plusargs_stop_it(binary, tmp_path, plusargs):
    plusargs = [text.replace("PWL", str(CASES)) for text in plusargs]
    result = run_binary(binary, f"+adfbamp_params={CASES / 'model_one_pole.txt'}",
                        f"+samples={tmp_path / 'samples.txt'}", *plusargs)
    assert result.returncode != 0
    assert "tb_adfbamp:" in result.stdout + result.stderr


def test_missing_samples_plusarg_stops_the_testbench(binary):
    result = run_binary(binary, f"+adfbamp_params={CASES / 'model_one_pole.txt'}", "+mode=pwl",
                        f"+pwl={CASES / 'model_slew.pwl'}", "+stop=1e-6")
    assert result.returncode != 0
    assert "+samples" in result.stdout + result.stderr


# BUILD

def test_build_failure_raises_with_the_log(tmp_path, monkeypatch):
    broken = tmp_path / "adfbamp.sv"
    broken.write_text("module adfbamp (input real inp, input real inn, output real out);\n"
                      "  localparam real STEP = 1e-9;\n  assign out = ;\nendmodule\n")
    monkeypatch.setattr(verilator, "MODEL", broken)
    with pytest.raises(verilator.ModelError, match="%Error"):
        verilator.build(tmp_path / "build")
