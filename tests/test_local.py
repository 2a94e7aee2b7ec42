import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from adfbamp_sim import local
from adfbamp_sim.measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "local.py"



def case(name):
    return (CASES / name).read_text()


# NETLIST EDIT

def test_cut_in_hierarchy():
    text, holder, moved, path = local.cut_netlist(case("local_hierarchy.spice"),
                                                  [case("local_parents.spice")])
    assert (holder, moved, path) == ("adfbamp_stage2", 2, ["xcore", "x2"])
    cells = local.subcircuits(local.logical_lines(text))
    body = {line.split()[0].lower(): line.split() for line in cells["adfbamp_stage2"]["body"]}
    assert body["xm6"][1:5] == ["v2", "v1_cut", "vdd", "vdd"]
    assert body["xm20"][1:5] == ["nc", "v1_cut", "vdd", "vdd"]
    assert body["xm24"][1:5] == ["v1", "gi", "vdd", "vdd"]
    assert body["xm25"][1:5] == ["v2", "v1", "vdd", "vdd"]
    assert body["vcut"][1:3] == ["v1_cut", "v1"]
    assert body["icut"][1:3] == ["0", "v1"]
    fb = cells["adfbamp_fb"]["body"][0].split()
    assert fb[1:5] == ["vf", "v1", "vf", "vss"]


def test_cut_in_flat_extraction():
    text, holder, moved, path = local.cut_netlist(case("local_flat.spice"),
                                                  [case("local_parents.spice")])
    assert (holder, moved, path) == ("adfbamp_core", 2, ["xcore"])
    cells = local.subcircuits(local.logical_lines(text))
    body = {line.split()[0].lower(): line.split() for line in cells["adfbamp_core"]["body"]}
    assert body["x0"][2] == "v1_cut" and body["x1"][2] == "v1_cut"
    assert body["x2"][2] == "v1" and body["x3"][1:3] == ["v1", "nd"]
    assert "w=5" in body["x0"]
    assert body["c0"][1] == "v1"


def test_extraction_replaces_parent_core():
    text, _, _, _ = local.cut_netlist(case("local_flat.spice"), [case("local_parents.spice")])
    cells = local.subcircuits(local.logical_lines(text))
    assert not any("adfbamp_stage2" in line for line in cells["adfbamp_core"]["body"])


def test_netlist_without_a_v1_gate_fails():
    with pytest.raises(MeasureError, match="no sky130_fd_pr__pfet_01v8_lvt gate"):
        local.cut_netlist(case("local_no_gate.spice"), [case("local_parents.spice")])


def test_gates_in_two_subcircuits_fail():
    doubled = case("local_hierarchy.spice") + case("local_hierarchy.spice").replace(
        "adfbamp_stage2", "adfbamp_stage2b")
    with pytest.raises(MeasureError, match="more than one subcircuit"):
        local.cut_netlist(doubled, [case("local_parents.spice")])


def test_missing_top_fails():
    with pytest.raises(MeasureError, match="no subcircuit adfbamp"):
        local.cut_netlist(case("local_hierarchy.spice"), [])


def test_unterminated_subcircuit_fails():
    with pytest.raises(MeasureError, match="has no .ends"):
        local.cut_netlist(case("local_hierarchy.spice").replace(".ends adfbamp_fb", ""),
                          [case("local_parents.spice")])


def test_script_refuses_netlist_without_gate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case("local_no_gate.spice"))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CLOAD="100p")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert "no sky130_fd_pr__pfet_01v8_lvt gate" in result.stderr
    assert "pm_deg" not in result.stdout


def test_script_without_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr


# DOUBLE INJECTION

def test_combine_recovers_loaded_loop(tmp_path):
    deck = CASES / "gft_loop.cir"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    voltage = read_table(tmp_path / "gft_voltage.txt", "frequency", complex_=["vx", "vy", "iy"])
    current = read_table(tmp_path / "gft_current.txt", "frequency", complex_=["vx", "vy", "iy"])

    s = 2j * np.pi * voltage["frequency"]
    gain = 100 / (1 + s / (2 * np.pi * 1e6))
    load = 1 / (1 / 20e3 + s * 2e-12)
    expected = gain * load / (load + 10e3)
    measured = local.combine(voltage, current)
    assert np.max(np.abs(measured / expected - 1)) < 1e-4

    # Either injection alone is off by the loading, by far more than the tolerance above.
    assert abs(-voltage["vx"][0] / voltage["vy"][0] / expected[0] - 1) > 0.3


def test_combine_refuses_different_sweeps():
    frequency = np.array([1.0, 10.0, 100.0])
    ones = np.ones(3, dtype=complex)
    voltage = {"frequency": frequency, "vx": ones, "vy": ones, "iy": ones}
    current = dict(voltage, frequency=frequency * 1.1)
    with pytest.raises(MeasureError, match="different frequencies"):
        local.combine(voltage, current)


# MARGINS

def sweep(points_per_decade=40):
    return 10 ** np.linspace(-2, 9, 11 * points_per_decade + 1)


def poles(frequency, gain, corners):
    value = gain * np.ones(frequency.shape, dtype=complex)
    for corner in corners:
        value = value / (1 + 1j * frequency / corner)
    return value


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def piecewise(db_knots, phase_knots):
    frequency = sweep()
    log_frequency = np.log10(frequency)
    db = np.interp(log_frequency, *zip(*db_knots))
    phase = np.interp(log_frequency, *zip(*phase_knots))
    return frequency, 10 ** (db / 20) * np.exp(1j * np.radians(phase))


def values(frequency, gain):
    return dict(local.figures(frequency, gain))


def test_three_poles():
    corners = (10.0, 5e6, 20e6)
    magnitude = lambda f: 1e6 / np.prod([abs(1 + 1j * f / c) for c in corners])
    phase = lambda f: -sum(math.degrees(math.atan(f / c)) for c in corners)
    crossing = bisect(lambda f: magnitude(f) - 1, 1e5, 1e8)
    f180 = bisect(lambda f: phase(f) + 180, 1e5, 1e9)

    result = values(sweep(), poles(sweep(), 1e6, corners))
    assert result["pm_deg"] == pytest.approx(180 + phase(crossing), abs=0.2)
    assert result["pm_at_khz"] == pytest.approx(crossing / 1e3, rel=0.01)
    assert result["gain_margin_db"] == pytest.approx(-20 * math.log10(magnitude(f180)), abs=0.1)
    assert result["crossings"] == 1
    assert result["dips"] == 0


# Phase dips below -180 deg between 10^3.333 and 10^4.4 while |T| is 51 to 23 dB, then
# falls through -180 deg again at 10^6.6 where |T| is -9.6 dB.
DIP_PHASE = [(-2, 0), (0, -90), (3, -170), (4, -200), (5, -150), (6, -150), (7, -200), (9, -300)]
DIP_DB = [(-2, 100), (3, 60), (4.5, 20), (6, 0), (7.5, -24), (9, -60)]


def test_dip_is_a_gain_reduction_margin():
    frequency, gain = piecewise(DIP_DB, DIP_PHASE)
    result = values(frequency, gain)
    assert result["dips"] == 2
    assert result["gain_reduction_db"] == pytest.approx(60 - 1.4 * 40 / 1.5, abs=0.01)
    assert result["gain_reduction_at_khz"] == pytest.approx(10 ** 4.4 / 1e3, rel=1e-3)
    assert result["gain_margin_db"] == pytest.approx(9.6, abs=0.01)
    assert result["gm_at_khz"] == pytest.approx(10 ** 6.6 / 1e3, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("margins", [(50, 35, 20), (20, 35, 50), (35, 20, 50)])
def test_worst_phase_margin_of_three_crossings(margins):
    # |T| falls through 1 at 10^5, rises through it at 10^5.5 and falls again at 10^6
    db_knots = [(-2, 100), (4, 20), (5, 0), (5.25, -5), (5.5, 0), (5.75, 5), (6, 0), (9, -60)]
    first, second, third = (margin - 180 for margin in margins)
    phase_knots = [(-2, 0), (0, -90), (4, -90), (4.8, first), (5.2, first), (5.3, second),
                   (5.7, second), (5.8, third), (6.2, third), (9, -400)]
    frequency, gain = piecewise(db_knots, phase_knots)
    result = values(frequency, gain)
    assert result["crossings"] == 3
    assert result["pm_deg"] == pytest.approx(20, abs=1e-3)
    index = margins.index(20)
    assert result["pm_at_khz"] == pytest.approx(10 ** (5 + 0.5 * index) / 1e3, rel=1e-3)
    for number, margin in enumerate(margins, start=1):
        assert result[f"crossing_{number}_pm_deg"] == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("depths", [(-8, -15), (-15, -8)])
def test_worst_gain_margin_of_two_crossings(depths):
    # Phase falls through -180 at 10^5.9, climbs back through it at 10^6.05, falls through
    # it again at 10^7.08 and through -540 at 10^8.
    phase_knots = [(-2, 0), (0, -90), (5, -90), (6, -190), (6.2, -150), (7, -150), (8, -540),
                   (9, -600)]
    first, second = depths
    db_knots = [(-2, 100), (5, 0), (5.85, first), (5.95, first), (7, -20), (7.9, second),
                (8.1, second), (9, -60)]
    frequency, gain = piecewise(db_knots, phase_knots)
    result = values(frequency, gain)
    assert result["gain_margin_db"] == pytest.approx(8, abs=1e-3)
    assert result["gm_at_khz"] == pytest.approx(10 ** (5.9 if first == -8 else 8) / 1e3, rel=1e-3)


def test_positive_phase_at_crossing_is_a_negative_margin():
    db_knots = [(-2, 60), (5, 20), (6, 0), (9, -60)]
    phase_knots = [(-2, 0), (0, -90), (5, -90), (5.8, 120), (9, 120)]
    frequency, gain = piecewise(db_knots, phase_knots)
    with pytest.raises(MeasureError):
        # the phase passes +180 only far above, so no gain margin is decided
        values(frequency, gain)
    phase_knots[-1:] = [(6.5, 120), (9, 200)]
    frequency, gain = piecewise(db_knots, phase_knots)
    assert values(frequency, gain)["pm_deg"] == pytest.approx(-60, abs=1e-3)


def test_wrong_sign_fails():
    with pytest.raises(MeasureError, match="not near 0"):
        values(sweep(), -poles(sweep(), 1e6, (10.0, 5e6, 20e6)))


def test_no_unity_crossing_fails():
    with pytest.raises(MeasureError, match="never crosses 1"):
        values(sweep(), poles(sweep(), 0.5, (10.0, 5e6, 20e6)))


def test_undecided_gain_margin_fails():
    with pytest.raises(MeasureError, match="not decided"):
        values(sweep(), poles(sweep(), 1e6, (10.0,)))


def test_written_loop_reads_back(tmp_path):
    frequency = sweep()
    gain = poles(frequency, 1e6, (10.0, 5e6, 20e6))
    local.write_loop(tmp_path / "local.txt", frequency, gain)
    table = read_table(tmp_path / "local.txt", "frequency", complex_=["t"])
    assert np.allclose(table["t"], gain, rtol=1e-12)


def test_garbled_loop_table_fails(tmp_path):
    frequency = sweep()
    local.write_loop(tmp_path / "local.txt", frequency, poles(frequency, 1e6, (10.0,)))
    lines = (tmp_path / "local.txt").read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    (tmp_path / "local.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        read_table(tmp_path / "local.txt", "frequency", complex_=["t"])
