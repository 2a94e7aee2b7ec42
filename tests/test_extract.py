import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from adfbamp_sim import extract
from adfbamp_sim.extract import ExtractError
from adfbamp_sim.spice_io import SpiceError

CASES = ROOT / "tests" / "cases"
def near(value, rel=1e-6):
    # pytest.approx alone also allows 1e-12 absolute, which hides any femtofarad error
    return pytest.approx(value, rel=rel, abs=0)


LINEAR_OP = {"inp": 0.9, "out": 0.9, "v1": 1.4, "v2": 0.76, "vf": 0.1, "nr": 0.8, "vbn": 0.6,
             "hb": 1.8, "ramp": 1.2, "vmid": 1.0}

# Values of tests/cases/model_linear.spice
GM1, R1, C1 = 3e-6, 25e6, 100e-15
GM2, R2, C2, CM2 = 30e-6, 1.4e6, 500e-15, 10e-15
GM3, R3, C3, CM3 = 460e-6, 240e3, 200e-15, 50e-15
GA, GB, RF, CF, CC = 60e-6, 30e-6, 28e3, 1e-12, 850e-15
CLOAD = 100e-12


def linear_stages(tmp_path, text=None):
    netlist = tmp_path / "stages.spice"
    netlist.write_text(text if text is not None else (CASES / "model_linear.spice").read_text())
    return extract.stage_admittances(tmp_path, CASES / "model_linear_header.spice", netlist,
                                     LINEAR_OP, 1.8)


def expected_loop(frequency):
    """T = -out/inn of the linear stages, from their nodal equations written out by hand."""
    gains = []
    for f in frequency:
        s = 2j * math.pi * f
        # nodes v1, v2, out, vf; the inn column moves to the right-hand side
        y = np.array([[1 / R1 + s * (C1 + CC + CM2), -s * CM2, 0, -s * CC],
                      [GM2 - s * CM2, 1 / R2 + s * (C2 + CM2 + CM3), -s * CM3, 0],
                      [0, GM3 - s * CM3, 1 / R3 + s * (C3 + CLOAD + CM3), 0],
                      [-s * CC, -GB, GA, 1 / RF + s * (CF + CC)]])
        v = np.linalg.solve(y, np.array([-GM1, 0, 0, 0]))
        gains.append(-v[2])
    return np.array(gains)


# KNOWN STAGE

def test_square_law_gm_and_gds(tmp_path):
    measured = extract.stage_admittances(tmp_path, CASES / "model_level1_header.spice",
                                         CASES / "model_known_stage.spice", {"g": 0.8, "d": 1.0},
                                         1.8, stages={"known_stage": ["vdd", "vss", "g", "d"]})
    y = measured["stages"]["known_stage"]["y"]
    assert y[("d", "g")][0].real == near(100e-6 * 10 * 0.3 * 1.02, rel=1e-3)
    assert y[("d", "d")][0].real == near(0.02 * 0.5 * 100e-6 * 10 * 0.09, rel=1e-3)
    # The device sinks its drain current, so the stage delivers it negative
    assert measured["stages"]["known_stage"]["dc"]["d"] == near(
        -0.5 * 100e-6 * 10 * 0.09 * 1.02, rel=1e-3)


def test_linear_stages_read_back(tmp_path):
    measured = linear_stages(tmp_path)
    stages = measured["stages"]
    assert stages["adfbamp_stage1"]["y"][("v1", "inn")][0].real == near(GM1, rel=1e-6)
    assert stages["adfbamp_stage1"]["y"][("v1", "inp")][0].real == near(-GM1, rel=1e-6)
    assert stages["adfbamp_stage2"]["y"][("v2", "v2")][0].real == near(1 / R2, rel=1e-6)
    assert stages["adfbamp_stage1"]["dc"]["vss"] == near(0.24e-6, rel=1e-6)
    assert measured["slew_sink"] == near(460e-6 * 1.04, rel=1e-6)
    assert measured["slew_rise"] == near(460e-6 * 0.76, rel=1e-6)


def test_range_controls_are_held(tmp_path):
    stages = linear_stages(tmp_path)["stages"]
    for cell, port in (("adfbamp_stage1", "hb"), ("adfbamp_fb", "ramp"), ("adfbamp_fb", "vmid")):
        assert not any(port in pair for pair in stages[cell]["y"])
        assert port in stages[cell]["dc"]


def test_missing_range_level_fails(tmp_path):
    op = {key: value for key, value in LINEAR_OP.items() if key != "vmid"}
    netlist = tmp_path / "stages.spice"
    netlist.write_text((CASES / "model_linear.spice").read_text())
    with pytest.raises(ExtractError, match="adfbamp_fb: no operating level for vmid"):
        extract.stage_admittances(tmp_path, CASES / "model_linear_header.spice", netlist, op, 1.8)


# WHOLE EXTRACTION ON THE LINEAR STAGES

def test_linear_parameters(tmp_path):
    measured = linear_stages(tmp_path)
    wire = [("v1", "v2", 0.0)]
    values, notes, (frequency, gain) = extract.parameters(measured, wire, CLOAD, 1.8)
    assert values["a0"] == near(GM1 * R1 * GM2 * R2 * GM3 * R3, rel=1e-3)
    assert values["gm1"] == near(GM1, rel=1e-6)
    assert values["ilim"] == near(0.24e-6, rel=1e-6)
    assert values["isink"] == near(460e-6 * 1.04, rel=1e-6)
    assert values["irise"] == near(460e-6 * 0.76, rel=1e-6)
    assert values["cout"] == near(C3 + CM3, rel=1e-3)
    assert notes["a"] == near(GA * RF, rel=1e-6)
    assert notes["b"] == near(GB * RF, rel=1e-6)
    assert notes["cc"] == near(CC, rel=1e-3)
    assert values["fz"] == near(GM2 / (2 * math.pi * CM2), rel=1e-3)

    expected = expected_loop(frequency)
    assert np.allclose(gain, expected, rtol=1e-4)
    ugb = extract.log_crossing(frequency, np.abs(expected), 1.0, "expected")
    assert notes["ugb"] == near(ugb, rel=1e-6)

    # The fitted model crosses where the network does
    fine = np.logspace(math.log10(ugb / 2), math.log10(ugb * 2), 2001)
    model = extract.model_gain(fine, values["a0"], values["fp1"], values["f0"], values["q"],
                               values["fz"])
    assert extract.log_crossing(fine, np.abs(model), 1.0, "model") == near(ugb, rel=0.01)


def test_feedback_sign_swapped_is_refused(tmp_path):
    text = (CASES / "model_linear.spice").read_text().replace("ga 0 vf inp out 60u",
                                                              "ga 0 vf out inp 60u")
    measured = linear_stages(tmp_path, text)
    with pytest.raises(ExtractError, match="feedback block from out to vf must be inverting"):
        extract.parameters(measured, [], CLOAD, 1.8)


def test_main_path_sign_swapped_is_refused(tmp_path):
    text = (CASES / "model_linear.spice").read_text().replace("g2 v2 0 v1 0 30u",
                                                              "g2 0 v2 v1 0 30u")
    measured = linear_stages(tmp_path, text)
    with pytest.raises(ExtractError, match="stage 2 from v1 to v2 must be inverting"):
        extract.parameters(measured, [], CLOAD, 1.8)


def test_missing_stage_table_fails(tmp_path):
    text = (CASES / "model_linear.spice").read_text().replace(".subckt adfbamp_fb",
                                                              ".subckt adfbamp_other")
    with pytest.raises(SpiceError, match="ngspice failed"):
        linear_stages(tmp_path, text)


# REDUCTION

def test_reduction_recovers_a_known_model():
    frequency = np.logspace(-3, 9, 241)
    known = dict(a0=2e5, fp1=1.5, f0=1.2e6, q=0.6, fz=30e6)
    gain = extract.model_gain(frequency, **known)
    reduced = extract.reduce(frequency, gain, known["fz"])
    for key, value in known.items():
        assert reduced[key] == near(value, rel=0.01), key
    # fp1 is interpolated between sweep points, so the fit is close but not exact
    assert reduced["fit_db"] < 0.05 and reduced["fit_deg"] < 0.1


def test_reduction_refuses_a_swapped_loop():
    frequency = np.logspace(-3, 9, 241)
    gain = -extract.model_gain(frequency, a0=2e5, fp1=1.5, f0=1.2e6, q=0.6, fz=30e6)
    with pytest.raises(ExtractError, match="phase"):
        extract.reduce(frequency, gain, 30e6)


def test_first_downward_crossing_is_taken_in_either_order():
    frequency = np.logspace(0, 6, 61)
    falling = 1e3 / frequency
    assert extract.log_crossing(frequency, falling, 1.0, "t") == near(1e3, rel=1e-6)
    bump = falling * (1 + 10 * np.exp(-np.log(frequency / 1e5) ** 2))
    assert extract.log_crossing(frequency, bump, 1.0, "t") == near(1e3, rel=1e-6)
    with pytest.raises(ExtractError, match="does not fall"):
        extract.log_crossing(frequency, np.full(frequency.size, 2.0), 1.0, "t")


# RANGES AND INPUTS

def good_values():
    return {"a0": 3e5, "fp1": 1.0, "f0": 2.8e6, "q": 0.35, "fz": 24e6, "tau_ff": 5e-7,
            "gm1": 2.9e-6, "ilim": 2.3e-7, "vsf": 0.08, "isink": 3.1e-5, "irise": 2e-3,
            "cload": 1e-10, "cout": 2.6e-13, "vdd": 1.8}


def test_ranges():
    extract.check_ranges(good_values())
    for key, value in (("gm1", 2.9e-3 * 10), ("q", -0.35), ("vdd", float("nan")), ("a0", 0.5)):
        values = good_values()
        values[key] = value
        with pytest.raises(ExtractError, match=key):
            extract.check_ranges(values)
    values = good_values()
    del values["fz"]
    with pytest.raises(ExtractError, match="fz"):
        extract.check_ranges(values)


def test_garbled_operating_point_fails():
    with pytest.raises(ExtractError, match="op_v1 is not numeric"):
        extract.read_values("op_v1 = 1.4x\n", ["op_v1"], "operating point")
    with pytest.raises(ExtractError, match="no value for op_v2"):
        extract.read_values("op_v1 = 1.4\n", ["op_v1", "op_v2"], "operating point")
    with pytest.raises(ExtractError, match="printed twice"):
        extract.read_values("op_v1 = 1.4\nop_v1 = 1.5\n", ["op_v1"], "operating point")
    assert extract.read_values("op_v1 = 1.4\n", ["op_v1"], "op") == {"op_v1": 1.4}


def test_operating_point_not_the_buffers_fails():
    op = dict(LINEAR_OP, idd=40e-6)
    extract.check_op(op, 1.8)
    with pytest.raises(ExtractError, match="not the buffer's"):
        extract.check_op(dict(op, out=0.5), 1.8)
    with pytest.raises(ExtractError, match="supply current"):
        extract.check_op(dict(op, idd=0.0), 1.8)


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(ExtractError, match="corner header .* does not exist"):
        extract.extract(tmp_path, tmp_path / "nokit_tt.spice", CASES / "model_linear.spice",
                        "tt", 1.8, 0.9, CLOAD)
    with pytest.raises(ExtractError, match="no corner"):
        extract.extract(tmp_path, CASES / "model_linear_header.spice",
                        CASES / "model_linear.spice", "", 1.8, 0.9, CLOAD)


def test_command_line_without_a_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert extract.main(["--out", str(tmp_path / "p.txt")]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err
    assert not (tmp_path / "p.txt").exists()


def test_spice_numbers_and_wire_capacitors():
    assert extract.spice_number("1.5f") == near(1.5e-15)
    assert extract.spice_number("2meg") == near(2e6)
    assert extract.spice_number("3.3e-15") == near(3.3e-15)
    with pytest.raises(SpiceError):
        extract.spice_number("fast")
    cells = extract.subcircuits(".subckt core a b\nC0 v1 v2 8f\nC1 out vss 1.2e-14\n"
                                "X0 a b c d model w=1\n.ends core\n")
    assert extract.wire_capacitors(cells["core"]) == [("v1", "v2", near(8e-15)),
                                                      ("out", "vss", near(1.2e-14))]
    with pytest.raises(ExtractError):
        extract.wire_capacitors(extract.subcircuits(".subckt core a\nC0 v1 v2\n.ends\n")["core"])
