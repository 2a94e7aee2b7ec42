import cmath
import fcntl
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from adfbamp_sim import verilator
from adfbamp_sim.measure import MeasureError, settle_time

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CHAIN = {"light": CASES / "model_chain_light.txt", "heavy": CASES / "model_chain_heavy.txt"}
CIRCUIT = {"light": CASES / "model_tt_light.txt", "heavy": CASES / "model_tt_heavy.txt"}
SLEW_EDGES = (200e-6, 300e-6)  # fall, rise
SLEW_STOP = 360e-6


# COMMON

# Under pytest-xdist every worker would compile the model for itself, at some 45
# CPU-s each. The workers of one run share the folder above their own temporary
# ones, so the first to take the lock builds there and the others use its binary.
# The mark is written only after a build that succeeded, so a failed build is
# tried again by the next worker rather than handed on.
@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    if "PYTEST_XDIST_WORKER" not in os.environ:
        return verilator.build(tmp_path_factory.mktemp("model"))
    shared = tmp_path_factory.getbasetemp().parent / "model"
    shared.mkdir(exist_ok=True)
    with open(shared / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        mark = shared / "built"
        if mark.is_file():
            return Path(mark.read_text().strip())
        built = verilator.build(shared)
        mark.write_text(f"{built}\n")
        return built


def parameters(path, **changes):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = line.split()
            values[key] = float(value)
    values.update(changes)
    return values


def model(files=CHAIN, cload=100e-12, light=None, heavy=None):
    """The model's plusargs as verilator.py takes them, with either range's values changed."""
    chosen = {"light": files["light"], "heavy": files["heavy"], "cload": cload}
    for name, changes in (("light", light), ("heavy", heavy)):
        if changes is not None:
            chosen[name] = parameters(files[name], **changes)
    return chosen


def chain_formula(frequency, values, cload):
    """T of the three-stage chain, written out by hand."""
    s = 2j * math.pi * frequency
    first = values["gm1"] / (values["g_v1"] + s * (values["c_v1"] + values["cc"]))
    second = values["gm2"] / (values["g_v2"] + s * values["c_v2"])
    third = values["gm3"] / (values["g_out"] + s * (values["c_out"] + cload))
    return first * second * third


def network_formula(frequency, v, cload):
    """T = -out/inn of the model's equations, its nodal matrix written out by hand."""
    s = 2j * math.pi * frequency
    stage1_n = (1 - s * v["theta1n"]) / ((1 + s * v["tau1n"]) * (1 + s * v["lag1n"]))
    # Stage 3: M8's gm at once and the sink's behind its pole, which keeps stage 3's lag tau3
    sink_pole = v["gm3"] * v["tau3"] / (v["gm3"] - v["gm8"])
    # nodes v1, v2, out, vf, nr
    y = np.array([
        [v["g_v1"] + s * (v["c_v1"] + v["cc"] + v["cgd2"]), -s * v["cgd2"], 0, -s * v["cc"], 0],
        [v["gm2"] * (1 - s * v["tau2"]) - s * v["cgd2"],
         v["g_v2"] + s * (v["c_v2"] + v["cgd2"] + v["cgd3"]), -s * v["cgd3"], 0, 0],
        [0, v["gm8"] + (v["gm3"] - v["gm8"]) / (1 + s * sink_pole) - s * v["cgd3"],
         v["g_out"] + s * (v["c_out"] + v["cgd3"] + cload), 0, 0],
        [-s * v["cc"], 0, 0, v["g_vf"] + s * (v["c_vf"] + v["cc"]), v["gf"]],
        [0, v["gb"], -v["ga_n"], 0, v["g_nr"] + s * v["c_nr"]]])
    # inn drives v1 alone; inp is held
    node = np.linalg.solve(y, np.array([-v["gm1"] * stage1_n, 0, 0, 0, 0]))
    return -node[2]


def unity_of(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > 1:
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


def model_args(light=CHAIN["light"], heavy=CHAIN["heavy"], cload="100e-12"):
    arguments = []
    if light is not None:
        arguments.append(f"+adfbamp_light={light}")
    if heavy is not None:
        arguments.append(f"+adfbamp_heavy={heavy}")
    if cload is not None:
        arguments.append(f"+adfbamp_cload={cload}")
    return arguments


def pwl_args(tmp_path, stop="1e-6"):
    return ["+mode=pwl", f"+pwl={CASES / 'model_slew.pwl'}", f"+stop={stop}",
            f"+samples={tmp_path / 'samples.txt'}"]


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
    values = parameters(CHAIN["light"])
    unity, margin = verilator.crossing(binary, model(), 100e3, 1e6)
    assert unity == pytest.approx(250e3, rel=0.01)
    expected = unity_of(lambda f: chain_formula(f, values, 100e-12), 100e3, 1e6)
    assert unity == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(
        180 + math.degrees(cmath.phase(chain_formula(expected, values, 100e-12))), abs=0.3)


@pytest.mark.parametrize("bracket", [(240e3, 10e6), (10e3, 260e3)], ids=["low_end", "high_end"])
def test_crossing_near_either_end_of_the_bracket(binary, bracket):
    values = parameters(CHAIN["light"])
    unity, _ = verilator.crossing(binary, model(), *bracket)
    assert unity == pytest.approx(unity_of(lambda f: chain_formula(f, values, 100e-12), 100e3, 1e6),
                                  rel=2e-3)


@pytest.mark.parametrize("bracket", [(1e6, 100e3), (10e3, 100e3), (1e6, 10e6)],
                         ids=["reversed", "below", "above"])
def test_bracket_without_the_crossing_fails(binary, bracket):
    with pytest.raises(verilator.ModelError):
        verilator.crossing(binary, model(), *bracket)


# The output pole falls with the load: 15.9 MHz at 80 pF, 1.27 MHz at 1 nF
@pytest.mark.parametrize("cload", [80e-12, 1e-9])
@pytest.mark.parametrize("frequency", [100e3, 400e3, 1e6])
def test_chain_follows_its_load(binary, cload, frequency):
    values = parameters(CHAIN["light"])
    measured = verilator.loop_gain(binary, model(cload=cload), frequency)
    expected = chain_formula(frequency, values, cload)
    assert abs(measured) == pytest.approx(abs(expected), rel=0.005)
    assert phase_error(measured, expected) == pytest.approx(0, abs=0.3)


# The extracted network of the buffer at tt in both ranges, against its nodal equations, with a
# second stage-1 pole from inn of 17 ns in the heavy range
@pytest.mark.parametrize("heavy, cload", [(0, 100e-12), (0, 330e-12), (1, 330e-12), (1, 1e-9)])
@pytest.mark.parametrize("frequency", [30e3, 150e3, 300e3, 1e6])
def test_network_follows_its_equations(binary, heavy, cload, frequency):
    values = parameters(CIRCUIT["heavy" if heavy else "light"])
    measured = verilator.loop_gain(binary, model(CIRCUIT, cload), frequency, heavy=heavy)
    expected = network_formula(frequency, values, cload)
    assert abs(measured) == pytest.approx(abs(expected), rel=0.01)
    assert phase_error(measured, expected) == pytest.approx(0, abs=0.5)


# Backward Euler lags each pole by w STEP / 2, 0.06 deg at 330 kHz, where a step of 10 ns would lag
# by ten times that.
def test_integration_phase_error_at_the_crossing(binary):
    values = parameters(CHAIN["light"])
    measured = verilator.loop_gain(binary, model(), 330e3)
    assert abs(phase_error(measured, chain_formula(330e3, values, 100e-12))) < 0.15


def test_heavy_selects_its_own_parameters(binary):
    light, _ = verilator.crossing(binary, model(), 100e3, 1e6, heavy=0)
    heavy, _ = verilator.crossing(binary, model(), 50e3, 500e3, heavy=1)
    assert light == pytest.approx(250e3, rel=0.01)
    assert heavy == pytest.approx(125e3, rel=0.01)


def test_loop_gain_of_a_failed_run_fails(binary):
    with pytest.raises(verilator.ModelError, match="exit"):
        verilator.loop_gain(binary, model(light={"gm1": -1e-6}), 250e3)


def test_loop_gain_with_too_few_samples_a_period_fails(binary):
    with pytest.raises(MeasureError, match="samples a period"):
        verilator.loop_gain(binary, model(), 250e3, samples=8)


# TESTBENCH RECORDS

def test_loop_record_and_injection(binary, tmp_path):
    frequency, settle, amplitude = 250e3, 10e-6, 2e-3
    samples = tmp_path / "samples.txt"
    result = run_binary(binary, *model_args(), "+mode=loop", f"+freq={frequency}",
                        f"+settle={settle}", f"+amp={amplitude}", "+periods=3", "+runin=2",
                        f"+samples={samples}")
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
    time, inp, _ = verilator.pwl_run(binary, model(), points, 20e-6, every=5)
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


# Stage 3 made an integrator into 1 nF behind stages 1 and 2 of high gain, so that v2 swings far
# and stage 3's class-AB law sets both edges. Its law is the circuit's in round numbers, with M8's
# gm 0.625 of stage 3's. Stage 1's limits and every current into v1 are a tenth of the circuit's,
# so that the pair stays at its limit through the edge and v1's own conductance draws little. The
# limit out of v1 is the smaller, as in the light range at tt.
SLEW_CHAIN = {"g_v1": 1e-9, "c_v1": 1e-15, "gm2": 1e-3, "gm3": 4e-4, "g_out": 1e-9,
              "ilim_up": 24e-9, "ilim_down": 18e-9,
              "iq": 27.5e-6, "gm8": 250e-6, "m8_slope": 0.05, "ifloor": 8e-6, "ipeak": 200e-6,
              "iknee": 12e-6, "ideep_on": 12e-6, "ifeed": 36e-9, "ifeed_on": 11.5e-6,
              "ipull": 0.8e-6, "ipull_on": 12e-6,
              "iceil": 50e-6, "iceil_raised": 86e-6, "gceil": 1.1e-3, "timer_hold": 7.6e-9,
              "timer_on": 1e-6, "timer_full": 1.7e-6, "timer_top": 5.5e-6}


def slew_run(binary, heavy=0, **changes):
    law = dict(SLEW_CHAIN, **changes)
    chosen = model(cload=1e-9, light=law, heavy=law)
    points = np.loadtxt(CASES / "model_slew.pwl")
    return verilator.pwl_run(binary, chosen, points, SLEW_STOP, every=10, heavy=heavy)


def sink_law(current, law=SLEW_CHAIN):
    rho = law["gm3"] / law["gm8"] - 1
    deep = law.get("ideep", 0.0)
    soft = ((law["ipeak"] - (1 + rho) * law["iq"] - deep)
            * max(0.0, 1 - current / law["iknee"]) ** law.get("knee_power", 1.0))
    deep *= max(0.0, 1 - current / law["ideep_on"]) ** law.get("deep_power", 1.0)
    return max(law["ifloor"], law["iq"] + rho * (law["iq"] - current)) + soft + deep


def test_rising_slew_holds_m8_at_the_ceiling(binary):
    # The rising clamp draws stage 1's limit into v1, with M8 ilim_up / gceil past the ceiling,
    # and the sink is at its floor.
    time, inp, out = slew_run(binary)
    assert inp[np.searchsorted(time, SLEW_EDGES[1] + 1e-6)] == pytest.approx(0.9)
    current = SLEW_CHAIN["iceil"] + SLEW_CHAIN["ilim_up"] / SLEW_CHAIN["gceil"]
    assert slope(time, out, SLEW_EDGES[1], 0.6, 0.9) == pytest.approx(
        (current - SLEW_CHAIN["ifloor"]) / 1e-9, rel=0.02)


# With M8 at 3.8 uA the boost is 106 uA as a straight line, 72 uA as its square and 62 uA as
# that square below a deep boost of 100 uA from 6 uA; a feed rising as its square holds M8 at
# 2.1 uA.
@pytest.mark.parametrize("changes", [{}, {"knee_power": 2.0}, {"feed_power": 2.0},
                                     {"knee_power": 2.0, "ideep": 100e-6, "ideep_on": 6e-6}],
                         ids=["straight", "knee_square", "feed_square", "deep_boost"])
def test_falling_clamp_holds_m8_below_the_knee(binary, changes):
    # The falling clamp feeds stage 1's limit out of v1 back into it, which holds M8 where the feed
    # equals it, ifeed_on (1 - (ilim_down / ifeed)^(1 / feed_power)), and the sink follows its law
    # there.
    law = dict(SLEW_CHAIN, **changes)
    feed_power = law.get("feed_power", 1.0)
    time, inp, out = slew_run(binary, **changes)
    assert inp[np.searchsorted(time, SLEW_EDGES[0] + 1e-6)] == pytest.approx(0.6)
    current = law["ifeed_on"] * (1 - (law["ilim_down"] / law["ifeed"]) ** (1 / feed_power))
    assert slope(time, out, SLEW_EDGES[0], 0.6, 0.9) == pytest.approx(
        -(sink_law(current, law) - current) / 1e-9, rel=0.02)


@pytest.mark.parametrize("changes", [{}, {"ideep": 100e-6, "ideep_on": 6e-6}],
                         ids=["soft", "deep_boost"])
def test_sink_reaches_its_peak_with_a_weak_clamp(binary, changes):
    # A feed short of stage 1's limit cannot hold v1, so M8 turns off and the sink peaks.
    time, _, out = slew_run(binary, ifeed=10e-9, **changes)
    assert slope(time, out, SLEW_EDGES[0], 0.6, 0.9) == pytest.approx(
        -SLEW_CHAIN["ipeak"] / 1e-9, rel=0.02)


def test_heavy_range_raises_the_ceiling_after_its_delay(binary):
    light_time, _, light = slew_run(binary, heavy=0)
    time, _, out = slew_run(binary, heavy=1)
    assert np.array_equal(time, light_time)
    raised = SLEW_CHAIN["iceil_raised"] + SLEW_CHAIN["ilim_up"] / SLEW_CHAIN["gceil"]
    assert slope(time, out, SLEW_EDGES[1] + 2e-6, 0.6, 0.9) == pytest.approx(
        (raised - SLEW_CHAIN["ifloor"]) / 1e-9, rel=0.02)
    # The timer counts up at ilim_up / timer_hold - 1 from the clamp's start, and the raise begins
    # an eighth of its span before timer_on.
    start = np.flatnonzero((time > SLEW_EDGES[1]) & (out > 0.6 + 1e-3))[0]
    rate = SLEW_CHAIN["ilim_up"] / SLEW_CHAIN["timer_hold"] - 1
    delay = (SLEW_CHAIN["timer_on"] - (SLEW_CHAIN["timer_full"] - SLEW_CHAIN["timer_on"]) / 8) / rate
    before = (time > time[start]) & (time < time[start] + 0.8 * delay)
    after = (time > time[start] + 1.5 * delay) & (time < time[start] + 3 * delay)
    assert np.max(np.abs(out[before] - light[before])) < 0.2e-3
    assert np.min(out[after] - light[after]) > 1e-3


# TRACKING CEILING
# The circuit at tt with its present fixed ceiling, 30.9 uA at a gain of 3.63 mA/A. 20 uA
# drawn from out takes M8 to about 38 uA, past it. A track_cut below out never feeds the
# average, which leaves the fixed ceiling alone.
FIXED = {"iceil": 30.9e-6, "iceil_raised": 67.8e-6, "gceil": 3.63e-3}
UNFED = {"track_cut": 0.1}


def held_run(binary, changes, iload, points=((0, 0.9),), stop=200e-6):
    chosen = model(CIRCUIT, 100e-12, light=dict(FIXED, **changes))
    chosen["iload"] = iload
    return verilator.pwl_run(binary, chosen, points, stop, every=100, average=True)


def test_dc_load_moves_the_tracking_ceiling_past_m8(binary):
    time, _, rest, _ = held_run(binary, {}, 0.0)
    time, _, loaded, average = held_run(binary, {}, 20e-6)
    _, _, fixed, _ = held_run(binary, UNFED, 20e-6)
    settled = time > 100e-6
    assert np.max(np.abs(loaded[settled] - rest[settled])) < 0.05e-3
    assert np.min(rest[settled] - fixed[settled]) > 5e-3
    # The average settles at M8's own current, 20 uA / (1 + rho) above iq
    values = parameters(CIRCUIT["light"])
    rho = values["gm3"] / values["gm8"] - 1
    assert average[-1] == pytest.approx(values["iq"] + 20e-6 / (1 + rho), rel=0.02)


def test_average_falls_while_out_is_pinned_near_vdd(binary):
    # inp above the supply pins out at vdd, where M8's law carries milliamperes. The cut copy
    # lets the diode discharge as 1 / t; fed, the average follows M8.
    points = ((0, 0.9), (10e-6, 0.9), (11e-6, 1.9))
    time, _, out, average = held_run(binary, {}, 0.0, points)
    pinned = time > 20e-6
    assert np.min(out[pinned]) > 1.79
    assert np.all(np.diff(average[pinned]) <= 0)
    values = parameters(CIRCUIT["light"])
    late = average[-1]
    assert 1 / late - 1 / average[np.searchsorted(time, 100e-6)] == pytest.approx(
        (time[-1] - time[np.searchsorted(time, 100e-6)]) / (values["track_tau"] * values["iq"]),
        rel=0.02)
    _, _, _, fed = held_run(binary, {"track_cut": 2.5}, 0.0, points)
    assert fed[-1] > 20 * values["iq"]


def test_step_from_rest_meets_the_fixed_ceiling(binary):
    # The chain's tracking ceiling at rest is 1.24 iq, 34 uA, below its fixed 50 uA, so a rising
    # slew holds M8 at the fixed ceiling as it does with the average unfed, until the average
    # has risen by a third.
    time, inp, tracked = slew_run(binary)
    _, _, fixed = slew_run(binary, track_cut=0.1)
    edge = (time > SLEW_EDGES[1]) & (tracked < 0.75)
    assert np.count_nonzero(edge) > 100
    assert np.max(np.abs(tracked[edge] - fixed[edge])) < 0.2e-3
    current = SLEW_CHAIN["iceil"] + SLEW_CHAIN["ilim_up"] / SLEW_CHAIN["gceil"]
    assert slope(time, tracked, SLEW_EDGES[1], 0.6, 0.75) == pytest.approx(
        (current - SLEW_CHAIN["ifloor"]) / 1e-9, rel=0.02)


# The chain's DC loop gain is 100, so out moves by 100/101 of a step on inp.
def test_closed_loop_settles_to_its_gain(binary):
    time, inp, out = verilator.pwl_run(binary, model(), [(0, 0.9), (5e-6, 0.9), (6e-6, 1.0)],
                                       60e-6, every=10)
    final = 0.9 + 0.1 * 100 / 101
    settle_time(time, out, 30e-6, time[-1], final, 0.02e-3, "closed loop")
    assert abs(out[-1] - final) < 0.02e-3
    assert abs(out[-1] - 1.0) > 0.9e-3


# INPUT LOW-PASS
# 30 kOhm and 250 pF behind the 10 kOhm source lag inp by 10 us, ahead of the chain's closed
# loop, which lags by 1 / (2 pi 252.5 kHz).
def two_lags(time, slow, fast):
    return 1 - (slow * math.exp(-time / slow) - fast * math.exp(-time / fast)) / (slow - fast)


@pytest.mark.parametrize("rsource, lag", [(None, 10e-6), (0.0, 7.5e-6), (50e3, 20e-6)],
                         ids=["default_source", "no_source", "large_source"])
def test_input_low_pass_delays_the_step(binary, rsource, lag):
    chosen = model(light={"r_lpf": 30e3, "c_lpf": 250e-12})
    if rsource is not None:
        chosen["rsource"] = rsource
    time, _, out = verilator.pwl_run(binary, chosen, [(0, 0.9), (5e-6, 0.9), (5.001e-6, 1.0)],
                                     5e-6 + 3 * lag, every=10)
    final = 0.9 + 0.1 * 100 / 101
    for after in (0.5 * lag, lag, 2 * lag):
        share = (out[np.searchsorted(time, 5e-6 + after)] - 0.9) / (final - 0.9)
        assert share == pytest.approx(two_lags(after, lag, 1 / (2 * math.pi * 252.5e3)), abs=0.01)


def test_input_low_pass_leaves_the_loop_gain(binary):
    slow = model(light={"r_lpf": 30e3, "c_lpf": 250e-12})
    assert verilator.loop_gain(binary, slow, 250e3) == pytest.approx(
        verilator.loop_gain(binary, model(), 250e3), rel=1e-6)


@pytest.mark.parametrize("rsource, message", [("10k", "is not a number"),
                                              ("-1e3", "must not be negative")])
def test_bad_source_resistance_stops_the_model(binary, tmp_path, rsource, message):
    result = run_binary(binary, *model_args(), f"+adfbamp_rsource={rsource}", *pwl_args(tmp_path))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_output_starts_at_its_operating_point(binary):
    time, _, out = verilator.pwl_run(binary, model(), [(0, 0.9)], 2e-6, every=1)
    assert time[0] == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert np.allclose(out, 0.9, rtol=0, atol=1e-9)


def test_range_change_keeps_out_continuous(binary):
    chosen = model(CIRCUIT, 330e-12)
    time, _, out = verilator.pwl_run(binary, chosen, [(0, 0.9)], 60e-6, every=1, heavy_rise=20e-6,
                                     heavy_fall=40e-6)
    light = parameters(CIRCUIT["light"])["op_out"]
    heavy = parameters(CIRCUIT["heavy"])["op_out"]
    assert abs(np.max(np.abs(np.diff(out)))) < 1e-5
    assert out[np.searchsorted(time, 19e-6)] == pytest.approx(light, abs=2e-6)
    assert out[np.searchsorted(time, 39e-6)] == pytest.approx(heavy, abs=2e-6)
    assert out[-1] == pytest.approx(light, abs=2e-6)


# PARAMETER FILES

def rewritten(tmp_path, source, change):
    """A copy of a parameter file with one line replaced, added or removed."""
    lines = Path(source).read_text().splitlines()
    key, text = change
    kept = [line for line in lines if line.split()[:1] != [key]] if text is None else lines
    if text is not None:
        matches = [k for k, line in enumerate(lines) if line.split()[:1] == [key]]
        if matches:
            kept[matches[0]] = text
        else:
            kept.append(text)
    path = tmp_path / f"bad_{Path(source).name}"
    path.write_text("\n".join(kept) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (("gm2", None), "has no gm2"),
    (("gm2", "gm2 3e-05 1"), "expected 'key value'"),
    (("gm2", "gm2 3e-05x"), "is not a number"),
    (("gm2", "gm2 3e-05e3"), "is not a number"),
    (("gm2", "gm2 inf"), "is not a number"),
    (("gm2", "gm2 0"), "must be positive"),
    (("gm2", "gm2 -3e-05"), "must be positive"),
    (("c_v2", "c_v2 -1e-15"), "must not be negative"),
    (("tau1p", "tau1p 0"), "stage 1's lags must be positive"),
    (("theta1n", None), "has no theta1n"),
    (("lag1p", None), "has no lag1p"),
    (("lag1n", "lag1n -1e-09"), "lag1n = -1e-09 must not be negative"),
    (("ilim_down", "ilim_down 0"), "ilim_down = 0 must be positive"),
    (("ilim", "ilim 1e-05"), "unknown key ilim"),
    (("gm4", "gm4 1e-05"), "unknown key gm4"),
    (("vin", "gm2 1e-04"), "gm2 given twice"),
    (("gm8", "gm8 1e-02"), "must be below gm3"),
    (("m8_slope", "m8_slope 300"), "exceeds weak inversion"),
    (("tau3", "tau3 -1e-9"), "lag must not be negative"),
    (("ipeak", "ipeak 1.5"), "peak sink must exceed"),
    (("iknee", "iknee 2"), "must start below iq"),
    (("iceil", "iceil 0.5"), "ceilings must lie above iq"),
    (("timer_full", "timer_full 1e-07"), "timer's levels must rise"),
    (("r_lpf", None), "has no r_lpf"),
    (("c_lpf", "c_lpf 0"), "c_lpf = 0 must be positive"),
    (("knee_power", "knee_power -1"), "knee_power = -1 must be positive"),
    (("feed_power", None), "has no feed_power"),
    (("ideep", "ideep 1.5"), "peak sink must exceed"),
    (("ideep", "ideep -1e-6"), "ideep = -1e-06 must not be negative"),
    (("ideep_on", "ideep_on 2e-3"), "deep boost must start at or below the knee"),
    (("ipull_on", None), "has no ipull_on"),
    (("pull_power", "pull_power 0"), "pull_power = 0 must be positive"),
    (("track_gain", None), "has no track_gain"),
    (("track_gain", "track_gain 0.9"), "track_gain = 0.9 must exceed 1"),
    (("track_tau", None), "has no track_tau"),
    (("track_cut", "track_cut 0"), "track_cut = 0 must be positive"),
], ids=["missing", "three_words", "garbled", "second_exponent", "infinite", "zero", "negative",
        "negative_capacitance", "no_stage1_lag", "no_stage1_zero", "no_second_pole",
        "negative_second_pole", "no_limit_out_of_v1",
        "single_limit", "unknown", "repeated", "m8_above_stage_3",
        "m8_beyond_weak_inversion",
        "negative_sink_lag", "peak_below_subtraction", "knee_above_iq", "ceiling_below_iq",
        "timer_levels_reversed", "no_lpf_resistance", "no_lpf_capacitance", "negative_knee_power",
        "no_feed_power", "deep_boost_beyond_the_peak", "negative_deep_boost", "deep_boost_above_the_knee",
        "no_pull_onset", "no_pull_power", "no_track_gain", "track_gain_below_1", "no_track_tau",
        "no_track_cut"])
def test_bad_parameter_file_stops_the_model(binary, tmp_path, change, message):
    bad = rewritten(tmp_path, CHAIN["light"], change)
    result = run_binary(binary, *model_args(light=bad), *pwl_args(tmp_path))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_empty_parameter_file_stops_the_model(binary, tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    result = run_binary(binary, *model_args(heavy=empty), *pwl_args(tmp_path))
    assert result.returncode != 0
    assert "has no heavy" in result.stdout + result.stderr


@pytest.mark.parametrize("light, heavy, message", [
    (CHAIN["heavy"], CHAIN["heavy"], "holds the heavy range's parameters, given for the light range"),
    (CHAIN["light"], CHAIN["light"], "holds the light range's parameters, given for the heavy range"),
], ids=["heavy_file_as_light", "light_file_as_heavy"])
def test_parameter_file_of_the_other_range_stops_the_model(binary, tmp_path, light, heavy, message):
    result = run_binary(binary, *model_args(light=light, heavy=heavy), *pwl_args(tmp_path))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


@pytest.mark.parametrize("missing", ["light", "heavy"])
def test_missing_range_file_stops_the_model(binary, tmp_path, missing):
    files = {"light": CHAIN["light"], "heavy": CHAIN["heavy"], missing: tmp_path / "none.txt"}
    result = run_binary(binary, *model_args(**files), *pwl_args(tmp_path))
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr
    absent = {"light": CHAIN["light"], "heavy": CHAIN["heavy"], missing: None}
    result = run_binary(binary, *model_args(**absent), *pwl_args(tmp_path))
    assert result.returncode != 0
    assert f"no +adfbamp_{missing}=PATH" in result.stdout + result.stderr


def test_missing_range_file_of_a_corner_fails(tmp_path):
    (tmp_path / "tt_light.txt").write_text(CHAIN["light"].read_text())
    with pytest.raises(verilator.ModelError, match="tt_heavy.txt"):
        verilator.corner_files(tmp_path, "tt")
    (tmp_path / "tt_heavy.txt").write_text(CHAIN["heavy"].read_text())
    assert set(verilator.corner_files(tmp_path, "tt")) == {"light", "heavy"}


def test_files_of_different_supplies_stop_the_model(binary, tmp_path):
    other = rewritten(tmp_path, CHAIN["heavy"], ("vdd", "vdd 1.62"))
    result = run_binary(binary, *model_args(heavy=other), *pwl_args(tmp_path))
    assert result.returncode != 0
    assert "different supplies" in result.stdout + result.stderr


@pytest.mark.parametrize("cload", ["79e-12", "50e-12", "1.01e-9", "1e-8", "-1e-10", "100p"])
def test_load_outside_the_ranges_is_refused(binary, tmp_path, cload):
    result = run_binary(binary, *model_args(cload=cload), *pwl_args(tmp_path))
    assert result.returncode != 0
    text = result.stdout + result.stderr
    assert "outside 80 pF to 1 nF" in text or "is not a number" in text


@pytest.mark.parametrize("cload", [80e-12, 1e-9])
def test_loads_at_the_ends_run(binary, cload):
    time, _, _ = verilator.pwl_run(binary, model(cload=cload), [(0, 0.9)], 1e-6)
    assert time[-1] == pytest.approx(1e-6)


def test_default_load_is_the_parameter(binary, tmp_path):
    result = run_binary(binary, *model_args(cload=None), *pwl_args(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr


def test_model_without_its_files_fails_in_python(tmp_path):
    with pytest.raises(verilator.ModelError, match="needs heavy"):
        verilator.model_plusargs({"light": CHAIN["light"], "cload": 1e-10}, tmp_path)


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
    ["+mode=pwl", "+pwl=PWL/model_slew.pwl", "+stop=1e-6", "+heavy=2"],
    ["+mode=pwl", "+pwl=PWL/model_slew.pwl", "+stop=1e-6", "+heavy_rise=2e-6", "+heavy_fall=1e-6"],
], ids=["no_mode", "unknown_mode", "no_freq", "garbled_freq", "fractional_periods",
        "negative_freq", "no_pwl", "decreasing_times", "short_line", "missing_pwl", "no_stop",
        "heavy_not_a_level", "heavy_falls_before_it_rises"])
def test_bad_testbench_plusargs_stop_it(binary, tmp_path, plusargs):
    plusargs = [text.replace("PWL", str(CASES)) for text in plusargs]
    result = run_binary(binary, *model_args(), f"+samples={tmp_path / 'samples.txt'}", *plusargs)
    assert result.returncode != 0
    assert "tb_adfbamp:" in result.stdout + result.stderr


def test_missing_samples_plusarg_stops_the_testbench(binary):
    result = run_binary(binary, *model_args(), "+mode=pwl", f"+pwl={CASES / 'model_slew.pwl'}",
                        "+stop=1e-6")
    assert result.returncode != 0
    assert "+samples" in result.stdout + result.stderr


# BUILD

def test_build_failure_raises_with_the_log(tmp_path, monkeypatch):
    broken = tmp_path / "adfbamp.sv"
    broken.write_text("module adfbamp (input real inp, input real inn, input logic heavy,\n"
                      "  output real out);\n  localparam real STEP = 1e-9;\n  assign out = ;\n"
                      "endmodule\n")
    monkeypatch.setattr(verilator, "MODEL", broken)
    with pytest.raises(verilator.ModelError, match="%Error"):
        verilator.build(tmp_path / "build")
