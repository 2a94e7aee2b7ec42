import math
from pathlib import Path

import numpy as np
import pytest

from adfbamp_sim import extract
from adfbamp_sim.extract import ExtractError
from adfbamp_sim.spice_io import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def near(value, rel=1e-6):
    # pytest.approx alone also allows 1e-12 absolute, which hides any femtofarad error
    return pytest.approx(value, rel=rel, abs=0)


LINEAR_OP = {"inp": 0.9, "out": 0.9, "v1": 1.4, "v2": 0.76, "vf": 0.1, "nr": 0.8, "vbn": 0.6,
             "hb": 1.8, "ramp": 1.2, "vmid": 1.0, "heavy": 0.0}

# Values of tests/cases/model_linear.spice
GM1, R1, C1 = 3e-6, 25e6, 100e-15
GM2, R2, C2, CM2 = 30e-6, 1.4e6, 500e-15, 10e-15
GM3, R3, C3, CM3 = 460e-6, 240e3, 200e-15, 50e-15
GA, GB, RN, GF, RF, CF, CC = 60e-6, 30e-6, 100e3, 10e-6, 28e3, 1e-12, 850e-15
CLOAD = 100e-12


# The clamped stages' drive limits, as test_drive_limits_of_the_clamped_stages reads them
DRIVE = {"irise": 50.024e-6, "isink": 478.4e-6, "v1_high": 1.402589, "v1_low": 1.316,
         "irep_up": 105.84e-6, "irep_down": 3.2624e-6}


def linear_stages(tmp_path, text=None, drive=True):
    netlist = tmp_path / "stages.spice"
    netlist.write_text(text if text is not None else (CASES / "model_linear.spice").read_text())
    measured = extract.stage_admittances(tmp_path, CASES / "model_linear_header.spice", netlist,
                                         LINEAR_OP, 1.8)
    measured["drive"] = (extract.drive_limits(tmp_path, CASES / "model_linear_header.spice",
                                              netlist, LINEAR_OP, 1.8, 0.24e-6,
                                              measured["stages"]["adfbamp_fb"]["dc"]["nr"])
                         if drive else dict(DRIVE))
    return measured


def expected_loop(frequency, cload=CLOAD):
    """T = -out/inn of the linear stages, from their nodal equations written out by hand."""
    gains = []
    for f in frequency:
        s = 2j * math.pi * f
        # nodes v1, v2, out, vf, nr; the inn column moves to the right-hand side
        y = np.array([[1 / R1 + s * (C1 + CC + CM2), -s * CM2, 0, -s * CC, 0],
                      [GM2 - s * CM2, 1 / R2 + s * (C2 + CM2 + CM3), -s * CM3, 0, 0],
                      [0, GM3 - s * CM3, 1 / R3 + s * (C3 + cload + CM3), 0, 0],
                      [-s * CC, 0, 0, 1 / RF + s * (CF + CC), GF],
                      [0, GB, -GA, 0, 1 / RN]])
        v = np.linalg.solve(y, np.array([-GM1, 0, 0, 0, 0]))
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


def test_drive_limits_of_the_clamped_stages(tmp_path):
    netlist = tmp_path / "stages.spice"
    netlist.write_text((CASES / "model_linear.spice").read_text())
    limits = extract.drive_limits(tmp_path, CASES / "model_linear_header.spice", netlist,
                                  LINEAR_OP, 1.8, 0.24e-6, -(0.8 / RN + GB * 0.76))
    assert limits["irise"] == near(50.024e-6, rel=1e-4)
    # The replica follows v2 either way: 4.288 V with v1 on the anti-windup clamp, 0.6513 V on
    # the rising clamp
    assert limits["irep_up"] == near(GB * (4.288 - 0.76), rel=1e-4)
    assert limits["irep_down"] == near(GB * (0.76 - (0.76 - 50.024e-6 / 460e-6)), rel=1e-4)
    assert limits["isink"] == near(460e-6 * 1.04, rel=1e-4)
    assert limits["v1_high"] == near(1.4 + 50.024e-6 / 460e-6 / 42, rel=1e-5)
    assert limits["v1_low"] == near(1.316, rel=1e-5)


def test_drive_limits_refuse_a_dead_tail(tmp_path):
    with pytest.raises(ExtractError, match="tail current"):
        extract.drive_limits(tmp_path, CASES / "model_linear_header.spice",
                             CASES / "model_linear.spice", LINEAR_OP, 1.8, 0.0, 0.0)


def test_range_controls_are_held(tmp_path):
    stages = linear_stages(tmp_path)["stages"]
    for cell, port in (("adfbamp_stage1", "hb"), ("adfbamp_fb", "ramp"), ("adfbamp_fb", "vmid"),
                       ("adfbamp_stage1", "nl"), ("adfbamp_stage2", "gh"),
                       ("adfbamp_stage2", "heavy"), ("adfbamp_stage2", "nu"),
                       ("adfbamp_stage3", "gh"), ("adfbamp_stage3", "nl"),
                       ("adfbamp_stage3", "nu")):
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
    wire = [("v1", "v2", 2e-15), ("out", "vss", 30e-15), ("nr", "vf", 1e-15)]
    values, notes = extract.parameters(measured, wire, LINEAR_OP, 1.8, 1)
    expected = {"gm1": GM1, "g_v1": 1 / R1, "c_v1": C1, "cc": CC, "cgd2": CM2 + 2e-15,
                "gm2": GM2, "g_v2": 1 / R2, "c_v2": C2, "cgd3": CM3, "gm3": GM3, "g_out": 1 / R3,
                "c_out": C3 + 30e-15, "ga_p": GA, "ga_n": GA, "gb": GB, "g_nr": 1 / RN,
                "c_nr": 1e-15, "gf": GF, "g_vf": 1 / RF, "c_vf": CF + 1e-15,
                "ilim": 0.24e-6, "vsf": 0.24e-6 / GM1, "isink": 460e-6 * 1.04,
                "irise": 50.024e-6, "irep_up": 105.84e-6, "irep_down": 3.2624e-6, "heavy": 1, "vdd": 1.8, "vin": 0.9, "op_v1": 1.4,
                "op_nr": 0.8}
    for key, value in expected.items():
        assert values[key] == near(value, rel=1e-3), key
    for key in ("tau2", "tau3"):
        assert abs(values[key]) < 1e-13, key
    # The ideal pair has no mirror, so its lag is nil
    assert abs(values["tau1p"]) < 1e-13 and abs(values["tau1n"]) < 1e-13
    assert notes["a"] == near(GA * RN * GF * RF, rel=1e-6)
    assert notes["b"] == near(GB * RN * GF * RF, rel=1e-6)


def test_named_network_is_the_measured_one(tmp_path):
    measured = linear_stages(tmp_path)
    frequency = measured["frequency"]
    e = extract.elements(measured, [])
    for cload in (80e-12, 1e-9):
        expected = expected_loop(frequency, cload)
        full = extract.responses(extract.network(frequency, measured["stages"], [], cload))[0]
        named = extract.responses(extract.named_network(e, frequency, cload))[0]
        assert np.allclose(full, expected, rtol=1e-4)
        assert np.allclose(named, expected, rtol=1e-4)
    rows = extract.agreement(measured, [], e)
    assert [row[0] for row in rows] == list(extract.LOADS)
    for cload, full, full_pm, named, named_pm in rows:
        assert named == near(full, rel=1e-4)
        assert named_pm == pytest.approx(full_pm, abs=0.01)
        assert full == near(extract.log_crossing(frequency, np.abs(expected_loop(frequency, cload)),
                                                 1.0, "expected"), rel=1e-6)


def test_mirror_lag_reads_back():
    # Half the pair's current through a mirror pole at 1/(2 tau)
    frequency = np.logspace(-3, 9, 241)
    tau = 60e-9
    s = 2j * math.pi * frequency
    stage = extract.pair(s, tau)
    k = int(np.argmin(np.abs(np.log(frequency / 1e3))))
    assert -stage[k].imag / (2 * math.pi * frequency[k]) == near(tau, rel=1e-3)
    assert abs(extract.pair(np.array([1j * 1e12]), tau)[0]) == pytest.approx(0.5, abs=1e-3)


def test_dropped_term_is_refused(tmp_path):
    measured = linear_stages(tmp_path)
    e = extract.elements(measured, [])
    with pytest.raises(ExtractError, match="named network crosses"):
        extract.agreement(measured, [], dict(e, gm1=1.2 * e["gm1"]))


def test_feedback_sign_swapped_is_refused(tmp_path):
    text = (CASES / "model_linear.spice").read_text().replace("ga nr 0 inp out 60u",
                                                              "ga nr 0 out inp 60u")
    measured = linear_stages(tmp_path, text, drive=False)
    with pytest.raises(ExtractError, match="feedback block from out to vf must be inverting"):
        extract.parameters(measured, [], LINEAR_OP, 1.8, 0)


def test_main_path_sign_swapped_is_refused(tmp_path):
    text = (CASES / "model_linear.spice").read_text().replace("g2 v2 level v1 ref 30u",
                                                              "g2 level v2 v1 ref 30u")
    measured = linear_stages(tmp_path, text, drive=False)
    with pytest.raises(ExtractError, match="stage 2 from v1 to v2 must be inverting"):
        extract.parameters(measured, [], LINEAR_OP, 1.8, 0)


def test_missing_stage_table_fails(tmp_path):
    text = (CASES / "model_linear.spice").read_text().replace(".subckt adfbamp_fb",
                                                              ".subckt adfbamp_other")
    with pytest.raises(SpiceError, match="ngspice failed"):
        linear_stages(tmp_path, text)


# CROSSING

def test_crossing_of_a_swapped_loop_is_refused():
    frequency = np.logspace(-3, 9, 241)
    gain = -1e5 / (1 + 1j * frequency / 2.0)
    with pytest.raises(ExtractError, match="phase"):
        extract.crossing(frequency, gain, "t")


def test_crossing_and_margin_of_one_pole():
    frequency = np.logspace(-3, 9, 2401)
    gain = 1e5 / (1 + 1j * frequency / 2.0)
    unity, margin = extract.crossing(frequency, gain, "t")
    assert unity == near(2e5, rel=1e-3)
    assert margin == pytest.approx(90, abs=0.1)


def test_first_downward_crossing_is_taken_in_either_order():
    frequency = np.logspace(0, 6, 61)
    falling = 1e3 / frequency
    assert extract.log_crossing(frequency, falling, 1.0, "t") == near(1e3, rel=1e-6)
    bump = falling * (1 + 10 * np.exp(-np.log(frequency / 1e5) ** 2))
    assert extract.log_crossing(frequency, bump, 1.0, "t") == near(1e3, rel=1e-6)
    with pytest.raises(ExtractError, match="does not fall"):
        extract.log_crossing(frequency, np.full(frequency.size, 2.0), 1.0, "t")


# RANGES AND INPUTS

@pytest.fixture(scope="module")
def good_values(tmp_path_factory):
    measured = linear_stages(tmp_path_factory.mktemp("extract"))
    return extract.parameters(measured, [], LINEAR_OP, 1.8, 0)[0]


def test_ranges(good_values):
    extract.check_ranges(good_values)
    for key, value in (("gm1", 2.9e-3 * 10), ("cc", -1e-13), ("vdd", float("nan")),
                       ("tau3", 5e-6), ("heavy", 0.5), ("op_v1", 3.0)):
        values = dict(good_values, **{key: value})
        with pytest.raises(ExtractError, match=key):
            extract.check_ranges(values)
    values = dict(good_values)
    del values["gm3"]
    with pytest.raises(ExtractError, match="gm3"):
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
                        "tt", 1.8, 0.9, 0)
    with pytest.raises(ExtractError, match="no corner"):
        extract.extract(tmp_path, CASES / "model_linear_header.spice",
                        CASES / "model_linear.spice", "", 1.8, 0.9, 0)
    with pytest.raises(ExtractError, match="heavy = 2"):
        extract.extract(tmp_path, CASES / "model_linear_header.spice",
                        CASES / "model_linear.spice", "tt", 1.8, 0.9, 2)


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
