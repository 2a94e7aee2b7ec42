import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

EDGES = (10e-6, 60e-6)
STOP = 110e-6
STEP = 0.2
LOW = 0.8


# COMMON

def simulate(deck, tmp_path):
    """Run one of the decks in tests/cases and return the table it writes."""
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    table = tmp_path / deck.replace(".cir", ".txt")
    assert table.is_file(), result.stdout
    return table


def write_table(path, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names, fields = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*fields):
        lines.append(" " + "".join(f"{value:<16.8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run(kind, *options, env=None):
    environment = dict(os.environ)
    environment.update(env or {})
    return subprocess.run([sys.executable, str(SCRIPT), kind, *options],
                          capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def failed(result):
    return result.returncode != 0 and result.stderr.strip() != "" and result.stdout == ""


def temperature_env(celsius=27):
    return {"SIGNOFF_TEMP": str(celsius)}


def thermal(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


# LOOP GAIN

def sweep(points_per_decade=20):
    return 10 ** np.linspace(-2, 9, 11 * points_per_decade + 1)


def poles(frequency, gain, corners):
    s = 1j * frequency
    value = gain * np.ones_like(s)
    for corner in corners:
        value = value / (1 + s / corner)
    return value


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def piecewise(db_knots, phase_knots, points_per_decade=20):
    """Loop gain whose dB and phase are piecewise linear in log frequency."""
    frequency = sweep(points_per_decade)
    log_frequency = np.log10(frequency)
    db = np.interp(log_frequency, *zip(*db_knots))
    phase = np.interp(log_frequency, *zip(*phase_knots))
    return frequency, 10 ** (db / 20) * np.exp(1j * np.radians(phase))


def loop_file(tmp_path, frequency, gain):
    return write_table(tmp_path / "loop.txt", [("frequency", frequency), ("t", gain)])


def test_loop_three_pole_from_ngspice(tmp_path):
    corners = (2.0, 500e3, 2e6)
    gain = lambda f: 1e5 / np.prod([abs(1 + 1j * f / c) for c in corners])
    phase = lambda f: -sum(math.degrees(math.atan(f / c)) for c in corners)
    ugb = bisect(lambda f: gain(f) - 1, 1e3, 1e7)
    f180 = bisect(lambda f: phase(f) + 180, 1e4, 1e8)

    result = figures(run("loop", "--file", str(simulate("three_pole.cir", tmp_path))))
    assert result["gain_db"] == pytest.approx(100.0, abs=0.01)
    assert result["ugb_khz"] == pytest.approx(ugb / 1e3, rel=0.005)
    assert result["pm_deg"] == pytest.approx(180 + phase(ugb), abs=0.3)
    assert result["gain_margin_db"] == pytest.approx(-20 * math.log10(gain(f180)), abs=0.2)
    assert result["crossings"] == 1


def test_loop_single_pole(tmp_path):
    frequency = sweep()
    gain = poles(frequency, 1e4, [10.0])
    ugb = 10.0 * math.sqrt(1e8 - 1)
    above = frequency > ugb
    bound = -20 * math.log10(abs(gain[above]).max())

    result = run("loop", "--file", str(loop_file(tmp_path, frequency, gain)))
    values = figures(result)
    assert values["gain_db"] == pytest.approx(80.0, abs=0.01)
    assert values["ugb_khz"] == pytest.approx(ugb / 1e3, rel=0.002)
    assert values["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(ugb / 10.0)), abs=0.05)
    assert values["gain_margin_db"] == pytest.approx(bound, abs=0.01)
    assert values["crossings"] == 1
    assert "lower bound" in result.stderr


@pytest.mark.xfail(strict=True, reason="when the phase never reaches -180 deg the bound comes from "
                   "the first sample past the unity crossing, where |T| is still close to 1, so it "
                   "sits near 0 dB however large the real margin is")
def test_loop_single_pole_bound_reflects_margin(tmp_path):
    frequency = sweep()
    result = run("loop", "--file", str(loop_file(tmp_path, frequency, poles(frequency, 1e4, [10.0]))))
    assert figures(result)["gain_margin_db"] > 10


def test_loop_wrong_sign_fails(tmp_path):
    frequency = sweep()
    gain = -poles(frequency, 1e4, [10.0, 1e6])
    assert failed(run("loop", "--file", str(loop_file(tmp_path, frequency, gain))))


def test_loop_without_unity_crossing_fails(tmp_path):
    frequency = sweep()
    gain = poles(frequency, 0.5, [10.0])
    assert failed(run("loop", "--file", str(loop_file(tmp_path, frequency, gain))))


@pytest.mark.parametrize("margins", [(60, 45, 30), (30, 45, 60), (60, 30, 45)])
def test_loop_worst_phase_margin(tmp_path, margins):
    # dB falls through 0 at 10^4.03, rises through it at 10^5.478 and falls again at 10^6.261
    db_knots = [(-2, 60.3), (5, -9.7), (6, 10.6), (7, -30), (9, -50)]
    first, second, third = (margin - 180 for margin in margins)
    phase_knots = [(-2, 0), (-1, -90), (3.5, -90), (3.8, first), (4.3, first), (5.2, second),
                   (5.8, second), (6.1, third), (6.5, third), (9, -100)]
    frequency, gain = piecewise(db_knots, phase_knots)

    values = figures(run("loop", "--file", str(loop_file(tmp_path, frequency, gain))))
    assert values["ugb_khz"] == pytest.approx(10 ** 4.03 / 1e3, rel=1e-4)
    assert values["pm_deg"] == pytest.approx(30, abs=1e-3)
    assert values["crossings"] == 3


# Phase crosses -180 down at 10^3.6667, up at 10^4.25, down at 10^4.7222 and -540 at 10^6.8873.
GM_PHASE = [(-2, 0), (-1, -90), (2.5, -90), (3.0, -120), (3.5, -170), (4.0, -200), (4.5, -160),
            (5.0, -205), (7.0, -560), (9, -560)]
GM_FALLING = [(-2, 80), (3, 0), (9, -60)]


@pytest.mark.parametrize("db_knots, worst", [
    (GM_FALLING, 3.5 + 0.5 / 3),
    ([(-2, 80), (3, 0), (4.5, -15), (4.7, -4), (5.0, -20), (9, -60)], 4.5 + 0.5 * 20 / 45),
    ([(-2, 80), (3, 0), (6.7, -37), (6.9, -2), (7.1, -41), (9, -60)], 5 + 2 * 335 / 355),
], ids=["first", "third", "minus_540"])
def test_loop_worst_gain_margin(tmp_path, db_knots, worst):
    frequency, gain = piecewise(db_knots, GM_PHASE)
    expected = -np.interp(worst, *zip(*db_knots))

    values = figures(run("loop", "--file", str(loop_file(tmp_path, frequency, gain))))
    assert values["gain_margin_db"] == pytest.approx(expected, abs=1e-3)
    assert values["ugb_khz"] == pytest.approx(1.0, rel=1e-4)
    assert values["pm_deg"] == pytest.approx(60, abs=1e-3)


def test_loop_upward_phase_crossing_counts(tmp_path):
    # Phase dips below -180 then climbs back, and |T| is largest where it climbs.
    db_knots = [(-2, 80), (3, 0), (4.0, -20), (4.25, -3), (4.5, -25), (9, -60)]
    frequency, gain = piecewise(db_knots, GM_PHASE[:6] + [(4.5, -160), (9, -160)])
    values = figures(run("loop", "--file", str(loop_file(tmp_path, frequency, gain))))
    assert values["gain_margin_db"] == pytest.approx(3.0, abs=1e-3)


def test_loop_rising_phase_wraps_margin(tmp_path):
    # A pole pair in the right half plane lifts the phase to +110 deg at the crossing.
    db_knots = [(-2, 60), (4, 20), (5, 0), (9, -80)]
    phase_knots = [(-2, 0), (-1, -90), (4, -90), (4.8, 110), (9, 110)]
    frequency, gain = piecewise(db_knots, phase_knots)
    values = figures(run("loop", "--file", str(loop_file(tmp_path, frequency, gain))))
    assert values["pm_deg"] == pytest.approx(-70, abs=1e-3)


def test_loop_rising_phase_crossing_of_180(tmp_path):
    # The phase climbs through +180 deg, which is -180 deg once wrapped, where |T| is 0.5.
    db_knots = [(-2, 60), (5, 0), (6, -20), (7, -6.0206), (8, -30), (9, -40)]
    phase_knots = [(-2, 0), (-1, -90), (5.5, -90), (6.5, 90), (7, 180), (7.5, 200), (9, 200)]
    frequency, gain = piecewise(db_knots, phase_knots)
    values = figures(run("loop", "--file", str(loop_file(tmp_path, frequency, gain))))
    assert values["gain_margin_db"] == pytest.approx(6.0206, abs=1e-3)


def resonant(frequency):
    """Two-pole loop with a Q = 200 resonance at 5.6 MHz that peaks above unity."""
    ratio = 1j * frequency / 5.6e6
    return poles(frequency, 1e5, [2.0, 2e6]) / (1 + ratio / 200 + ratio ** 2)


def test_loop_resonance_case_peaks_above_unity():
    assert abs(resonant(np.array([5.6e6]))[0]) > 2
    assert abs(resonant(np.array([5.0e6, 6.3e6]))).max() < 0.1


@pytest.mark.xfail(strict=True, reason="a resonance narrower than the sweep spacing falls between "
                   "two points, so its extra unity crossings and phase turn are not seen")
def test_loop_narrow_resonance(tmp_path):
    frequency = sweep(10)
    values = figures(run("loop", "--file", str(loop_file(tmp_path, frequency, resonant(frequency)))))
    assert values["crossings"] == 3


def test_loop_decreasing_frequency_fails(tmp_path):
    frequency = sweep()[::-1]
    gain = poles(frequency, 1e4, [10.0])
    assert failed(run("loop", "--file", str(loop_file(tmp_path, frequency, gain))))


def test_loop_real_vector_fails(tmp_path):
    frequency = sweep()
    gain = abs(poles(frequency, 1e4, [10.0]))
    assert failed(run("loop", "--file", str(loop_file(tmp_path, frequency, gain))))


# STEP RESPONSE

def step_time(stop=STOP):
    return np.arange(int(round(stop / 10e-9)) + 1) * 10e-9


def source(time, edges=EDGES):
    """Input pin with 1 us ramps, rising first."""
    level = np.full_like(time, LOW)
    for index, edge in enumerate(edges):
        direction = 1 if index % 2 == 0 else -1
        level += direction * STEP * np.clip((time - edge) / 1e-6, 0, 1)
    return level


def first_order(time, taus, edges=EDGES):
    out = np.full_like(time, LOW)
    for index, (edge, tau) in enumerate(zip(edges, taus)):
        direction = 1 if index % 2 == 0 else -1
        settled = time >= edge
        out[settled] = LOW + (index % 2 == 0) * STEP
        out[settled] -= direction * STEP * np.exp(-(time[settled] - edge) / tau)
        if index + 1 < len(edges):
            out[time >= edges[index + 1]] = LOW + (index % 2 == 0) * STEP
    return out


def step_file(tmp_path, time, out, vf=None, vgc=None, vin=None, inr=None, icl=None, order=None,
              edges=EDGES):
    columns = {"time": time,
               "vin": source(time, edges) if vin is None else vin,
               "out": out,
               "vf": np.full_like(time, 1.0) if vf is None else vf,
               "vgc": np.full_like(time, 0.3) if vgc is None else vgc,
               "inr": np.full_like(time, 1e-6) if inr is None else inr,
               "icl": np.full_like(time, -0.3e-6) if icl is None else icl}
    names = order or list(columns)
    return write_table(tmp_path / "step.txt", [(name, columns[name]) for name in names])


def step(path, *options, edges=EDGES, stop=STOP):
    return run("step", "--file", str(path), "--edges", ",".join(str(edge) for edge in edges),
               "--stop", str(stop), *options)


def bump(time, centre, width):
    """Smooth pulse of height 1 at centre, zero outside centre +- width."""
    phase = np.clip((time - centre) / width, -1, 1)
    return np.cos(np.pi * phase / 2) ** 2


def test_step_rc_from_ngspice(tmp_path):
    tau, ramp = 2e-6, 1e-6
    expected = tau * math.log(tau / ramp * (math.exp(ramp / tau) - 1) / 0.001)
    result = figures(step(simulate("rc_step.cir", tmp_path)))
    assert result["settle_us"] == pytest.approx(expected / 1e-6, rel=0.005)
    assert result["reversal_mv"] == pytest.approx(0, abs=1e-3)
    assert result["ring_mv"] < 0.01
    assert result["overshoot_mv_1"] == pytest.approx(0, abs=1e-3)
    assert result["vf_min_mv_2"] == pytest.approx(800, abs=0.01)
    assert result["vgc_min_mv_1"] == pytest.approx(300, abs=1e-3)
    assert result["nr_min_na_2"] == pytest.approx(1000, rel=1e-3)
    assert result["clamp_peak_na_1"] == pytest.approx(40, abs=0.01)
    assert result["clamp_peak_na_2"] == pytest.approx(-300, abs=0.01)


@pytest.mark.parametrize("taus", [(2e-6, 3e-6), (3e-6, 2e-6)])
def test_step_first_order_worst_edge(tmp_path, taus):
    time = step_time()
    path = step_file(tmp_path, time, first_order(time, taus))
    values = figures(step(path))
    assert values["settle_us"] == pytest.approx(3 * math.log(1000), rel=0.002)
    assert values["reversal_mv"] == pytest.approx(0, abs=1e-4)
    assert values["overshoot_mv_1"] == pytest.approx(0, abs=1e-4)
    assert values["overshoot_mv_2"] == pytest.approx(0, abs=1e-4)


def test_step_band_option(tmp_path):
    time = step_time()
    path = step_file(tmp_path, time, first_order(time, (2e-6, 2e-6)))
    values = figures(step(path, "--band", "0.01"))
    assert values["settle_us"] == pytest.approx(2 * math.log(100), rel=0.002)


def dipped(time, dips):
    """First-order edges that first move the wrong way by dips[i] for 0.4 us."""
    delay = 0.4e-6
    out = np.full_like(time, LOW)
    for index, (edge, dip) in enumerate(zip(EDGES, dips)):
        direction = 1 if index % 2 == 0 else -1
        start = LOW + (index % 2 == 1) * STEP
        span = (time >= edge) & (time < edge + delay)
        out[span] = start - direction * dip * np.sin(np.pi * (time[span] - edge) / delay)
        later = time >= edge + delay
        out[later] = start + direction * STEP * (1 - np.exp(-(time[later] - edge - delay) / 2e-6))
    return out


@pytest.mark.parametrize("dips", [(0.5e-3, 0.3e-3), (0.3e-3, 0.5e-3)])
def test_step_worst_reversal(tmp_path, dips):
    time = step_time()
    values = figures(step(step_file(tmp_path, time, dipped(time, dips))))
    assert values["reversal_mv"] == pytest.approx(0.5, abs=1e-3)


def test_step_right_way_overshoot_is_no_reversal(tmp_path):
    time = step_time()
    out = first_order(time, (2e-6, 2e-6))
    out += 4e-3 * bump(time, 40e-6, 5e-6) - 6e-3 * bump(time, 90e-6, 5e-6)
    values = figures(step(step_file(tmp_path, time, out)))
    assert values["reversal_mv"] == pytest.approx(0, abs=1e-4)
    assert values["overshoot_mv_1"] == pytest.approx(4, abs=1e-3)
    assert values["overshoot_mv_2"] == pytest.approx(6, abs=1e-3)
    assert values["settle_us"] == pytest.approx(30 + 10 / math.pi * math.acos(math.sqrt(0.2 / 6)),
                                                abs=0.01)


def test_step_wrong_way_bump_is_no_overshoot(tmp_path):
    time = step_time()
    out = first_order(time, (2e-6, 2e-6))
    out += -4e-3 * bump(time, 40e-6, 5e-6) + 6e-3 * bump(time, 90e-6, 5e-6)
    values = figures(step(step_file(tmp_path, time, out)))
    assert values["overshoot_mv_1"] == pytest.approx(0, abs=1e-4)
    assert values["overshoot_mv_2"] == pytest.approx(0, abs=1e-4)


def through_corners(time, corners):
    """Piecewise-linear out through (time, level) corners, flat outside them."""
    at, level = zip(*corners)
    return np.interp(time, at, level)


def edge_with_moves(edge, direction, moves):
    """One edge's corners: out climbs part way, moves back by each of moves in turn, then
    reaches the final level 3 us after the edge."""
    start = LOW if direction > 0 else LOW + STEP
    corners, level, at = [(edge, start)], start, edge
    for move in moves:
        level += direction * 0.06
        at += 0.4e-6
        corners.append((at, level))
        level -= direction * move
        at += 0.2e-6
        corners.append((at, level))
    corners.append((edge + 3e-6, start + direction * STEP))
    return corners


@pytest.mark.parametrize("moves", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_step_move_against_each_edge(tmp_path, moves):
    # Each edge moves back once; the rising edge's move is down, the falling edge's up.
    time = step_time()
    out = through_corners(time, edge_with_moves(EDGES[0], 1, [moves[0]])
                    + edge_with_moves(EDGES[1], -1, [moves[1]]))
    values = figures(step(step_file(tmp_path, time, out)))
    assert values["against_mv_1"] == pytest.approx(moves[0] * 1e3, abs=1e-6)
    assert values["against_mv_2"] == pytest.approx(moves[1] * 1e3, abs=1e-6)
    assert values["overshoot_mv_1"] == pytest.approx(0, abs=1e-6)
    assert values["reversal_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("moves", [(1e-3, 2.5e-3), (2.5e-3, 1e-3)])
def test_step_move_against_worst_in_edge(tmp_path, moves):
    time = step_time()
    out = through_corners(time, edge_with_moves(EDGES[0], 1, moves)
                    + edge_with_moves(EDGES[1], -1, moves[::-1]))
    values = figures(step(step_file(tmp_path, time, out)))
    assert values["against_mv_1"] == pytest.approx(2.5, abs=1e-6)
    assert values["against_mv_2"] == pytest.approx(2.5, abs=1e-6)


def test_step_move_against_after_final_level_is_not_counted(tmp_path):
    # Each edge overshoots by 5 mV and comes back: that return runs against the
    # edge but after out first reached its level, so it is overshoot, not a move back.
    time = step_time()
    out = through_corners(time, [(EDGES[0], LOW), (EDGES[0] + 2e-6, LOW + STEP + 5e-3),
                           (EDGES[0] + 6e-6, LOW + STEP), (EDGES[1], LOW + STEP),
                           (EDGES[1] + 2e-6, LOW - 5e-3), (EDGES[1] + 6e-6, LOW)])
    values = figures(step(step_file(tmp_path, time, out)))
    assert values["overshoot_mv_1"] == pytest.approx(5, abs=1e-6)
    assert values["overshoot_mv_2"] == pytest.approx(5, abs=1e-6)
    assert values["against_mv_1"] == pytest.approx(0, abs=1e-6)
    assert values["against_mv_2"] == pytest.approx(0, abs=1e-6)


def test_step_late_sag_is_overshoot_not_move_against(tmp_path):
    # The rising edge climbs to 0.3 mV short of its step and sags by 0.7 mV: the
    # final level is the sagged one, which out passed on its way up.
    time = step_time()
    out = through_corners(time, [(EDGES[0], LOW), (EDGES[0] + 2e-6, LOW + STEP - 0.3e-3),
                           (EDGES[0] + 20e-6, LOW + STEP - 1e-3), (EDGES[1], LOW + STEP - 1e-3),
                           (EDGES[1] + 3e-6, LOW)])
    values = figures(step(step_file(tmp_path, time, out)))
    assert values["against_mv_1"] == pytest.approx(0, abs=1e-6)
    assert values["overshoot_mv_1"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("amplitudes", [(0.3e-3, 0.2e-3, 0.1e-3), (0.1e-3, 0.3e-3, 0.2e-3),
                                        (0.2e-3, 0.1e-3, 0.3e-3)])
def test_step_worst_ring(tmp_path, amplitudes):
    time = step_time()
    tone = np.sin(2 * np.pi * 1e6 * time)
    vf = np.full_like(time, 1.0)
    vf += np.where((time > EDGES[0]) & (time < EDGES[0] + 10e-6), 50e-3, 0) * tone
    vf += np.where((time > 2e-6) & (time < EDGES[0]), amplitudes[0], 0) * tone
    vf += np.where((time > 52e-6) & (time < EDGES[1]), amplitudes[1], 0) * tone
    vf += np.where(time > STOP - 8e-6, amplitudes[2], 0) * tone
    path = step_file(tmp_path, time, first_order(time, (2e-6, 2e-6)), vf=vf)
    values = figures(step(path))
    assert values["ring_mv"] == pytest.approx(0.6, abs=1e-3)
    assert values["vf_min_mv_1"] == pytest.approx(950, abs=1e-3)


def test_step_quiet_option(tmp_path):
    time = step_time()
    vf = 1.0 + np.where((time > 52e-6) & (time < 57e-6), 0.4e-3, 0) * np.sin(2e6 * np.pi * time)
    path = step_file(tmp_path, time, first_order(time, (2e-6, 2e-6)), vf=vf)
    assert figures(step(path))["ring_mv"] == pytest.approx(0.8, abs=1e-3)
    assert figures(step(path, "--quiet", "2"))["ring_mv"] == pytest.approx(0, abs=1e-4)


def test_step_minimum_per_edge(tmp_path):
    time = step_time()
    vf = 1.0 - 0.30 * bump(time, 20e-6, 2e-6) - 0.25 * bump(time, 70e-6, 2e-6)
    vgc = 0.3 - 0.18 * bump(time, 30e-6, 2e-6) - 0.22 * bump(time, 90e-6, 2e-6)
    path = step_file(tmp_path, time, first_order(time, (2e-6, 2e-6)), vf=vf, vgc=vgc)
    values = figures(step(path))
    assert values["vf_min_mv_1"] == pytest.approx(700, abs=1e-3)
    assert values["vf_min_mv_2"] == pytest.approx(750, abs=1e-3)
    assert values["vgc_min_mv_1"] == pytest.approx(120, abs=1e-3)
    assert values["vgc_min_mv_2"] == pytest.approx(80, abs=1e-3)


@pytest.mark.parametrize("dips", [(0.6e-6, 0.3e-6), (0.3e-6, 0.6e-6)])
def test_step_least_nr_current_per_edge(tmp_path, dips):
    # Each dip sits inside its own edge's window, and a deeper one before the first edge counts for none.
    time = step_time()
    inr = 1e-6 - dips[0] * bump(time, 30e-6, 2e-6) - dips[1] * bump(time, 80e-6, 2e-6)
    inr -= 0.9e-6 * bump(time, 5e-6, 2e-6)
    path = step_file(tmp_path, time, first_order(time, (2e-6, 2e-6)), inr=inr)
    values = figures(step(path))
    assert values["nr_min_na_1"] == pytest.approx(1000 - dips[0] * 1e9, abs=1e-3)
    assert values["nr_min_na_2"] == pytest.approx(1000 - dips[1] * 1e9, abs=1e-3)


@pytest.mark.parametrize("peaks", [(40e-9, 15e-9), (15e-9, 40e-9)])
def test_step_clamp_peak_per_edge(tmp_path, peaks):
    # The copy reads -300 nA while the clamp is off. A larger excess before the first
    # edge counts for none, and an edge that never turns the clamp on reads negative.
    time = step_time()
    icl = np.full_like(time, -0.3e-6)
    for centre, peak in zip((30e-6, 80e-6), peaks):
        icl += (peak + 0.3e-6) * bump(time, centre, 1e-6)
    icl += 0.5e-6 * bump(time, 5e-6, 1e-6)
    path = step_file(tmp_path, time, first_order(time, (2e-6, 2e-6)), icl=icl)
    values = figures(step(path))
    assert values["clamp_peak_na_1"] == pytest.approx(peaks[0] * 1e9, abs=0.5)
    assert values["clamp_peak_na_2"] == pytest.approx(peaks[1] * 1e9, abs=0.5)
    quiet = figures(step(step_file(tmp_path, time, first_order(time, (2e-6, 2e-6)))))
    assert quiet["clamp_peak_na_1"] == pytest.approx(-300, abs=1e-6)


@pytest.mark.parametrize("slow", [2, 3])
def test_step_four_edges(tmp_path, slow):
    edges, stop = (10e-6, 60e-6, 110e-6, 160e-6), 210e-6
    time = step_time(stop)
    taus = [2e-6] * 4
    taus[slow] = 3e-6
    out = first_order(time, taus, edges)
    vgc = 0.3 - 0.1 * bump(time, 35e-6 + 50e-6 * slow, 2e-6)
    values = figures(step(step_file(tmp_path, time, out, vgc=vgc, edges=edges),
                          edges=edges, stop=stop))
    assert values["settle_us"] == pytest.approx(3 * math.log(1000), rel=0.002)
    for number in range(1, 5):
        assert values[f"vgc_min_mv_{number}"] == pytest.approx(
            200 if number == slow + 1 else 300, abs=1e-3)


def test_step_columns_by_name(tmp_path):
    time = step_time()
    out = dipped(time, (0.5e-3, 0.3e-3))
    plain = figures(step(step_file(tmp_path, time, out)))
    shuffled = step_file(tmp_path, time, out, order=["time", "vgc", "icl", "inr", "out", "vf", "vin"])
    assert figures(step(shuffled)) == plain


def test_step_never_settling_fails(tmp_path):
    time = step_time()
    out = first_order(time, (2e-6, 2e-6)) + np.where(time > EDGES[1], 1e3 * (time - EDGES[1]), 0)
    assert failed(step(step_file(tmp_path, time, out)))


def test_step_swapped_edges_fail(tmp_path):
    time = step_time()
    out = first_order(time, (2e-6, 2e-6))
    mirrored = 2 * LOW + STEP - out
    vin = 2 * LOW + STEP - source(time)
    assert failed(step(step_file(tmp_path, time, mirrored, vin=vin)))


def test_step_stuck_output_fails(tmp_path):
    time = step_time()
    assert failed(step(step_file(tmp_path, time, np.full_like(time, LOW))))


def test_step_stop_beyond_data_fails(tmp_path):
    time = step_time()
    path = step_file(tmp_path, time, first_order(time, (2e-6, 2e-6)))
    assert failed(run("step", "--file", str(path), "--edges", "10e-6,60e-6", "--stop", "150e-6"))


def test_step_quiet_window_before_data_fails(tmp_path):
    time = step_time()
    path = step_file(tmp_path, time, first_order(time, (2e-6, 2e-6)))
    assert failed(step(path, "--quiet", "12"))


def test_step_window_without_samples_fails(tmp_path):
    time = step_time()
    time = time[(time < 100e-6) | (time >= STOP)]
    out = first_order(time, (2e-6, 2e-6))
    assert failed(step(step_file(tmp_path, time, out)))


# BIAS START-UP

OHMS = 50.2e3


def startup_file(tmp_path, ratio=2.0, vgs=0.1, tau=3e-6, ripple=0.0):
    time = np.arange(6001) * 10e-9
    vres = ratio * thermal(27) * (1 - np.exp(-time / tau)) + ripple * np.cos(2 * np.pi * time / 4e-6)
    return write_table(tmp_path / "startup.txt", [("time", time), ("vres", vres),
                                                 ("vgs_start", np.full_like(time, vgs))])


def startup(path, *options, celsius=27):
    return run("startup", "--file", str(path), "--off-below", "0.3", *options,
               env=temperature_env(celsius))


def test_startup_settles(tmp_path):
    values = figures(startup(startup_file(tmp_path)))
    assert values["settle_us"] == pytest.approx(3 * math.log(100), rel=0.002)
    assert values["vres_mv"] == pytest.approx(2 * thermal(27) * 1e3, rel=1e-4)
    assert values["final_ua"] == pytest.approx(2 * thermal(27) / OHMS * 1e6, rel=1e-4)
    assert values["r_ut"] == pytest.approx(2.0, rel=1e-4)
    assert values["vgs_start_mv"] == pytest.approx(100, rel=1e-4)
    assert values["sentinel"] == 0


def test_startup_current_from_resistor_voltage(tmp_path):
    values = figures(startup(startup_file(tmp_path), "--ohms", "25.85e3"))
    assert values["final_ua"] == pytest.approx(2 * thermal(27) / 25.85e3 * 1e6, rel=1e-4)
    assert values["sentinel"] == 0


def test_startup_tolerance_option(tmp_path):
    values = figures(startup(startup_file(tmp_path), "--tol", "0.02"))
    assert values["settle_us"] == pytest.approx(3 * math.log(50), rel=0.002)


def test_startup_temperature_in_celsius(tmp_path):
    values = figures(startup(startup_file(tmp_path), celsius=85))
    assert values["r_ut"] == pytest.approx(2.0 * 300.15 / 358.15, rel=1e-4)


@pytest.mark.parametrize("ratio, vgs, options, sentinel", [
    (0.0, 0.1, [], 1),
    (2.0, 0.1, ["--ohms", "200e3"], 1),
    (3.0, 0.1, [], 2),
    (1.2, 0.1, [], 2),
    (2.0, 0.35, [], 3),
    (0.0, 0.35, [], 1),
    (1.2, 0.35, [], 2),
])
def test_startup_sentinel(tmp_path, ratio, vgs, options, sentinel):
    values = figures(startup(startup_file(tmp_path, ratio, vgs), *options))
    assert values["sentinel"] == sentinel
    assert values["settle_us"] == 999
    assert values["vres_mv"] == pytest.approx(ratio * thermal(27) * 1e3, abs=1e-3)


def test_startup_swapped_sign_is_no_current(tmp_path):
    # A resistor voltage read with the wrong sign must not pass as a settled generator.
    values = figures(startup(startup_file(tmp_path, ratio=-2.0)))
    assert values["sentinel"] == 1
    assert values["settle_us"] == 999
    assert values["final_ua"] < 0


def test_startup_design_current_option(tmp_path):
    values = figures(startup(startup_file(tmp_path), "--design-ua", "5"))
    assert values["sentinel"] == 1


@pytest.mark.parametrize("option", ["--ohms", "--tol", "--design-ua"])
@pytest.mark.parametrize("value", ["0", "-1"])
def test_startup_nonpositive_option_fails(tmp_path, option, value):
    assert failed(startup(startup_file(tmp_path), option, value))


@pytest.mark.parametrize("temperature", [None, "", "hot", "nan", "-300"])
def test_startup_bad_temperature_fails(tmp_path, temperature):
    path = startup_file(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    result = subprocess.run([sys.executable, str(SCRIPT), "startup", "--file", str(path),
                             "--off-below", "0.3"], capture_output=True, text=True, env=environment)
    assert failed(result)


def test_startup_needs_off_threshold(tmp_path):
    result = run("startup", "--file", str(startup_file(tmp_path)), env=temperature_env())
    assert result.returncode != 0


def test_startup_ripple_to_the_end_fails(tmp_path):
    # The ripple peaks on the last sample, 3.4% above the mean of the last 1 us
    assert failed(startup(startup_file(tmp_path, ripple=1.76e-3)))


# WHOLE-BUFFER FUNCTION

LEVEL_ENDS = (40e-6, 60e-6, 80e-6)


def function_file(tmp_path, errors, supply=12.5e-6):
    time = np.arange(9001) * 10e-9
    vin = np.select([time < 45e-6, time < 65e-6], [0.8, 0.9], 1.0)
    out = vin + np.select([time < 45e-6, time < 65e-6], errors[:2], errors[2])

    # Large errors and supply spikes outside every window
    out = out + 0.05 * bump(time, 50e-6, 3e-6) + 0.05 * bump(time, 20e-6, 10e-6)
    idd = supply + 500e-6 * bump(time, 5e-6, 4e-6) + 100e-6 * bump(time, 60e-6, 3e-6)
    idd += 50e-6 * (bump(time, 84.5e-6, 1e-6) + bump(time, 89e-6, 0.9e-6))
    return write_table(tmp_path / "function.txt",
                       [("time", time), ("vin", vin), ("out", out), ("idd", idd)])


def function(path, quiet_end=88e-6):
    return run("function", "--file", str(path), "--levels", ",".join(map(str, LEVEL_ENDS)),
               "--quiet-end", str(quiet_end))


@pytest.mark.parametrize("errors", [(3e-3, -7e-3, 5e-3), (5e-3, 3e-3, -7e-3), (-7e-3, 5e-3, 3e-3)])
def test_function_errors(tmp_path, errors):
    values = figures(function(function_file(tmp_path, errors)))
    assert values["error_mv"] == pytest.approx(7.0, abs=1e-4)
    for number, error in enumerate(errors, start=1):
        assert values[f"error_mv_{number}"] == pytest.approx(abs(error) * 1e3, abs=1e-4)
    assert values["idd_ua"] == pytest.approx(12.5, abs=1e-4)
    assert values["powerup_peak_mv"] == pytest.approx(850 + errors[0] * 1e3, abs=1e-3)
    assert values["powerup_peak_us"] == pytest.approx(20, abs=0.011)


def test_function_negative_supply_current_fails(tmp_path):
    assert failed(function(function_file(tmp_path, (0, 0, 0), supply=-12.5e-6)))


def test_function_window_beyond_data_fails(tmp_path):
    assert failed(function(function_file(tmp_path, (0, 0, 0)), quiet_end=95e-6))


# SUPPLY CURRENT AT REST

SUPPLY_WINDOW = "4e-6,5e-6"


def supply_file(tmp_path, supply=45e-6, error=0.0, drift=0.0):
    """Rest after an operating point: a start-up kick before the window, then supply,
    with out at error from inp and idd moving by drift (share) across the window."""
    time = np.arange(501) * 10e-9
    vin = np.full_like(time, 0.9)
    out = vin + error + 0.05 * bump(time, 1e-6, 0.5e-6)
    idd = supply * (1 + drift * np.clip((time - 4e-6) / 1e-6, 0, 1))
    idd = idd + 200e-6 * bump(time, 1e-6, 0.5e-6) + 50e-6 * bump(time, 3.8e-6, 0.15e-6)
    return write_table(tmp_path / "supply_mc.txt",
                       [("time", time), ("vin", vin), ("out", out), ("idd", idd)])


def supply(path, window=SUPPLY_WINDOW, *options):
    return run("supply", "--file", str(path), "--window", window, *options)


@pytest.mark.parametrize("error", [3e-3, -3e-3])
def test_supply_current_and_error(tmp_path, error):
    values = figures(supply(supply_file(tmp_path, supply=45e-6, error=error)))
    assert values["idd_ua"] == pytest.approx(45.0, abs=1e-4)
    assert values["error_mv"] == pytest.approx(error * 1e3, abs=1e-4)
    assert values["drift_ua"] == pytest.approx(0, abs=1e-6)


def test_supply_mean_is_time_weighted(tmp_path):
    # A 10 uA square pulse of 0.1 us in each half of the window, sampled 100 times
    # more densely than the rest, adds 2 uA to the mean.
    coarse = np.arange(501) * 10e-9
    fine = np.concatenate([np.arange(4.2e-6, 4.3e-6, 0.1e-9), np.arange(4.7e-6, 4.8e-6, 0.1e-9)])
    edges = np.array([4.2e-6, 4.3e-6, 4.7e-6, 4.8e-6]) - 1e-12
    time = np.unique(np.concatenate([coarse, fine, edges]))
    inside = ((time >= 4.2e-6) & (time < 4.3e-6 - 1e-12)) | ((time >= 4.7e-6) & (time < 4.8e-6 - 1e-12))
    idd = 40e-6 + 10e-6 * inside
    path = write_table(tmp_path / "supply_mc.txt", [("time", time), ("vin", np.full_like(time, 0.9)),
                                                   ("out", np.full_like(time, 0.9)), ("idd", idd)])
    assert figures(supply(path))["idd_ua"] == pytest.approx(42.0, abs=0.01)


@pytest.mark.parametrize("drift, moves", [(0.001, False), (0.01, True), (-0.01, True)])
def test_supply_drift(tmp_path, drift, moves):
    result = supply(supply_file(tmp_path, supply=45e-6, drift=drift))
    if moves:
        assert failed(result)
    else:
        assert figures(result)["drift_ua"] == pytest.approx(45 * drift / 2, rel=1e-3)


@pytest.mark.parametrize("error", [30e-3, -30e-3])
def test_supply_output_not_following_fails(tmp_path, error):
    assert failed(supply(supply_file(tmp_path, error=error)))


def test_supply_follow_option(tmp_path):
    path = supply_file(tmp_path, error=30e-3)
    assert figures(supply(path, SUPPLY_WINDOW, "--follow", "40"))["error_mv"] == pytest.approx(30, abs=1e-4)


def test_supply_negative_current_fails(tmp_path):
    assert failed(supply(supply_file(tmp_path, supply=-45e-6)))


@pytest.mark.parametrize("window", ["4e-6,6e-6", "5e-6,4e-6", "4e-6", "3e-6,4e-6,5e-6"])
def test_supply_bad_window_fails(tmp_path, window):
    assert failed(supply(supply_file(tmp_path), window))


# CLOSED-LOOP RESPONSE

def closed_sweep():
    return np.logspace(2, 8, 241)


def peaked_follower(frequency, f0, q):
    s = 2j * np.pi * frequency / (2 * np.pi * f0)
    return 1 / (1 + s / q + s * s)


def closed_file(tmp_path, h, hs=None):
    frequency = closed_sweep()
    return write_table(tmp_path / "closed.txt",
                       [("frequency", frequency), ("h", h), ("hs", h if hs is None else hs)])


def closed(path):
    return run("closed", "--file", str(path))


@pytest.mark.parametrize("q, where", [(1.0, "h"), (1.0, "hs"), (2.0, "h")])
def test_closed_peak_of_peaked_follower(tmp_path, q, where):
    # |H| peaks by q / sqrt(1 - 1/(4 q^2)) at f0 sqrt(1 - 1/(2 q^2)).
    frequency, f0 = closed_sweep(), 500e3
    peaked = peaked_follower(frequency, f0, q)
    flat = 1 / (1 + 1j * frequency / 1e6)
    path = closed_file(tmp_path, peaked if where == "h" else flat, peaked if where == "hs" else flat)
    values = figures(closed(path))
    prefix = "" if where == "h" else "source_"
    other = "source_" if where == "h" else ""
    expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    assert values[prefix + "peak_db"] == pytest.approx(expected, abs=0.02)
    assert values[prefix + "peak_khz"] == pytest.approx(f0 * math.sqrt(1 - 1 / (2 * q * q)) / 1e3, rel=0.04)
    assert values[other + "peak_db"] == pytest.approx(0, abs=1e-9)
    assert values[other + "bw_khz"] == pytest.approx(1000, rel=0.002)


def test_closed_bandwidth_of_first_order(tmp_path):
    frequency = closed_sweep()
    values = figures(closed(closed_file(tmp_path, 1 / (1 + 1j * frequency / 300e3),
                                        1 / (1 + 1j * frequency / 150e3))))
    assert values["bw_khz"] == pytest.approx(300, rel=0.002)
    assert values["source_bw_khz"] == pytest.approx(150, rel=0.002)
    assert values["peak_db"] == pytest.approx(0, abs=1e-9)


def test_closed_never_falling_fails(tmp_path):
    frequency = closed_sweep()
    assert failed(closed(closed_file(tmp_path, 1 / (1 + 1j * frequency / 1e9))))


def test_closed_gain_not_a_followers_fails(tmp_path):
    frequency = closed_sweep()
    assert failed(closed(closed_file(tmp_path, 2 / (1 + 1j * frequency / 1e6))))


def test_closed_missing_source_gain_fails(tmp_path):
    frequency = closed_sweep()
    path = write_table(tmp_path / "closed.txt",
                       [("frequency", frequency), ("h", 1 / (1 + 1j * frequency / 1e6))])
    assert failed(closed(path))


# DC LOAD

def dcload_files(tmp_path, push_slope, draw_slope, push_knee=60e-6, draw_knee=40e-6):
    """Errors linear in the current up to a knee, then 1 mV/uA beyond it, plus a
    standing offset that the figures must not count."""
    paths = []
    for name, slope, knee, sign in (("push", push_slope, push_knee, 1), ("draw", draw_slope, draw_knee, -1)):
        current = np.arange(0, 101e-6, 0.5e-6)
        error = -0.3e-3 + sign * (slope * current + 1e3 * np.clip(current - knee, 0, None))
        paths.append(write_table(tmp_path / f"dcload_{name}.txt", [("i-sweep", current), ("error", error)]))
    return paths


def dcload(paths, *options):
    return run("dcload", "--push-file", str(paths[0]), "--draw-file", str(paths[1]), *options)


@pytest.mark.parametrize("slopes", [(1.0, 2.0), (2.0, 1.0)])
def test_dcload_known_regulation(tmp_path, slopes):
    # slope in V/A: 1 V/A is 20 uV at 20 uA
    values = figures(dcload(dcload_files(tmp_path, *slopes)))
    assert values["push_uv"] == pytest.approx(20 * slopes[0], abs=1e-3)
    assert values["draw_uv"] == pytest.approx(-20 * slopes[1], abs=1e-3)
    # 1 mV reached where slope * I + 1e3 (I - knee) = 1e-3
    assert values["push_max_ua"] == pytest.approx((1e-3 + 60e-3) / (slopes[0] + 1e3) * 1e6, rel=1e-4)
    assert values["draw_max_ua"] == pytest.approx((1e-3 + 40e-3) / (slopes[1] + 1e3) * 1e6, rel=1e-4)


def test_dcload_options(tmp_path):
    values = figures(dcload(dcload_files(tmp_path, 1.0, 1.0), "--at", "10", "--limit", "2"))
    assert values["push_uv"] == pytest.approx(10, abs=1e-3)
    assert values["push_max_ua"] == pytest.approx((2e-3 + 60e-3) / (1 + 1e3) * 1e6, rel=1e-4)


def test_dcload_never_reaching_limit_fails(tmp_path):
    assert failed(dcload(dcload_files(tmp_path, 1.0, 1.0, push_knee=1.0)))


def test_dcload_limit_below_at_fails(tmp_path):
    assert failed(dcload(dcload_files(tmp_path, 1.0, 1.0, draw_knee=5e-6)))


def test_dcload_falling_sweep_fails(tmp_path):
    paths = dcload_files(tmp_path, 1.0, 1.0)
    edit_lines(paths[1], lambda lines: [lines[0]] + lines[:0:-1])
    assert failed(dcload(paths))


@pytest.mark.parametrize("which", [0, 1])
def test_dcload_missing_or_garbled_file_fails(tmp_path, which):
    paths = dcload_files(tmp_path, 1.0, 1.0)
    paths[which].unlink()
    assert failed(dcload(paths))
    paths = dcload_files(tmp_path, 1.0, 1.0)
    edit_lines(paths[which], lambda lines: lines[:40] + ["0.5 garbled"] + lines[41:])
    assert failed(dcload(paths))
    paths = dcload_files(tmp_path, 1.0, 1.0)
    edit_lines(paths[which], lambda lines: [lines[0].replace("error", "other")] + lines[1:])
    assert failed(dcload(paths))


# DC LOAD IN STEPS

LOAD_EDGES = (20e-6, 100e-6, 120e-6)
LOAD_STOP = 200e-6


def load_current(time, draw=20e-6, push=20e-6):
    """Current drawn from out: draw from the first edge to the second, push pushed in from the third."""
    ramp = lambda edge: np.clip((time - edge) / 1e-6, 0, 1)
    first, second, third = LOAD_EDGES
    return draw * (ramp(first) - ramp(second)) - push * ramp(third)


def load_out(time, draw_error, push_error, rest=0.9003, tau=3e-6):
    """out falling by draw_error under the drawn load and rising by push_error under the
    pushed one, each settling with tau from its edge and back again after the release."""
    first, second, third = LOAD_EDGES
    settle = lambda edge: np.where(time > edge, 1 - np.exp(-np.clip(time - edge, 0, None) / tau), 0)
    return rest - draw_error * (settle(first) - settle(second)) + push_error * settle(third)


def dcstep_file(tmp_path, draw_error=0.05e-3, push_error=0.3e-3, out=None, load=None, vin=None,
                stop=LOAD_STOP):
    time = np.arange(int(round(stop / 50e-9)) + 1) * 50e-9
    columns = [("time", time),
               ("vin", np.full_like(time, 0.9) if vin is None else vin),
               ("out", load_out(time, draw_error, push_error) if out is None else out),
               ("iload", load_current(time) if load is None else load)]
    return write_table(tmp_path / "dcstep.txt", columns)


def dcstep(path, *options, edges=LOAD_EDGES, stop=LOAD_STOP):
    return run("dcstep", "--file", str(path), "--edges", ",".join(str(edge) for edge in edges),
               "--stop", str(stop), *options)


def load_time():
    return np.arange(int(round(LOAD_STOP / 50e-9)) + 1) * 50e-9


def test_dcstep_rc_from_ngspice(tmp_path):
    # 2.5 Ohm: 20 uA drawn reads 0.05 mV, 120 uA pushed 0.3 mV
    values = figures(dcstep(simulate("dcstep_rc.cir", tmp_path)))
    assert values["draw_mv"] == pytest.approx(0.05, abs=1e-4)
    assert values["push_mv"] == pytest.approx(0.3, abs=1e-4)
    assert values["rest_mv"] == pytest.approx(0.3, abs=1e-4)
    assert values["draw_ua"] == pytest.approx(20, rel=1e-6)
    assert values["push_ua"] == pytest.approx(120, rel=1e-6)


@pytest.mark.parametrize("errors", [(0.05e-3, 0.3e-3), (0.3e-3, 0.05e-3)])
def test_dcstep_known_errors(tmp_path, errors):
    values = figures(dcstep(dcstep_file(tmp_path, *errors)))
    assert values["draw_mv"] == pytest.approx(errors[0] * 1e3, rel=1e-4)
    assert values["push_mv"] == pytest.approx(errors[1] * 1e3, rel=1e-4)
    assert values["rest_mv"] == pytest.approx(0.3, abs=1e-6)
    assert values["draw_ua"] == pytest.approx(20, rel=1e-6)
    assert values["push_ua"] == pytest.approx(20, rel=1e-6)


@pytest.mark.parametrize("errors", [(-0.05e-3, 0.3e-3), (0.05e-3, -0.3e-3)])
def test_dcstep_error_either_way(tmp_path, errors):
    values = figures(dcstep(dcstep_file(tmp_path, *errors)))
    assert values["draw_mv"] == pytest.approx(abs(errors[0]) * 1e3, rel=1e-4)
    assert values["push_mv"] == pytest.approx(abs(errors[1]) * 1e3, rel=1e-4)


def test_dcstep_ringing_counts_its_swing(tmp_path):
    # A 2 us ring of 0.2 mV about the rest level over the push window, mean zero
    time = load_time()
    out = load_out(time, 0.05e-3, 0.0)
    held = time > 150e-6
    out[held] += 0.2e-3 * np.cos(2 * np.pi * (time[held] - 150e-6) / 2e-6)
    values = figures(dcstep(dcstep_file(tmp_path, out=out)))
    assert values["push_mv"] == pytest.approx(0.2, rel=1e-4)
    assert values["draw_mv"] == pytest.approx(0.05, rel=1e-4)


def recovering(time, edge, end, peak, final, tau):
    """Move of out jumping to peak at edge and coming back to final with tau, up to end."""
    after = (time > edge) & (time <= end)
    move = np.zeros_like(time)
    move[after] = final + (peak - final) * np.exp(-(time[after] - edge) / tau)
    return move


def test_dcstep_moving_output_counts_its_end(tmp_path):
    # Under the drawn load out still falls 1.5 uV/us, and is 0.12 mV down at the window's end
    time = load_time()
    out = load_out(time, 0.0, 0.3e-3)
    moving = (time > 20e-6) & (time <= 100e-6)
    out[moving] -= 0.12e-3 * (time[moving] - 20e-6) / 80e-6
    values = figures(dcstep(dcstep_file(tmp_path, out=out)))
    assert values["draw_mv"] == pytest.approx(0.12, rel=1e-3)


def test_dcstep_recovering_output_counts_its_start(tmp_path):
    # A load tracked with 30 us: 1 mV at the edge, 70 us before the window starts
    time = load_time()
    out = 0.9003 - recovering(time, 20e-6, 100e-6, 1e-3, 0.0, 30e-6) \
        + recovering(time, 120e-6, 200e-6, 2e-3, 0.02e-3, 20e-6)
    values = figures(dcstep(dcstep_file(tmp_path, out=out)))
    assert values["draw_mv"] == pytest.approx(math.exp(-70 / 30), rel=1e-4)
    assert values["push_mv"] == pytest.approx(0.02 + 1.98 * math.exp(-70 / 20), rel=1e-4)


def test_dcstep_rest_is_the_mean_before_the_load(tmp_path):
    # A ripple of 0.02 mV over five whole periods of the rest window moves nothing
    time = load_time()
    out = load_out(time, 0.05e-3, 0.3e-3)
    resting = (time >= 10e-6) & (time <= 20e-6)
    out[resting] += 0.02e-3 * np.sin(2 * np.pi * (time[resting] - 10e-6) / 2e-6)
    out[time < 9e-6] += 1e-3
    values = figures(dcstep(dcstep_file(tmp_path, out=out)))
    assert values["draw_mv"] == pytest.approx(0.05, abs=1e-5)
    assert values["push_mv"] == pytest.approx(0.3, abs=1e-5)


def test_dcstep_window_option(tmp_path):
    time = load_time()
    out = 0.9003 - recovering(time, 20e-6, 100e-6, 1e-3, 0.05e-3, 15e-6) \
        + recovering(time, 120e-6, 200e-6, 1e-3, 0.3e-3, 15e-6)
    values = figures(dcstep(dcstep_file(tmp_path, out=out), "--window", "15"))
    assert values["draw_mv"] == pytest.approx(0.05 + 0.95 * math.exp(-65 / 15), rel=1e-4)
    assert values["push_mv"] == pytest.approx(0.3 + 0.7 * math.exp(-65 / 15), rel=1e-4)


def test_dcstep_other_load_levels(tmp_path):
    time = load_time()
    values = figures(dcstep(dcstep_file(tmp_path, load=load_current(time, 5e-6, 40e-6))))
    assert values["draw_ua"] == pytest.approx(5, rel=1e-6)
    assert values["push_ua"] == pytest.approx(40, rel=1e-6)


@pytest.mark.parametrize("offset, passes", [(15e-3, True), (-15e-3, True), (25e-3, False),
                                            (-25e-3, False)])
def test_dcstep_not_at_the_operating_point_fails(tmp_path, offset, passes):
    time = load_time()
    result = dcstep(dcstep_file(tmp_path, vin=np.full_like(time, 0.9003 - offset)))
    assert (result.returncode == 0) == passes
    if not passes:
        assert failed(result)


def test_dcstep_load_the_wrong_way_fails(tmp_path):
    time = load_time()
    assert failed(dcstep(dcstep_file(tmp_path, load=-load_current(time))))


def test_dcstep_load_before_the_first_edge_fails(tmp_path):
    time = load_time()
    assert failed(dcstep(dcstep_file(tmp_path, load=load_current(time) + 1e-6)))


@pytest.mark.parametrize("edges, stop", [((25e-6, 100e-6, 120e-6), LOAD_STOP),
                                         ((20e-6, 100.5e-6, 120e-6), LOAD_STOP),
                                         ((20e-6, 100e-6, 110e-6), 125e-6)],
                         ids=["rest", "draw", "push"])
def test_dcstep_window_on_an_edge_fails(tmp_path, edges, stop):
    # The data's own edges fall inside the rest, draw or push window
    assert failed(dcstep(dcstep_file(tmp_path), edges=edges, stop=stop))


@pytest.mark.parametrize("edges, stop", [((100e-6, 20e-6, 120e-6), LOAD_STOP),
                                         ((20e-6, 100e-6), LOAD_STOP),
                                         ((20e-6, 100e-6, 120e-6, 150e-6), LOAD_STOP),
                                         ((20e-6, 100e-6, 120e-6), 110e-6),
                                         ((20e-6, 25e-6, 120e-6), LOAD_STOP)])
def test_dcstep_bad_edges_fail(tmp_path, edges, stop):
    assert failed(dcstep(dcstep_file(tmp_path), edges=edges, stop=stop))


def test_dcstep_short_data_fails(tmp_path):
    assert failed(dcstep(dcstep_file(tmp_path, stop=150e-6)))


def test_dcstep_nonpositive_window_fails(tmp_path):
    assert failed(dcstep(dcstep_file(tmp_path), "--window", "0"))


def test_dcstep_missing_or_garbled_file_fails(tmp_path):
    path = dcstep_file(tmp_path)
    path.unlink()
    assert failed(dcstep(path))
    path = dcstep_file(tmp_path)
    edit_lines(path, lambda lines: lines[:2000] + ["1.0e-4 0.9 garbled 2e-5"] + lines[2001:])
    assert failed(dcstep(path))
    path = dcstep_file(tmp_path)
    edit_lines(path, lambda lines: lines[:1000] + ["  ".join(lines[1000].split()[:3])] + lines[1001:])
    assert failed(dcstep(path))


def test_dcstep_proof(tmp_path):
    path = dcstep_file(tmp_path)
    given, low = proof_files(tmp_path, 1e4, 2e4)
    values = figures(dcstep(path, "--loop-file", str(given), "--low-file", str(low), "--proof", "0.75"))
    assert values["ugb_ratio"] == pytest.approx(0.5, rel=0.002)
    assert values["draw_mv"] == pytest.approx(0.05, rel=1e-4)


def test_dcstep_proof_without_range_change_withholds(tmp_path):
    path = dcstep_file(tmp_path)
    given, low = proof_files(tmp_path, 1e4, 1e4)
    values = withheld(dcstep(path, "--loop-file", str(given), "--low-file", str(low), "--proof", "0.75"))
    assert set(values) == {"proof_ugb_khz", "proof_ugb_low_khz", "ugb_ratio"}


def test_dcstep_proof_missing_low_file_fails(tmp_path):
    path = dcstep_file(tmp_path)
    given, low = proof_files(tmp_path, 1e4, 2e4)
    low.unlink()
    assert failed(dcstep(path, "--loop-file", str(given), "--low-file", str(low), "--proof", "0.75"))


# CHARGE KICK

KICKS = (20e-6, 60e-6)


def kick_out(time, peaks, taus, level=0.9):
    out = np.full_like(time, level)
    for kick, peak, tau in zip(KICKS, peaks, taus):
        after = time > kick
        out[after] += peak * np.exp(-(time[after] - kick) / tau)
    return out


def kick_file(tmp_path, peaks=(10e-3, -10e-3), taus=(0.2e-6, 0.2e-6)):
    time = np.arange(0, 100e-6 + 1e-9, 5e-9)
    return write_table(tmp_path / "kick.txt", [("time", time), ("out", kick_out(time, peaks, taus))])


def kick(path, *options):
    return run("kick", "--file", str(path), "--kicks", ",".join(map(str, KICKS)), *options)


@pytest.mark.parametrize("taus", [(0.2e-6, 0.3e-6), (0.3e-6, 0.2e-6)])
def test_kick_known_settling(tmp_path, taus):
    values = figures(kick(kick_file(tmp_path, taus=taus)))
    for number, tau in enumerate(taus, start=1):
        assert values[f"settle_us_{number}"] == pytest.approx(tau * math.log(100) / 1e-6, rel=0.002)
    assert values["settle_us"] == pytest.approx(0.3 * math.log(100), rel=0.002)
    # the first sample after each kick is 5 ns into its decay
    assert values["peak_mv_1"] == pytest.approx(10 * math.exp(-5e-9 / taus[0]), rel=1e-4)
    assert values["peak_mv_2"] == pytest.approx(-10 * math.exp(-5e-9 / taus[1]), rel=1e-4)


def test_kick_band_option(tmp_path):
    values = figures(kick(kick_file(tmp_path), "--band", "1"))
    assert values["settle_us"] == pytest.approx(0.2 * math.log(10), rel=0.002)


def test_kick_not_moving_fails(tmp_path):
    assert failed(kick(kick_file(tmp_path, peaks=(10e-3, 0.05e-3))))


def test_kick_never_settling_fails(tmp_path):
    assert failed(kick(kick_file(tmp_path, taus=(0.2e-6, 50e-6))))


# FILE CHECKS

VALID = {
    "loop": lambda tmp_path: loop_file(tmp_path, sweep(), poles(sweep(), 1e4, [10.0, 1e6, 3e6])),
    "step": lambda tmp_path: step_file(tmp_path, step_time(), first_order(step_time(), (2e-6, 2e-6))),
    "startup": lambda tmp_path: startup_file(tmp_path),
    "function": lambda tmp_path: function_file(tmp_path, (0, 0, 0)),
    "supply": lambda tmp_path: supply_file(tmp_path),
    "hold": lambda tmp_path: hold_file(tmp_path),
    "ramp": lambda tmp_path: ramp_file(tmp_path),
    "powerup": lambda tmp_path: powerup_file(tmp_path),

    "range": lambda tmp_path: range_file(tmp_path),
    "classab": lambda tmp_path: classab_file(tmp_path),
    "thd": lambda tmp_path: thd_file(tmp_path),
    "closed": lambda tmp_path: closed_file(tmp_path, peaked_follower(closed_sweep(), 500e3, 1.0)),
    "dcstep": lambda tmp_path: dcstep_file(tmp_path),
    "kick": lambda tmp_path: kick_file(tmp_path),
}
OPTIONS = {
    "loop": [],
    "step": ["--edges", "10e-6,60e-6", "--stop", str(STOP)],
    "startup": ["--off-below", "0.3"],
    "function": ["--levels", ",".join(map(str, LEVEL_ENDS)), "--quiet-end", "88e-6"],
    "supply": ["--window", SUPPLY_WINDOW],
    "hold": ["--start", "30e-6", "--hold", "61e-6", "--back", "62e-6"],
    "ramp": [],
    "powerup": [],

    "range": ["--toggles", "60e-6,120e-6", "--stop", "180e-6"],
    "classab": ["--edges", "2e-6,8e-6"],
    "thd": ["--frequency", "1e3", "--window", "1e-3,3e-3"],
    "closed": [],
    "dcstep": ["--edges", ",".join(map(str, LOAD_EDGES)), "--stop", str(LOAD_STOP)],
    "kick": ["--kicks", ",".join(map(str, KICKS))],
}
KINDS = list(VALID)


def check(kind, path):
    return run(kind, "--file", str(path), *OPTIONS[kind], env=temperature_env())


def edit_lines(path, change):
    lines = Path(path).read_text().splitlines()
    Path(path).write_text("\n".join(change(lines)) + "\n")


@pytest.mark.parametrize("kind", KINDS)
def test_valid_file_passes(tmp_path, kind):
    assert check(kind, VALID[kind](tmp_path)).returncode == 0


@pytest.mark.parametrize("kind", KINDS)
def test_default_file_from_signoff_dir(tmp_path, kind):
    VALID[kind](tmp_path)
    result = run(kind, *OPTIONS[kind], env={**temperature_env(), "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr


def test_no_file_and_no_signoff_dir_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT), "loop"], capture_output=True, text=True,
                            env=environment)
    assert failed(result)


@pytest.mark.parametrize("kind", KINDS)
def test_missing_file_fails(tmp_path, kind):
    assert failed(check(kind, tmp_path / f"{kind}.txt"))


@pytest.mark.parametrize("kind", KINDS)
def test_empty_file_fails(tmp_path, kind):
    path = tmp_path / f"{kind}.txt"
    path.write_text("")
    assert failed(check(kind, path))


@pytest.mark.parametrize("kind", KINDS)
def test_header_only_fails(tmp_path, kind):
    path = VALID[kind](tmp_path)
    edit_lines(path, lambda lines: lines[:1])
    assert failed(check(kind, path))


@pytest.mark.parametrize("kind", KINDS)
def test_too_few_rows_fails(tmp_path, kind):
    path = VALID[kind](tmp_path)
    edit_lines(path, lambda lines: lines[:2])
    assert failed(check(kind, path))


@pytest.mark.parametrize("kind", KINDS)
def test_garbled_line_fails(tmp_path, kind):
    path = VALID[kind](tmp_path)
    def garble(lines):
        fields = lines[50].split()
        fields[1] = "x" + fields[1][1:]
        return lines[:50] + ["  ".join(fields)] + lines[51:]

    edit_lines(path, garble)
    assert failed(check(kind, path))


@pytest.mark.parametrize("kind", KINDS)
def test_short_line_fails(tmp_path, kind):
    path = VALID[kind](tmp_path)
    edit_lines(path, lambda lines: lines[:50] + [lines[50].rsplit(None, 1)[0]] + lines[51:])
    assert failed(check(kind, path))


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_not_a_number_fails(tmp_path, kind, value):
    path = VALID[kind](tmp_path)

    def spoil(lines):
        fields = lines[60].split()
        fields[-1] = value
        return lines[:60] + ["  ".join(fields)] + lines[61:]

    edit_lines(path, spoil)
    assert failed(check(kind, path))


@pytest.mark.parametrize("kind, column", [
    ("loop", "t"), ("step", "vin"), ("step", "out"), ("step", "vf"), ("step", "vgc"), ("step", "inr"), ("step", "icl"),
    ("startup", "vres"), ("startup", "vgs_start"),
    ("function", "vin"), ("function", "out"), ("function", "idd"),
    ("supply", "vin"), ("supply", "out"), ("supply", "idd"),
    ("hold", "vin"), ("hold", "out"), ("hold", "idd"), ("hold", "vf"), ("hold", "inr"),
    ("ramp", "supply"), ("ramp", "out"), ("ramp", "idd"), ("ramp", "im8"),
    ("powerup", "supply"), ("powerup", "vin"), ("powerup", "out"), ("powerup", "v1"),
    ("powerup", "vf"), ("powerup", "idd"),

    ("range", "pin"), ("range", "supply"), ("range", "out"),
    ("classab", "vin"), ("classab", "out"), ("classab", "iload"), ("classab", "im8"),
    ("thd", "inp"), ("thd", "out"),
    ("closed", "h"), ("closed", "hs"), ("dcstep", "vin"), ("dcstep", "out"), ("dcstep", "iload"),
    ("kick", "out"),
])
def test_missing_column_fails(tmp_path, kind, column):
    path = VALID[kind](tmp_path)
    edit_lines(path, lambda lines: [lines[0].replace(f" {column} ", " other ")] + lines[1:])
    assert failed(check(kind, path))


@pytest.mark.parametrize("kind, scale", [("loop", "time"), ("step", "frequency"),
                                         ("startup", "index"), ("function", "frequency"),
                                         ("supply", "frequency"),
                                         ("hold", "frequency"), ("ramp", "frequency"),
                                         ("powerup", "frequency"), ("range", "frequency"),
                                         ("classab", "frequency"), ("thd", "frequency"),
                                         ("dcstep", "frequency")])
def test_wrong_scale_fails(tmp_path, kind, scale):
    path = VALID[kind](tmp_path)
    edit_lines(path, lambda lines: [lines[0].replace(lines[0].split()[0], scale, 1)] + lines[1:])
    assert failed(check(kind, path))


# HELD INPUT

HOLD_START = 30e-6
HOLD_END = 61e-6
BACK = 62e-6


def hold_file(tmp_path, level=0.3, ripple=0.0, excursions=((4e-3, 3e-6),), supply=20e-6, offset=0.0,
              back_offset=None, vf=None, inr=None):
    """out at vin + offset before the hold and vin + back_offset (default offset) after it."""
    time = np.arange(9001) * 10e-9
    vin = np.interp(time, [0, HOLD_START, 31e-6, HOLD_END, BACK, 90e-6],
                    [0.9, 0.9, level, level, 0.9, 0.9])
    out = vin + ripple / 2 * np.sin(2 * np.pi * time / 4e-6) * (time > 31e-6) * (time < HOLD_END)
    out = out + np.where(time < BACK, offset, offset if back_offset is None else back_offset)

    # Each excursion decays from its size at BACK with its own time constant.
    after = np.clip(time - BACK, 0, None)
    for size, tau in excursions:
        out = out + size * np.exp(-after / tau) * (time >= BACK)
    idd = supply + 300e-6 * bump(time, 5e-6, 2e-6)
    return write_table(tmp_path / "hold.txt", [
        ("time", time), ("vin", vin), ("out", out), ("idd", idd),
        ("vf", np.full_like(time, 0.12) if vf is None else vf),
        ("inr", np.full_like(time, 1e-6) if inr is None else inr)])


def hold(path, *options, start=HOLD_START):
    return run("hold", "--file", str(path), "--start", str(start), "--hold", str(HOLD_END),
               "--back", str(BACK), *options)


@pytest.mark.parametrize("ripple", [2e-3, 20e-3])
def test_hold_peak_to_peak(tmp_path, ripple):
    values = figures(hold(hold_file(tmp_path, ripple=ripple)))
    assert values["pp_mv"] == pytest.approx(ripple * 1e3, rel=1e-3)
    assert values["out_mv"] == pytest.approx(300, abs=0.1)
    assert values["idd_max_ua"] == pytest.approx(20, abs=1e-3)


@pytest.mark.parametrize("size", [4e-3, -4e-3])
def test_hold_recovery_time(tmp_path, size):
    values = figures(hold(hold_file(tmp_path, excursions=((size, 3e-6),))))
    assert values["recover_us"] == pytest.approx(3 * math.log(4 / 0.9), abs=0.02)
    assert values["level_mv"] == pytest.approx(900, abs=1e-4)


@pytest.mark.parametrize("offset", [1.13e-3, -1.13e-3])
def test_hold_recovery_about_its_own_level(tmp_path, offset):
    # Back to the level it held before the hold, 1.13 mV off vin, which is outside the band about vin
    values = figures(hold(hold_file(tmp_path, offset=offset)))
    assert values["level_mv"] == pytest.approx(900 + offset * 1e3, abs=1e-4)
    assert values["recover_us"] == pytest.approx(3 * math.log(4 / 0.9), abs=0.02)


def test_hold_back_at_vin_but_off_its_own_level(tmp_path):
    path = hold_file(tmp_path, offset=1.13e-3, back_offset=0.0)
    assert figures(hold(path))["recover_us"] == 999


def test_hold_recovery_band_about_the_level(tmp_path):
    # Settling 0.5 mV off the level, inside the band, which out enters once the 4 mV has decayed to 0.4 mV
    path = hold_file(tmp_path, offset=1.13e-3, back_offset=1.13e-3 + 0.5e-3)
    assert figures(hold(path))["recover_us"] == pytest.approx(3 * math.log(4 / 0.4), abs=0.02)


@pytest.mark.parametrize("excursions", [((4e-3, 2e-6), (2e-3, 6e-6)), ((2e-3, 6e-6), (4e-3, 2e-6))])
def test_hold_recovery_takes_the_last_crossing(tmp_path, excursions):
    path = hold_file(tmp_path, excursions=excursions)
    time = np.arange(9001) * 10e-9
    error = sum(size * np.exp(-(time - BACK) / tau) for size, tau in excursions)
    expected = (time[np.nonzero((time >= BACK) & (np.abs(error) > 0.9e-3))[0][-1]] - BACK) / 1e-6
    assert figures(hold(path))["recover_us"] == pytest.approx(expected, abs=0.02)


def test_hold_band_option(tmp_path):
    values = figures(hold(hold_file(tmp_path), "--band", "1.8"))
    assert values["recover_us"] == pytest.approx(3 * math.log(4 / 1.8), abs=0.02)


def test_hold_never_recovered(tmp_path):
    values = figures(hold(hold_file(tmp_path, excursions=((4e-3, 1e-3),))))
    assert values["recover_us"] == 999


def test_hold_already_back(tmp_path):
    assert figures(hold(hold_file(tmp_path, excursions=())))["recover_us"] == 0


@pytest.mark.parametrize("dips", [(0.5, 0.3), (0.3, 0.5)])
def test_hold_least_vf_and_nr_current(tmp_path, dips):
    # One dip in the hold and one in the recovery; a deeper one before --start counts for neither.
    time = np.arange(9001) * 10e-9
    shape = dips[0] * bump(time, 45e-6, 2e-6) + dips[1] * bump(time, 70e-6, 2e-6) + 0.9 * bump(time, 10e-6, 2e-6)
    path = hold_file(tmp_path, vf=0.12 * (1 - shape), inr=1e-6 * (1 - shape))
    values = figures(hold(path))
    assert values["vf_min_mv"] == pytest.approx(120 * 0.5, abs=1e-3)
    assert values["nr_min_na"] == pytest.approx(1000 * 0.5, abs=1e-3)


def test_hold_without_start_fails(tmp_path):
    result = run("hold", "--file", str(hold_file(tmp_path)), "--hold", str(HOLD_END), "--back", str(BACK))
    assert failed(result)
    assert "--start" in result.stderr


def test_hold_input_not_back_at_its_level_fails(tmp_path):
    path = hold_file(tmp_path)
    data = np.loadtxt(path, skiprows=1)
    data[data[:, 0] > 80e-6, 1] += 2e-3
    write_table(path, [(name, data[:, column]) for column, name in
                       enumerate(("time", "vin", "out", "idd", "vf", "inr"))])
    assert failed(hold(path))


def test_hold_moving_input_fails(tmp_path):
    assert failed(run("hold", "--file", str(hold_file(tmp_path)), "--start", str(HOLD_START),
                      "--hold", "64e-6", "--back", "70e-6", "--settle", "10"))


def test_hold_input_kicked_by_the_output_passes(tmp_path):
    path = hold_file(tmp_path, ripple=0.4)
    data = np.loadtxt(path, skiprows=1)
    data[:, 1] += 0.01 * (data[:, 2] - data[:, 1])
    write_table(path, [(name, data[:, column]) for column, name in
                       enumerate(("time", "vin", "out", "idd", "vf", "inr"))])
    assert figures(hold(path))["pp_mv"] == pytest.approx(400, rel=1e-3)


@pytest.mark.parametrize("offset", [25e-3, -25e-3])
def test_hold_not_starting_at_the_operating_point_fails(tmp_path, offset):
    path = hold_file(tmp_path)
    data = np.loadtxt(path, skiprows=1)
    data[data[:, 0] < HOLD_START, 2] += offset
    write_table(path, [(name, data[:, column]) for column, name in
                       enumerate(("time", "vin", "out", "idd", "vf", "inr"))])
    result = hold(path)
    assert failed(result)
    assert "before the hold" in result.stderr


def test_hold_start_after_the_window_fails(tmp_path):
    assert failed(hold(hold_file(tmp_path), start=45e-6))


def test_hold_short_data_fails(tmp_path):
    assert failed(hold(hold_file(tmp_path), "--settle", "30"))


def test_hold_swapped_times_fail(tmp_path):
    assert failed(run("hold", "--file", str(hold_file(tmp_path)), "--start", str(HOLD_START),
                      "--hold", str(BACK), "--back", str(HOLD_END)))


# SLOW POWER-UP

def ramp_file(tmp_path, bumps=(), supply_end=1.8, peak=60e-6, m8_peaks=((80e-6, 600e-6),)):
    time = np.arange(11001) * 100e-9
    supply = supply_end * np.clip(time / 1e-3, 0, 1)

    # Flat at 0 V up to 500 us, then following vdd/2 up to a flat 0.6 V, so each
    # bump sits on a flat stretch.
    out = np.where(time < 500e-6, 0.0, np.minimum(supply / 2, 0.6))
    for height, centre in bumps:
        out = out + height * bump(time, centre, 10e-6)
    idd = 10e-6 + (peak - 10e-6) * bump(time, 700e-6, 5e-6)
    im8 = np.full_like(time, 30e-6)
    for height, centre in m8_peaks:
        im8 = im8 + (height - 30e-6) * bump(time, centre, 5e-6)
    return write_table(tmp_path / "ramp.txt", [("time", time), ("supply", supply), ("vin", supply / 2),
                                               ("out", out), ("idd", idd), ("im8", im8)])


def ramp(path, *options):
    return run("ramp", "--file", str(path), *options)


def test_ramp_monotonic(tmp_path):
    values = figures(ramp(ramp_file(tmp_path)))
    assert values["excess_mv"] == pytest.approx(0, abs=1e-4)
    assert values["net_mv"] == pytest.approx(150, abs=0.1)
    assert values["idd_max_ua"] == pytest.approx(60, abs=0.01)
    assert values["peak_mv"] == pytest.approx(600, abs=1e-3)
    assert values["final_error_mv"] == pytest.approx(600 - 900, abs=1e-3)


@pytest.mark.parametrize("height", [5e-3, -5e-3])
def test_ramp_bump_counts_twice(tmp_path, height):
    assert figures(ramp(ramp_file(tmp_path, [(height, 800e-6)])))["excess_mv"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("bumps", [((3e-3, 800e-6), (-8e-3, 900e-6)), ((-8e-3, 800e-6), (3e-3, 900e-6))])
def test_ramp_every_bump_counts(tmp_path, bumps):
    assert figures(ramp(ramp_file(tmp_path, bumps)))["excess_mv"] == pytest.approx(22, rel=1e-3)


def test_ramp_ignores_bumps_below_start_level(tmp_path):
    path = ramp_file(tmp_path, [(20e-3, 300e-6), (5e-3, 800e-6)])
    assert figures(ramp(path))["excess_mv"] == pytest.approx(10, rel=1e-3)
    assert figures(ramp(path, "--from-vdd", "0.3"))["excess_mv"] == pytest.approx(50, rel=1e-3)


def test_ramp_peak(tmp_path):
    assert figures(ramp(ramp_file(tmp_path, [(30e-3, 800e-6)])))["peak_mv"] == pytest.approx(630, abs=1e-3)


@pytest.mark.parametrize("m8_peaks", [((120e-6, 400e-6), (70e-6, 800e-6)), ((70e-6, 400e-6), (120e-6, 800e-6))])
def test_ramp_m8_peak(tmp_path, m8_peaks):
    assert figures(ramp(ramp_file(tmp_path, m8_peaks=m8_peaks)))["m8_peak_ua"] == pytest.approx(120, abs=1e-3)


def test_ramp_supply_short_of_start_fails(tmp_path):
    assert failed(ramp(ramp_file(tmp_path, supply_end=0.8)))


# POWER-UP AND BROWN-OUT

def powerup_file(tmp_path, v1_bump=(0.0, 1.5e-6), vf_bump=(0.0, 1.5e-6), out_bumps=(),
                 dip=False, supply_end=1.8, inr=None, im8=None):
    """Supply up in 1 us (or up, down to 0.9 V and back for a dip), v1 at the supply."""
    time = np.arange(8001) * 10e-9
    supply = supply_end * np.clip(time / 1e-6, 0, 1)
    if dip:
        supply = np.interp(time, [0, 1e-6, 10e-6, 11e-6, 30e-6, 31e-6, 80e-6],
                           [0, supply_end, supply_end, 0.9, 0.9, supply_end, supply_end])
    vin = np.full_like(time, 0.9)
    out = np.minimum(supply, 0.9)
    for height, centre in out_bumps:
        out = out + height * bump(time, centre, 0.5e-6)
    v1 = supply + v1_bump[0] * bump(time, v1_bump[1], 50e-9)
    vf = 0.1 * supply / supply_end - vf_bump[0] * bump(time, vf_bump[1], 50e-9)
    idd = 40e-6 + 1e-3 * bump(time, 1.5e-6, 30e-9)
    columns = [("time", time), ("supply", supply), ("vin", vin), ("out", out), ("v1", v1), ("vf", vf),
               ("idd", idd)]
    columns += [("inr", np.full_like(time, 1e-6) if inr is None else inr),
                ("im8", np.full_like(time, 30e-6) if im8 is None else im8)]
    return write_table(tmp_path / "powerup.txt", columns)


def powerup(path, *options):
    return run("powerup", "--file", str(path), *options)


def test_powerup_quiet(tmp_path):
    values = figures(powerup(powerup_file(tmp_path)))
    assert values["beyond_mv"] == pytest.approx(0, abs=1e-4)
    assert values["overshoot_mv"] == pytest.approx(0, abs=1e-4)
    assert values["rise_us"] == pytest.approx(0.53, abs=0.011)
    assert values["idd_max_ua"] == pytest.approx(1040, rel=1e-3)


@pytest.mark.parametrize("v1_height, vf_depth", [(0.4, 0.3), (0.3, 0.5)])
def test_powerup_worst_node_beyond_rail(tmp_path, v1_height, vf_depth):
    # v1 rises above vdd, vf falls from 0.1 V to below vss
    values = figures(powerup(powerup_file(tmp_path, (v1_height, 2e-6), (vf_depth, 3e-6))))
    assert values["v1_beyond_mv"] == pytest.approx(v1_height * 1e3, rel=1e-3)
    assert values["vf_beyond_mv"] == pytest.approx(vf_depth * 1e3 - 100, rel=1e-3)
    assert values["beyond_mv"] == pytest.approx(400, rel=1e-3)


def test_powerup_node_below_supply_is_not_beyond(tmp_path):
    values = figures(powerup(powerup_file(tmp_path, (-0.3, 2e-6))))
    assert values["v1_beyond_mv"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("bumps, worst", [(((30e-3, 5e-6), (-50e-3, 8e-6)), 30),
                                          (((-50e-3, 5e-6), (30e-3, 8e-6)), 30),
                                          (((10e-3, 5e-6), (45e-3, 8e-6)), 45)])
def test_powerup_overshoot_above_input(tmp_path, bumps, worst):
    assert figures(powerup(powerup_file(tmp_path, out_bumps=bumps)))["overshoot_mv"] == \
        pytest.approx(worst, rel=1e-3)


def test_powerup_overshoot_counts_from_the_return(tmp_path):
    # The bump at 20 us sits inside the dip, the one at 30.3 us on the return
    # ramp (supply 1.17 to 1.71 V), and the one at 40 us after it.
    path = powerup_file(tmp_path, out_bumps=((200e-3, 20e-6), (60e-3, 30.3e-6), (20e-3, 40e-6)),
                        dip=True)
    values = figures(powerup(path))
    assert values["rise_us"] == pytest.approx(30.06, abs=0.011)
    assert values["overshoot_mv"] == pytest.approx(60, rel=1e-3)
    assert figures(powerup(path, "--from-vdd", "1.75"))["overshoot_mv"] == pytest.approx(20, rel=1e-3)


def test_powerup_unpowered_fails(tmp_path):
    assert failed(powerup(powerup_file(tmp_path, supply_end=0.8)))


def test_powerup_short_data_after_supply_fails(tmp_path):
    assert failed(powerup(powerup_file(tmp_path), "--settle", "100"))


def test_powerup_supply_never_below_start_fails(tmp_path):
    assert failed(powerup(powerup_file(tmp_path), "--from-vdd", "0"))
    assert failed(powerup(powerup_file(tmp_path, dip=True), "--from-vdd", "1.9"))


def test_powerup_flat_supply_fails(tmp_path):
    path = powerup_file(tmp_path)
    edit_lines(path, lambda lines: [lines[0]] + [line for line in lines[1:]
                                                if float(line.split()[0]) >= 1e-6])
    assert failed(powerup(path))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_brownout_least_nr_current_vf_and_m8_peak(tmp_path, order):
    # Two unequal dips and peaks after the dip starts at 10 us, and deeper ones during the power-up
    time = np.arange(8001) * 10e-9
    centres = np.array([20e-6, 40e-6])[list(order)]
    inr = 1e-6 - 0.9e-6 * bump(time, 1.5e-6, 0.3e-6)
    inr -= 0.6e-6 * bump(time, centres[0], 1e-6) + 0.2e-6 * bump(time, centres[1], 1e-6)
    im8 = 30e-6 + 200e-6 * bump(time, 1.5e-6, 0.3e-6)
    im8 += 90e-6 * bump(time, centres[0], 1e-6) + 50e-6 * bump(time, centres[1], 1e-6)
    path = powerup_file(tmp_path, dip=True, inr=inr, im8=im8)
    values = figures(powerup(path, "--dip", "10e-6"))
    assert values["nr_min_na"] == pytest.approx(400, abs=1e-3)
    assert values["m8_peak_ua"] == pytest.approx(120, abs=1e-3)
    assert values["overshoot_mv"] == pytest.approx(0, abs=1e-4)


def test_brownout_least_vf(tmp_path):
    # vf follows the supply, 0 V at the start, 50 mV in the dip and 20 mV at a dip of 80 mV after the return
    path = powerup_file(tmp_path, vf_bump=(0.08, 40e-6), dip=True)
    assert figures(powerup(path, "--dip", "10e-6"))["vf_min_mv"] == pytest.approx(20, abs=1e-3)


def test_powerup_without_dip_needs_no_sense_columns(tmp_path):
    path = powerup_file(tmp_path)
    edit_lines(path, lambda lines: [" ".join(line.split()[:-2]) for line in lines])
    values = figures(powerup(path))
    assert "nr_min_na" not in values and "m8_peak_ua" not in values


@pytest.mark.parametrize("column", ["inr", "im8"])
def test_brownout_missing_sense_column_fails(tmp_path, column):
    path = powerup_file(tmp_path, dip=True)
    edit_lines(path, lambda lines: [lines[0].replace(f" {column} ", " other ")] + lines[1:])
    assert failed(powerup(path, "--dip", "10e-6"))


def test_brownout_dip_not_from_the_full_supply_fails(tmp_path):
    assert failed(powerup(powerup_file(tmp_path, dip=True), "--dip", "0.5e-6"))
    assert failed(powerup(powerup_file(tmp_path, dip=True), "--dip", "35e-6"))


# RANGE CHANGE

TOGGLES = (60e-6, 120e-6)
RANGE_STOP = 180e-6


def range_file(tmp_path, bumps=((5e-3, 2e-6), (-5e-3, 2e-6)), shifts=(0.5e-3, -0.5e-3), falling_first=False,
               supply=1.8, ripple=0.0):
    """out at 0.9 V, with at each toggle a step to a new level and a decaying bump on top."""
    time = np.arange(9001) * 20e-9
    rise, fall = (TOGGLES[1], TOGGLES[0]) if falling_first else TOGGLES
    pin = supply * np.interp(time, [0, rise, rise + 1e-6, fall, fall + 1e-6, RANGE_STOP],
                             [0, 0, 1, 1, 0, 0])
    if falling_first:
        pin = supply - pin
    out = 0.9 + ripple / 2 * np.sin(2 * np.pi * time / 4e-6) * (time > TOGGLES[0])
    for toggle, (size, tau), shift in zip(TOGGLES, bumps, shifts):
        after = np.clip(time - toggle, 0, None)
        out = out + shift * (1 - np.exp(-after / 0.2e-6)) + size * (after / tau) * np.exp(1 - after / tau)
    return write_table(tmp_path / "range.txt", [("time", time), ("pin", pin),
                                                ("supply", np.full_like(time, supply)), ("out", out)])


def change(path, *options):
    return run("range", "--file", str(path), "--toggles", ",".join(map(str, TOGGLES)),
               "--stop", str(RANGE_STOP), *options)


def bump_recovery(size, tau, band=0.9e-3):
    """Last time after the toggle at which size (t/tau) e^(1 - t/tau) falls through band."""
    t = np.linspace(tau, 40 * tau, 200001)
    return t[np.nonzero(size * (t / tau) * np.exp(1 - t / tau) > band)[0][-1]] / 1e-6


def test_range_glitch_and_recovery(tmp_path):
    values = figures(change(range_file(tmp_path, shifts=(0, 0))))
    assert values["glitch_mv_1"] == pytest.approx(5, rel=1e-3)
    assert values["glitch_mv_2"] == pytest.approx(5, rel=1e-3)
    assert values["recover_us_1"] == pytest.approx(bump_recovery(5e-3, 2e-6), abs=0.03)
    assert values["shift_mv_1"] == pytest.approx(0, abs=1e-3)


def test_range_glitch_counts_from_the_old_level(tmp_path):
    values = figures(change(range_file(tmp_path, bumps=((1e-6, 2e-6), (1e-6, 2e-6)), shifts=(3e-3, -3e-3))))
    assert values["glitch_mv_1"] == pytest.approx(3, rel=1e-2)
    assert values["shift_mv_1"] == pytest.approx(3, rel=1e-2)
    assert values["shift_mv_2"] == pytest.approx(-3, rel=1e-2)


@pytest.mark.parametrize("bumps", [((8e-3, 2e-6), (3e-3, 1e-6)), ((3e-3, 1e-6), (8e-3, 2e-6))])
def test_range_worst_toggle(tmp_path, bumps):
    values = figures(change(range_file(tmp_path, bumps=bumps, shifts=(0, 0))))
    assert values["glitch_mv"] == pytest.approx(8, rel=1e-3)
    assert values["recover_us"] == pytest.approx(bump_recovery(8e-3, 2e-6), abs=0.03)


@pytest.mark.parametrize("size", [4e-3, -4e-3])
def test_range_sign_of_the_bump(tmp_path, size):
    values = figures(change(range_file(tmp_path, bumps=((size, 2e-6), (size, 2e-6)), shifts=(0, 0))))
    assert values["glitch_mv"] == pytest.approx(4, rel=1e-3)


def test_range_band_option(tmp_path):
    path = range_file(tmp_path, shifts=(0, 0))
    assert figures(change(path, "--band", "1.8"))["recover_us_1"] == \
        pytest.approx(bump_recovery(5e-3, 2e-6, 1.8e-3), abs=0.03)


def test_range_quiet_output_recovers_at_once(tmp_path):
    values = figures(change(range_file(tmp_path, bumps=((0.1e-3, 2e-6), (0.1e-3, 2e-6)), shifts=(0, 0))))
    assert values["recover_us"] == 0


def test_range_pin_falling_first_fails(tmp_path):
    assert failed(change(range_file(tmp_path, falling_first=True)))


def test_range_ringing_never_recovers(tmp_path):
    values = figures(change(range_file(tmp_path, ripple=4e-3)))
    assert values["recover_us"] == 999


def test_range_swapped_toggles_fail(tmp_path):
    assert failed(run("range", "--file", str(range_file(tmp_path)), "--toggles", "120e-6,60e-6",
                      "--stop", str(RANGE_STOP)))


def test_range_stop_beyond_data_fails(tmp_path):
    assert failed(run("range", "--file", str(range_file(tmp_path)), "--toggles", "60e-6,120e-6",
                      "--stop", "200e-6"))


# RANGE PROOF

def proof_files(tmp_path, given_a0, low_a0):
    """Single-pole loops at 10 Hz, so each UGB is 10 Hz times its DC gain."""
    frequency = sweep()
    given = write_table(tmp_path / "loop.txt", [("frequency", frequency),
                                                ("t", poles(frequency, given_a0, [10.0]))])
    low = write_table(tmp_path / "loop_low.txt", [("frequency", frequency),
                                                  ("t", poles(frequency, low_a0, [10.0]))])
    return given, low


def test_loop_proof_ratio(tmp_path):
    given, low = proof_files(tmp_path, 1e4, 2e4)
    values = figures(run("loop", "--file", str(given), "--low-file", str(low), "--proof", "0.75"))
    assert values["ugb_khz"] == pytest.approx(100.0, rel=0.002)
    assert values["ugb_low_khz"] == pytest.approx(200.0, rel=0.002)
    assert values["ugb_ratio"] == pytest.approx(0.5, rel=0.002)


def withheld(result):
    """The proof's figures alone, with the refusal on stderr."""
    assert result.returncode == 0, result.stderr
    assert "range change does not show" in result.stderr
    return figures(result)


def test_loop_proof_swapped_levels_withhold(tmp_path):
    given, low = proof_files(tmp_path, 2e4, 1e4)
    values = withheld(run("loop", "--file", str(given), "--low-file", str(low), "--proof", "0.75"))
    assert set(values) == {"ugb_khz", "ugb_low_khz", "ugb_ratio"}
    assert values["ugb_ratio"] == pytest.approx(2.0, rel=0.002)


@pytest.mark.parametrize("low_a0", [1e4, 1.25e4])
def test_loop_proof_without_range_change_withholds(tmp_path, low_a0):
    # 1.25 times is a change, but smaller than the proof asks for
    given, low = proof_files(tmp_path, 1e4, low_a0)
    values = withheld(run("loop", "--file", str(given), "--low-file", str(low), "--proof", "0.75"))
    assert "pm_deg" not in values and "gain_db" not in values
    assert values["ugb_ratio"] == pytest.approx(1e4 / low_a0, rel=0.002)


def test_loop_proof_missing_low_file_fails(tmp_path):
    given, low = proof_files(tmp_path, 1e4, 2e4)
    low.unlink()
    assert failed(run("loop", "--file", str(given), "--low-file", str(low), "--proof", "0.75"))


def test_loop_proof_garbled_low_file_fails(tmp_path):
    given, low = proof_files(tmp_path, 1e4, 2e4)
    edit_lines(low, lambda lines: lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:])
    assert failed(run("loop", "--file", str(given), "--low-file", str(low), "--proof", "0.75"))


@pytest.mark.parametrize("share", ["0", "1", "1.5", "-0.5"])
def test_loop_proof_share_outside_range_fails(tmp_path, share):
    given, low = proof_files(tmp_path, 1e4, 2e4)
    assert failed(run("loop", "--file", str(given), "--low-file", str(low), "--proof", share))


def test_loop_proof_defaults_to_signoff_dir(tmp_path):
    proof_files(tmp_path, 1e4, 2e4)
    values = figures(run("loop", "--proof", "0.75", env={"SIGNOFF_DIR": str(tmp_path)}))
    assert values["ugb_ratio"] == pytest.approx(0.5, rel=0.002)


def test_step_proof(tmp_path):
    path = step_file(tmp_path, step_time(), first_order(step_time(), (2e-6, 2e-6)))
    given, low = proof_files(tmp_path, 1e4, 2.5e4)
    values = figures(step(path, "--loop-file", str(given), "--low-file", str(low), "--proof", "0.75"))
    assert values["ugb_ratio"] == pytest.approx(0.4, rel=0.002)
    assert values["proof_ugb_khz"] == pytest.approx(100.0, rel=0.002)


def test_step_proof_without_range_change_withholds(tmp_path):
    path = step_file(tmp_path, step_time(), first_order(step_time(), (2e-6, 2e-6)))
    given, low = proof_files(tmp_path, 1e4, 1e4)
    values = withheld(step(path, "--loop-file", str(given), "--low-file", str(low), "--proof", "0.75"))
    assert set(values) == {"proof_ugb_khz", "proof_ugb_low_khz", "ugb_ratio"}
    assert values["ugb_ratio"] == pytest.approx(1.0, rel=0.002)


def test_function_proof_missing_loop_fails(tmp_path):
    path = function_file(tmp_path, (0, 0, 0))
    given, low = proof_files(tmp_path, 1e4, 2e4)
    given.unlink()
    assert failed(run("function", "--file", str(path), "--levels", ",".join(map(str, LEVEL_ENDS)),
                      "--quiet-end", "88e-6", "--loop-file", str(given), "--low-file", str(low),
                      "--proof", "0.75"))


# INPUT OFFSET

def offset_file(tmp_path, error=2e-3):
    # Uneven steps, and a large error outside the window
    time = np.concatenate([np.linspace(0, 36e-6, 50, endpoint=False), np.linspace(36e-6, 40e-6, 7)])
    errors = np.where(time < 36e-6, 0.3, error)
    return write_table(tmp_path / "offset.txt", [("time", time), ("error", errors),
                                                 ("v1", np.full_like(time, 1.45)),
                                                 ("vf", np.full_like(time, 0.1))])


def offset(path, *options):
    return run("offset", "--file", str(path), "--window", "36e-6,40e-6", *options)


@pytest.mark.parametrize("error", [2e-3, -2e-3])
def test_offset_mean_and_sign(tmp_path, error):
    values = figures(offset(offset_file(tmp_path, error)))
    assert values["offset_mv"] == pytest.approx(error * 1e3, rel=1e-6)
    assert values["v1_mv"] == pytest.approx(1450.0, rel=1e-9)
    assert values["vf_mv"] == pytest.approx(100.0, rel=1e-9)


def test_offset_time_weighted(tmp_path):
    # A short spike between two long steps counts by its time, not its sample count
    time = np.array([36e-6, 36.1e-6, 36.2e-6, 40e-6])
    errors = np.array([1e-3, 1e-3, 1e-3, 1e-3])
    errors[1] = 11e-3
    path = write_table(tmp_path / "offset.txt", [("time", time), ("error", errors),
                                                 ("v1", np.ones(4)), ("vf", np.ones(4))])
    values = figures(offset(path))
    assert values["offset_mv"] == pytest.approx(1.0 + 10.0 * 0.1e-6 / 4e-6, rel=1e-6)


def test_offset_proof(tmp_path):
    given, low = proof_files(tmp_path, 1e4, 2e4)
    values = figures(offset(offset_file(tmp_path), "--loop-file", str(given), "--low-file", str(low),
                            "--proof", "0.75"))
    assert values["offset_mv"] == pytest.approx(2.0, rel=1e-6)
    assert values["ugb_ratio"] == pytest.approx(0.5, rel=0.002)


def test_offset_proof_without_range_change_withholds(tmp_path):
    given, low = proof_files(tmp_path, 1e4, 1e4)
    values = withheld(offset(offset_file(tmp_path), "--loop-file", str(given), "--low-file", str(low),
                             "--proof", "0.75"))
    assert "offset_mv" not in values
    assert values["ugb_ratio"] == pytest.approx(1.0, rel=0.002)


def test_offset_missing_column_fails(tmp_path):
    path = offset_file(tmp_path)
    edit_lines(path, lambda lines: [lines[0].replace(" vf ", " other ")] + lines[1:])
    assert failed(offset(path))


def op_file(tmp_path, rows=((2e-3, 1.45, 0.1),)):
    lines = ["point error v1 vf"] + [f"{k} {e!r} {a!r} {b!r}" for k, (e, a, b) in enumerate(rows)]
    path = tmp_path / "offset.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("error", [1.5e-3, -0.7e-3])
def test_offset_at_the_operating_point(tmp_path, error):
    values = figures(run("offset", "--file", str(op_file(tmp_path, ((error, 1.45, 0.1),))), "--op"))
    assert values["offset_mv"] == pytest.approx(error * 1e3, rel=1e-9)
    assert values["v1_mv"] == pytest.approx(1450.0, rel=1e-9)
    assert values["vf_mv"] == pytest.approx(100.0, rel=1e-9)


def test_offset_at_the_operating_point_with_its_proof(tmp_path):
    given, low = proof_files(tmp_path, 1e4, 2e4)
    values = figures(run("offset", "--file", str(op_file(tmp_path)), "--op", "--loop-file",
                         str(given), "--low-file", str(low), "--proof", "0.75"))
    assert values["offset_mv"] == pytest.approx(2.0, rel=1e-9)
    given, low = proof_files(tmp_path, 1e4, 1e4)
    values = withheld(run("offset", "--file", str(op_file(tmp_path)), "--op", "--loop-file",
                          str(given), "--low-file", str(low), "--proof", "0.75"))
    assert "offset_mv" not in values


def test_offset_operating_point_of_two_rows_fails(tmp_path):
    path = op_file(tmp_path, ((1e-3, 1.45, 0.1), (2e-3, 1.45, 0.1)))
    assert failed(run("offset", "--file", str(path), "--op"))


def test_offset_operating_point_garbled_or_short_fails(tmp_path):
    path = op_file(tmp_path)
    path.write_text(path.read_text().replace("0.1", "0.1x"))
    assert failed(run("offset", "--file", str(path), "--op"))
    path.write_text("point error v1\n0 1e-3 1.45\n")
    assert failed(run("offset", "--file", str(path), "--op"))
    path.write_text("point error v1 vf\n")
    assert failed(run("offset", "--file", str(path), "--op"))


def test_offset_needs_a_window_or_the_operating_point(tmp_path):
    assert failed(run("offset", "--file", str(offset_file(tmp_path))))
    assert failed(run("offset", "--file", str(op_file(tmp_path)), "--op", "--window", "0,1e-6"))


def test_offset_window_beyond_data_fails(tmp_path):
    assert failed(run("offset", "--file", str(offset_file(tmp_path)), "--window", "36e-6,50e-6"))


def test_offset_window_needs_two_times(tmp_path):
    assert failed(run("offset", "--file", str(offset_file(tmp_path)), "--window", "36e-6"))


# CLASS-AB OUTPUT

FALL, RISE = 2e-6, 8e-6


def classab_file(tmp_path, quiescent=20e-6, sinks=((120e-6, 4e-6),), sources=((90e-6, 10e-6),),
                 fall_rate=25e3, offset=0.0):
    """M8 at quiescent, off through the falling window while the sink pulls the load down."""
    time = np.arange(1401) * 10e-9
    vin = np.interp(time, [0, FALL, FALL + 1e-6, RISE, RISE + 1e-6, 14e-6], [0.9, 0.9, 0.2, 0.2, 1.2, 1.2])
    out = np.maximum(0.9 - fall_rate * np.clip(time - FALL, 0, RISE - FALL), 0.1)
    out = out + 50e3 * np.clip(time - RISE, 0, None) + offset

    # M8 off from the falling edge until the rising edge, the sink at rest elsewhere
    falling = (time > FALL) & (time < RISE)
    im8 = np.where(falling, 0.0, quiescent)
    sink = np.full_like(time, quiescent)
    for height, centre in sinks:
        sink = sink + (height - quiescent) * bump(time, centre, 0.5e-6)
    for height, centre in sources:
        im8 = im8 + (height - quiescent) * bump(time, centre, 0.5e-6)
    return write_table(tmp_path / "classab.txt", [("time", time), ("vin", vin), ("out", out),
                                                  ("iload", im8 - sink), ("im8", im8)])


def rewrite_classab(path, data):
    """Write back a classab table read with np.loadtxt and edited."""
    write_table(path, [(name, data[:, column]) for column, name in
                       enumerate(("time", "vin", "out", "iload", "im8"))])


def classab(path, *options, edges=(FALL, RISE)):
    return run("classab", "--file", str(path), "--edges", ",".join(map(str, edges)), *options)


def test_classab_ratios(tmp_path):
    values = figures(classab(classab_file(tmp_path)))
    assert values["iq_ua"] == pytest.approx(20, abs=1e-6)
    assert values["sink_peak_ua"] == pytest.approx(120, abs=1e-3)
    assert values["sink_ratio"] == pytest.approx(6.0, abs=1e-4)
    assert values["source_peak_ua"] == pytest.approx(90, abs=1e-3)
    assert values["source_ratio"] == pytest.approx(4.5, abs=1e-4)
    assert values["sink_end_us"] == pytest.approx(RISE / 1e-6, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_classab_largest_peak_either_way(tmp_path, order):
    sink_heights, source_heights = np.array([120e-6, 80e-6]), np.array([90e-6, 60e-6])
    sinks = list(zip(sink_heights[list(order)], (4e-6, 6e-6)))
    sources = list(zip(source_heights[list(order)], (10e-6, 12e-6)))
    values = figures(classab(classab_file(tmp_path, sinks=sinks, sources=sources)))
    assert values["sink_peak_ua"] == pytest.approx(120, abs=1e-3)
    assert values["source_peak_ua"] == pytest.approx(90, abs=1e-3)


def test_classab_sink_counts_while_out_is_above_the_floor(tmp_path):
    # out falls 0.2 V/us from 0.9 V and passes 0.35 V at 4.75 us, before the larger peak at 6 us
    path = classab_file(tmp_path, sinks=((70e-6, 4e-6), (150e-6, 6e-6)), fall_rate=0.2e6)
    values = figures(classab(path))
    assert values["sink_end_us"] == pytest.approx(4.75, abs=1e-6)
    assert values["sink_peak_ua"] == pytest.approx(70, abs=1e-3)
    assert figures(classab(path, "--above", "0.1"))["sink_peak_ua"] == pytest.approx(150, abs=1e-3)


def test_classab_quiescent_current_is_the_mean_before_the_edge(tmp_path):
    path = classab_file(tmp_path)
    data = np.loadtxt(path, skiprows=1)
    ripple = 4e-6 * np.sin(2 * np.pi * data[:, 0] / 0.25e-6)
    data[:, 4] += ripple
    data[:, 3] += ripple
    rewrite_classab(path, data)
    assert figures(classab(path))["iq_ua"] == pytest.approx(20, abs=1e-3)


def test_classab_output_not_falling_fails(tmp_path):
    result = classab(classab_file(tmp_path, fall_rate=0.0))
    assert failed(result)
    assert "out falls" in result.stderr


def test_classab_not_at_the_operating_point_fails(tmp_path):
    assert failed(classab(classab_file(tmp_path, offset=30e-3)))


def test_classab_swapped_edges_fail(tmp_path):
    assert failed(classab(classab_file(tmp_path), edges=(RISE, FALL)))
    assert failed(classab(classab_file(tmp_path), edges=(FALL, 20e-6)))


def held_slew_file(tmp_path):
    """The classab case with M8 at 70 uA over a 10 uA sink once out rises, and a 45 uA sink with M8 off as it falls."""
    path = classab_file(tmp_path)
    data = np.loadtxt(path, skiprows=1)
    time = data[:, 0]
    rising = time > RISE + 1e-6
    falling = (time > FALL + 1e-6) & (time < RISE + 5e-9)
    data[rising, 4] = 70e-6
    data[rising, 3] = 60e-6
    data[falling, 4] = 0.0
    data[falling, 3] = -45e-6
    rewrite_classab(path, data)
    return path


def test_classab_held_slew_currents(tmp_path):
    values = figures(classab(held_slew_file(tmp_path)))
    assert values["fall_slew_ua"] == pytest.approx(45, abs=1e-3)
    assert values["rise_slew_ua"] == pytest.approx(60, abs=1e-3)
    assert values["source_held_ua"] == pytest.approx(70, abs=1e-3)


def test_classab_held_window_longer_than_the_slew_fails(tmp_path):
    assert failed(classab(held_slew_file(tmp_path), "--held", "7"))


def test_classab_output_that_reached_inp_fails(tmp_path):
    path = held_slew_file(tmp_path)
    data = np.loadtxt(path, skiprows=1)
    data[:, 2] = np.where(data[:, 0] > 12e-6, data[:, 1], data[:, 2])
    rewrite_classab(path, data)
    result = classab(path)
    assert failed(result)
    assert "reached inp" in result.stderr


def test_classab_negative_quiescent_current_fails(tmp_path):
    assert failed(classab(classab_file(tmp_path, quiescent=-20e-6)))


# HARMONIC DISTORTION

SINE = 1e3  # Hz


def sine_time(stop=3e-3, largest=1e-6):
    """Uneven time points, as a transient with a step limit writes them."""
    steps = np.random.default_rng(7).uniform(0.2 * largest, largest, int(2 * stop / largest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.2 * largest], stop)


def thd_file(tmp_path, harmonics=(-60.0, -70.0, -80.0, -90.0), amplitude=0.1, inp_h2=-140.0,
             drift=0.0, stop=3e-3, largest=1e-6):
    """inp a 0.9 +- 0.1 V sine, out the same with harmonics 2, 3, ... at the given dBc."""
    time = sine_time(stop, largest)
    phase = 2 * np.pi * SINE * time
    inp = 0.9 + 0.1 * np.sin(phase) + 0.1 * 10 ** (inp_h2 / 20) * np.cos(2 * phase)
    out = 0.9 + amplitude * np.sin(phase - 0.3) + drift * time / stop
    for order, dbc in enumerate(harmonics, start=2):
        out = out + amplitude * 10 ** (dbc / 20) * np.sin(order * (phase - 0.3) + 0.7 * order)
    # A power-up transient before the window is left out of the fit
    out = np.where(time < 0.5e-3, 0.0, out)
    return write_table(tmp_path / "thd.txt", [("time", time), ("inp", inp), ("out", out)])


def thd(path, *options, window="1e-3,3e-3"):
    return run("thd", "--file", str(path), "--frequency", str(SINE), "--window", window, *options)


def power_sum_db(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def test_thd_known_harmonics(tmp_path):
    values = figures(thd(thd_file(tmp_path)))
    assert values["thd_db"] == pytest.approx(power_sum_db((-60, -70, -80, -90)), abs=0.01)
    assert values["h2_dbc"] == pytest.approx(-60, abs=0.01)
    assert values["h3_dbc"] == pytest.approx(-70, abs=0.01)
    assert values["amplitude_mv"] == pytest.approx(100, rel=1e-5)
    assert values["gain_db"] == pytest.approx(0, abs=1e-4)
    assert values["inp_thd_db"] == pytest.approx(-140, abs=0.1)


def test_thd_counts_every_harmonic_asked_for(tmp_path):
    levels = (-70, -75, -80, -85, -62, -90)
    path = thd_file(tmp_path, harmonics=levels)
    assert figures(thd(path))["thd_db"] == pytest.approx(power_sum_db(levels[:4]), abs=0.01)
    values = figures(thd(path, "--harmonics", "7"))
    assert values["thd_db"] == pytest.approx(power_sum_db(levels), abs=0.01)
    assert values["spur_order"] == 6 and values["spur_dbc"] == pytest.approx(-62, abs=0.01)


@pytest.mark.parametrize("levels, order", [((-60, -70, -95, -95), 2), ((-70, -60, -95, -95), 3),
                                           ((-95, -95, -80, -66), 5)])
def test_thd_worst_harmonic(tmp_path, levels, order):
    values = figures(thd(thd_file(tmp_path, harmonics=levels)))
    assert values["spur_order"] == order
    assert values["spur_dbc"] == pytest.approx(max(levels), abs=0.01)
    assert values["h2_dbc"] == pytest.approx(levels[0], abs=0.01)
    assert values["h3_dbc"] == pytest.approx(levels[1], abs=0.01)


def test_thd_gain_and_amplitude(tmp_path):
    values = figures(thd(thd_file(tmp_path, amplitude=0.08)))
    assert values["amplitude_mv"] == pytest.approx(80, rel=1e-5)
    assert values["gain_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-4)
    assert values["h2_dbc"] == pytest.approx(-60, abs=0.01)


@pytest.mark.parametrize("drift", [1e-3, -1e-3])
def test_thd_drift(tmp_path, drift):
    # A drift over two periods moves the mean of the last one by half of it
    values = figures(thd(thd_file(tmp_path, drift=drift * 1.5)))
    assert values["drift_mv"] == pytest.approx(drift * 1e3 / 2, rel=1e-3)
    assert figures(thd(thd_file(tmp_path)))["drift_mv"] == pytest.approx(0, abs=1e-4)


def test_thd_partial_period_fails(tmp_path):
    result = thd(thd_file(tmp_path), window="1e-3,2.5e-3")
    assert failed(result) and "whole number" in result.stderr


def test_thd_single_period_fails(tmp_path):
    result = thd(thd_file(tmp_path), window="2e-3,3e-3")
    assert failed(result) and "two periods" in result.stderr


def test_thd_window_beyond_data_fails(tmp_path):
    result = thd(thd_file(tmp_path, stop=2.6e-3))
    assert failed(result) and "outside the data" in result.stderr


def test_thd_coarse_steps_fail(tmp_path):
    result = thd(thd_file(tmp_path, largest=20e-6))
    assert failed(result) and "too coarse" in result.stderr


def test_thd_output_not_following_fails(tmp_path):
    result = thd(thd_file(tmp_path, amplitude=1e-3))
    assert failed(result) and "does not follow" in result.stderr


@pytest.mark.parametrize("options", [["--harmonics", "2"], ["--frequency", "0"]])
def test_thd_bad_option_fails(tmp_path, options):
    path = thd_file(tmp_path)
    result = run("thd", "--file", str(path), "--frequency", "1e3", "--window", "1e-3,3e-3", *options)
    assert failed(result)
