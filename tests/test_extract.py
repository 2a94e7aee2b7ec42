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


# Stage 1's limits into and out of v1 in tests/cases/model_linear.spice
LIMIT_UP, LIMIT_DOWN = 0.24e-6, 0.18e-6

# The clamped stages' drive limits, as test_drive_limits_of_the_clamped_stages reads them
DRIVE = {"irise": 50.024e-6, "isink": 478.4e-6, "v1_high": 1.402589, "v1_low": 1.322,
         "v1_rest": 1.34, "irep_up": 98.28e-6, "irep_down": 3.2624e-6}


# CLASS-AB LAW OF tests/cases/model_classab.spice
# M8 is the EKV law 16 uA ln(1 + exp((vsg - 0.94 V) / 0.1 V))^2, of slope 50 mV: 27.59 uA and
# 307.2 uS at v2 = 0.76 V. Every other current is a straight line in M8's current i8; the
# constants are those of the netlist.
SPECIFIC, THRESHOLD, SLOPE = 16e-6, 0.94, 0.05


def ekv_m8(v2):
    return SPECIFIC * np.log1p(np.exp((1.8 - v2 - THRESHOLD) / (2 * SLOPE))) ** 2


IQ = float(ekv_m8(0.76))
GM8 = SPECIFIC / SLOPE * math.log1p(math.e) * math.e / (1 + math.e)
ILIM = 0.24e-6
LAW = {"iq": IQ, "gm8": GM8, "m8_slope": SLOPE, "ifloor": 8e-6, "ipeak": 200e-6, "iknee": 12e-6,
       "knee_power": 1.0, "ideep": 0.0, "ideep_on": 12e-6, "deep_power": 1.0, "ifeed": 0.36e-6,
       "ifeed_on": 11.5e-6, "feed_power": 1.0, "ipull": 0.8e-6, "ipull_on": 12e-6,
       "pull_power": 1.0, "iceil": 50e-6, "iceil_raised": 86e-6, "gceil": 0.011,
       "timer_hold": 76e-9}
TIMER_LEVELS = (0.5, 0.7)  # V, a tenth and nine tenths of the raise


def clamp_draw(excess, bend=None):
    """The rising clamp's draw past its ceiling: gceil times the excess, or bent over as
    gceil bend ln(1 + excess / bend), whose gain falls to half at an excess of bend."""
    excess = np.maximum(excess, 0)
    return LAW["gceil"] * (excess if bend is None else bend * np.log1p(excess / bend))


def clamp_excess(draw, bend=None):
    """The excess past the ceiling at which the clamp draws draw."""
    return draw / LAW["gceil"] if bend is None else bend * np.expm1(draw / (LAW["gceil"] * bend))


def law_table(rho=0.6, peak=LAW["ipeak"], start=0.51, offset=0.0, knee_power=1.0,
              feed_power=1.0, deep=(0.0, 1e-6, 1.0), bend=None):
    """The sweep of tests/cases/model_classab.spice, written out from its laws, with the onsets
    below the knee as powers of M8's shortfall, a deep boost of (amplitude, onset, power) and
    the rising clamp's draw as clamp_draw with bend."""
    v2 = start + 1e-3 * np.arange(int(round((1.8 - start) / 1e-3)) + 1)
    m8 = ekv_m8(v2)
    knee = np.maximum(1 - m8 / LAW["iknee"], 0) ** knee_power
    sink = (np.maximum(IQ + rho * (IQ - m8), LAW["ifloor"])
            + (peak - (1 + rho) * IQ - deep[0]) * knee
            + deep[0] * np.maximum(1 - m8 / deep[1], 0) ** deep[2])
    base = clamp_draw(m8 - LAW["iceil"], bend)
    full = clamp_draw(m8 - LAW["iceil_raised"], bend)
    hold = LAW["timer_hold"]
    # The timer is empty while the clamp draws less than its leak, at its top once the raised
    # clamp draws more, and between them holds the draw at the leak with the raise part way.
    share = np.clip((m8 - clamp_excess(hold, bend) - LAW["iceil"])
                    / (LAW["iceil_raised"] - LAW["iceil"]), 0, 1)
    timer = np.where(base <= hold, 0.0, np.where(full >= hold, 1.6 + (full - hold) / 1e-3,
                                                   0.5 + (share - 0.1) / 4))
    raised = np.where(base <= hold, base, np.where(full >= hold, full, hold))
    return {"v-sweep": v2, "ab_m8": m8, "ab_out": m8 - sink,
            "ab_feed": LAW["ifeed"] * np.maximum(1 - m8 / LAW["ifeed_on"], 0) ** feed_power + offset,
            "ab_pull": LAW["ipull"] * knee + offset,
            "ab_base": base + offset, "ab_raised": raised + offset, "ab_timer": timer}


def timer_table(top=1.6, slopes=(0.25e6, 0.5e6), corner=0.4):
    """A timer at top until it lets go at 1 us, then falling at slopes[0] V/s above corner V and
    at slopes[1] below."""
    time = np.arange(0, 20e-6, 10e-9)
    fall = time - extract.TIMER_START
    upper = top - slopes[0] * fall
    lower = corner - slopes[1] * (fall - (top - corner) / slopes[0])
    level = np.where(fall <= 0, top, np.where(upper > corner, upper, np.maximum(lower, 0)))
    return {"time": time, "tm_timer": level}


# TRACKING CEILING OF KNOWN LAWS
# M8 rises e-fold every 50 mV of v2 below 0.76 V from iq, and nfx is a diode of 60 mV a decade
# carrying the average. The held block draws gain TRACK_DRAW past track_gain iq; a step of M8 to
# 1.25 iq at 2 us moves the average a share fast of its way at once and then along
# dy/dt = y (i - y) / (tau iq); the copy falls off linearly within 50 mV of the cut.
TRACK = {"track_gain": 1.24, "track_tau": 15e-6, "track_cut": 1.65}
TRACK_DRAW = 4e-3


def diode(average):
    return 0.4 + 0.06 * np.log10(average / IQ)


def track_tables(gain=1.24, tau=15e-6, cut=1.65, fast=0.3, step=1.25, stop=300e-6):
    v2 = np.arange(0.41, 0.91, 1e-3)
    m8 = IQ * np.exp((0.76 - v2) / 0.05)
    out = np.arange(0.9, 1.8 + 1e-9, 1e-3)
    copy = IQ * np.clip((cut + 0.05 - out) / 0.1, 1e-3, 1)
    time = np.arange(0, stop, 20e-9)
    current = step * IQ
    after = np.maximum(time - extract.TRACK_EDGE, 0)
    jumped = IQ + fast * (current - IQ)
    average = np.where(time > extract.TRACK_EDGE,
                       current / (1 + (current / jumped - 1) * np.exp(-current * after / (tau * IQ))),
                       IQ)
    return {"iq": IQ,
            "average": {"v-sweep": v2, "tk_m8": m8, "tk_nfx": diode(m8)},
            "out": {"v-sweep": out, "tk_nfx": diode(copy)},
            "held": {"v-sweep": v2, "tk_m8": m8,
                     "tk_draw": TRACK_DRAW * np.maximum(m8 - gain * IQ, 0)},
            "step": {"time": time, "tk_m8": np.where(time > extract.TRACK_EDGE, current, IQ),
                     "tk_nfx": diode(average)}}


def test_tracking_cut_beyond_the_sweep_is_its_top():
    tables = track_tables(cut=1.9)
    assert extract.track_cut(tables["out"], tables["average"], IQ) == near(1.8, rel=1e-9)
    tables = track_tables(cut=1.7)
    assert extract.track_cut(tables["out"], tables["average"], IQ) == near(1.7, rel=1e-3)

def linear_stages(tmp_path, text=None, drive=True):
    netlist = tmp_path / "stages.spice"
    netlist.write_text(text if text is not None else (CASES / "model_linear.spice").read_text())
    measured = extract.stage_admittances(tmp_path, CASES / "model_linear_header.spice", netlist,
                                         LINEAR_OP, 1.8)
    measured["slew"] = extract.slew_run(tmp_path, CASES / "model_linear_header.spice", netlist,
                                        LINEAR_OP, 1.8)
    measured["drive"] = (extract.drive_limits(tmp_path, CASES / "model_linear_header.spice",
                                              netlist, LINEAR_OP, 1.8, LIMIT_UP, LIMIT_DOWN,
                                              measured["stages"]["adfbamp_fb"]["dc"]["nr"])
                         if drive else dict(DRIVE))
    # The linear stage 3 has M8's gm at 307 uS of its 460 uS, and a peak sink above the
    # 478.4 uA that the drive gives it
    measured["classab"] = law_table(rho=GM3 / GM8 - 1, peak=600e-6)
    measured["timer"] = timer_table()
    measured["lpf"] = lpf_table()
    measured["track"] = track_tables()
    return measured


def lpf_table(resistance=30e3, capacitance=13e-12, leak=0.0):
    """Admittances into a low-pass of resistance into capacitance, with ni driven, and a leak
    (S) from ni to vss."""
    frequency = np.logspace(-3, 9, 241)
    s = 2j * math.pi * frequency
    return {"frequency": frequency, "y_ni": 1 / resistance + leak + s * capacitance,
            "y_inp": np.full(frequency.size, -1 / resistance, dtype=complex)}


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
    assert stages["adfbamp_stage1"]["dc"]["vss"] == near(1.44e-6, rel=1e-6)


def test_drive_limits_of_the_clamped_stages(tmp_path):
    netlist = tmp_path / "stages.spice"
    netlist.write_text((CASES / "model_linear.spice").read_text())
    limits = extract.drive_limits(tmp_path, CASES / "model_linear_header.spice", netlist,
                                  LINEAR_OP, 1.8, LIMIT_UP, LIMIT_DOWN, -(0.8 / RN + GB * 0.76))
    assert limits["irise"] == near(50.024e-6, rel=1e-4)
    # The replica follows v2 either way: 4.036 V with v1 on the anti-windup clamp, 0.6513 V on
    # the rising clamp
    assert limits["irep_up"] == near(GB * (4.036 - 0.76), rel=1e-4)
    assert limits["irep_down"] == near(GB * (0.76 - (0.76 - 50.024e-6 / 460e-6)), rel=1e-4)
    assert limits["isink"] == near(460e-6 * 1.04, rel=1e-4)
    assert limits["v1_high"] == near(1.4 + 50.024e-6 / 460e-6 / 42, rel=1e-5)
    # The anti-windup clamp's 10 uA/V takes the pull-down limit, not the push-up one
    assert limits["v1_low"] == near(1.34 - LIMIT_DOWN / 10e-6, rel=1e-5)
    # Undriven, v1 has no path but gmin and the anti-windup clamp, which holds it at its edge
    assert limits["v1_rest"] == near(1.34, rel=1e-6)


def test_drive_limits_refuse_a_drive_of_the_wrong_sign(tmp_path, monkeypatch):
    # Reversed, the push limit takes v1 down the anti-windup clamp's 10 uA/V
    monkeypatch.setattr(extract, "DRIVE_DECK",
                        extract.DRIVE_DECK.replace("id_v1 0 d_v1", "id_v1 d_v1 0"))
    with pytest.raises(ExtractError, match=r"sits at 1\.4026 and 1\.3160 V, not either side "
                                           r"of its 1\.3400 V undriven"):
        extract.drive_limits(tmp_path, CASES / "model_linear_header.spice",
                             CASES / "model_linear.spice", LINEAR_OP, 1.8, LIMIT_UP, LIMIT_DOWN,
                             0.0)


@pytest.mark.parametrize("up, down, message", [(0.0, LIMIT_DOWN, "limit into v1 is 0"),
                                               (LIMIT_UP, -1e-9, "limit out of v1 is -1e-09")],
                         ids=["dead_up", "dead_down"])
def test_drive_limits_refuse_a_dead_limit(tmp_path, up, down, message):
    with pytest.raises(ExtractError, match=message):
        extract.drive_limits(tmp_path, CASES / "model_linear_header.spice",
                             CASES / "model_linear.spice", LINEAR_OP, 1.8, up, down, 0.0)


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
    wire = [("v1", "v2", 2e-15), ("out", "vss", 30e-15), ("nr", "vf", 1e-15), ("ni", "vss", 0.5e-12)]
    values, notes = extract.parameters(measured, wire, LINEAR_OP, 1.8, 1)
    expected = {"gm1": GM1, "g_v1": 1 / R1, "c_v1": C1, "cc": CC, "cgd2": CM2 + 2e-15,
                "gm2": GM2, "g_v2": 1 / R2, "c_v2": C2, "cgd3": CM3, "gm3": GM3, "g_out": 1 / R3,
                "c_out": C3 + 30e-15, "ga_p": GA, "ga_n": GA, "gb": GB, "g_nr": 1 / RN,
                "c_nr": 1e-15, "gf": GF, "g_vf": 1 / RF, "c_vf": CF + 1e-15,
                "ilim_up": LIMIT_UP, "ilim_down": LIMIT_DOWN,
                "vsf": (LIMIT_UP + LIMIT_DOWN) / (2 * GM1), "irep_up": DRIVE["irep_up"],
                "irep_down": DRIVE["irep_down"], "heavy": 1, "vdd": 1.8, "vin": 0.9, "op_v1": 1.4,
                "op_nr": 0.8, "r_lpf": 30e3, "c_lpf": 13.5e-12, **dict(LAW, ipeak=600e-6)}
    for key, value in expected.items():
        assert values[key] == near(value, rel=1e-3), key
    # Above the knee the timer falls at 0.25 V/us, below 0.4 V at 0.5 V/us, and it is empty
    # at 2% of the level where its fall is read, 98% of its top
    bottom = 0.4 / 0.5e6 - 0.02 * 0.98 * 1.6 / 0.5e6
    for key, level in zip(("timer_on", "timer_full", "timer_top"), (*TIMER_LEVELS, 0.98 * 1.6)):
        assert values[key] == near((level - 0.4) / 0.25e6 + bottom, rel=1e-3), key
    for key in ("tau2", "tau3"):
        assert abs(values[key]) < 1e-13, key
    # The ideal pair has no mirror, so it has neither pole nor zero
    for key in ("tau1p", "tau1n", "theta1p", "theta1n"):
        assert abs(values[key]) < 1e-13, key
    assert notes["a"] == near(GA * RN * GF * RF, rel=1e-6)
    assert notes["b"] == near(GB * RN * GF * RF, rel=1e-6)


def test_named_network_is_the_measured_one(tmp_path):
    measured = linear_stages(tmp_path)
    frequency = measured["frequency"]
    e = dict(extract.elements(measured, []), gm8=GM8)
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


# STAGE 1

STAGE1_FREQUENCY = np.logspace(-3, 9, 241)


STAGE1_TOP = 3e6  # Hz


def stage1_column(tau=15e-9, theta=36e-9, frequency=STAGE1_FREQUENCY, lag=0.0):
    return extract.stage1(2j * math.pi * frequency, tau, theta, lag)


def test_stage1_pole_and_zero_read_back():
    # A pole at 10.6 MHz and a zero in the right half-plane at 4.4 MHz, as the divided stage has
    tau, theta, lag, departure = extract.stage1_fit(STAGE1_FREQUENCY, stage1_column(), "stage 1",
                                                    STAGE1_TOP)
    assert (tau, theta, lag) == (near(15e-9), near(36e-9), 0.0)
    assert departure < 1e-9
    # Its gain climbs to theta / tau far above both, with the sign turned
    far = extract.stage1(np.array([2j * math.pi * 1e12]), tau, theta)[0]
    assert far.real == pytest.approx(-36 / 15, rel=1e-3)


def test_stage1_zero_in_the_left_half_plane_reads_back():
    tau, theta, lag, _ = extract.stage1_fit(STAGE1_FREQUENCY, stage1_column(40e-9, -10e-9),
                                            "stage 1", STAGE1_TOP)
    assert (tau, theta, lag) == (near(40e-9), near(-10e-9), 0.0)


def test_stage1_second_pole_reads_back():
    # The heavy range's path from inn: 100 ns, a second pole of 17 ns and a zero at 40 ns
    tau, theta, lag, departure = extract.stage1_fit(
        STAGE1_FREQUENCY, stage1_column(100e-9, 40e-9, lag=17e-9), "stage 1", STAGE1_TOP)
    assert (tau, theta, lag) == (near(100e-9, 1e-6), near(40e-9, 1e-6), near(17e-9, 1e-6))
    assert departure < 1e-6
    # Read only up to 100 kHz, where one pole follows, the second is not taken
    _, _, lag, _ = extract.stage1_fit(STAGE1_FREQUENCY, stage1_column(100e-9, 40e-9, lag=17e-9),
                                      "stage 1", 1e5)
    assert lag == 0.0


@pytest.mark.parametrize("column, message", [
    (lambda s: 1 / ((1 + s / (2 * math.pi * 300e3)) * (1 + s / (2 * math.pi * 3e6)) ** 2),
     "departs from one pole and one zero by .*, and from two poles"),
    (lambda s: 1 / (1 + s * 60e-9 + (s * 60e-9) ** 2),
     "a second pole fits no real pair"),
    (lambda s: 1 / (1 - s * 50e-9), "pole in the right half-plane"),
], ids=["three_low_poles", "complex_pair", "pole_in_the_right_half_plane"])
def test_stage1_fit_refuses_what_it_cannot_follow(column, message):
    with pytest.raises(ExtractError, match=message):
        extract.stage1_fit(STAGE1_FREQUENCY, column(2j * math.pi * STAGE1_FREQUENCY), "stage 1",
                           STAGE1_TOP)


def test_stage1_fit_refuses_a_sweep_outside_its_band():
    frequency = np.logspace(7, 9, 41)
    with pytest.raises(ExtractError, match="too few points"):
        extract.stage1_fit(frequency, stage1_column(frequency=frequency), "stage 1", STAGE1_TOP)


def test_loop_reach_takes_the_latest_load(tmp_path):
    measured = linear_stages(tmp_path)
    frequency, stages = measured["frequency"], measured["stages"]
    expected = {cload: extract.log_crossing(frequency, np.abs(expected_loop(frequency, cload)),
                                            0.1, "expected") for cload in (80e-12, 1e-9)}
    assert expected[80e-12] > 2 * expected[1e-9]
    for loads in ((80e-12, 1e-9), (1e-9, 80e-12)):
        assert extract.loop_reach(frequency, stages, [], loads) == near(expected[80e-12], rel=1e-6)
    with pytest.raises(ExtractError, match="does not fall through 0.1"):
        extract.loop_reach(frequency[:40], {cell: {"y": {key: y[:40] for key, y in stage["y"].items()}}
                                            for cell, stage in stages.items()}, [], (80e-12,))


def test_named_network_takes_stage1_pole_and_zero(tmp_path):
    measured = linear_stages(tmp_path)
    e = dict(extract.elements(measured, []), gm8=GM8)
    shaped = dict(e, tau1n=15e-9, theta1n=36e-9, tau1p=20e-9, theta1p=30e-9)
    frequency = np.array([1e3, 3e6])
    inputs = {name: extract.named_network(shaped, frequency, CLOAD)[1][name][:, 0]
              for name in extract.INPUTS}
    assert inputs["inn"] == pytest.approx(GM1 * stage1_column(15e-9, 36e-9, frequency), rel=1e-9)
    assert inputs["inp"] == pytest.approx(-GM1 * stage1_column(20e-9, 30e-9, frequency), rel=1e-9)


def slew_table(up=LIMIT_UP, down=LIMIT_DOWN, gm=GM1, level=5e-9):
    """Stage 1's current into v1 against inp - inn, a tanh of gm up to each limit, on a level."""
    apart = np.linspace(-extract.SLEW_APART, extract.SLEW_APART,
                        int(round(2 * extract.SLEW_APART / extract.SLEW_STEP)) + 1)
    current = np.where(apart > 0, up * np.tanh(gm * apart / up), down * np.tanh(gm * apart / down))
    return {"v-sweep": apart, "sl_v1": current + level}


def test_slew_limits_of_known_curves():
    # For a tanh the current reaches tanh(1) of its limit at limit / gm: 80 and 60 mV
    limits = extract.slew_limits(slew_table(), GM1)
    assert limits["ilim_up"] == near(LIMIT_UP, rel=1e-3)
    assert limits["ilim_down"] == near(LIMIT_DOWN, rel=1e-3)
    assert limits["vsf"] == near((LIMIT_UP + LIMIT_DOWN) / (2 * GM1), rel=1e-3)


def test_slew_limits_of_the_linear_stage(tmp_path):
    netlist = tmp_path / "stages.spice"
    netlist.write_text((CASES / "model_linear.spice").read_text())
    table = extract.slew_run(tmp_path, CASES / "model_linear_header.spice", netlist, LINEAR_OP, 1.8)
    assert "bl_inn l_inn 0 v = 0.9 - 0.5 * v(l_apart)" in (tmp_path / "model_slew.sp").read_text()
    limits = extract.slew_limits(table, GM1)
    # The tail's 1.44 uA into vss is no limit of the current into v1
    assert limits["ilim_up"] == near(LIMIT_UP, rel=1e-3)
    assert limits["ilim_down"] == near(LIMIT_DOWN, rel=1e-3)
    assert limits["vsf"] == near(0.07, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda table: dict(table, sl_v1=-table["sl_v1"]), "sign is swapped"),
    (lambda table: dict(table, sl_v1=GM1 * table["v-sweep"]), "does not limit into v1"),
    (lambda table: dict(table, sl_v1=np.where(table["v-sweep"] < 0, GM1 * table["v-sweep"] + 5e-9,
                                              table["sl_v1"])), "does not limit out of v1"),
    (lambda table: {key: value[250:] for key, value in table.items()}, "misses their operating"),
    (lambda table: slew_table(gm=2 * GM1), "against its gm1"),
], ids=["swapped", "no_limit_up", "no_limit_down", "no_operating_point", "gm_doubled"])
def test_slew_limits_refuse_bad_curves(change, message):
    with pytest.raises(ExtractError, match=message):
        extract.slew_limits(change(slew_table()), GM1)


def test_slew_run_without_its_levels_or_stage_fails(tmp_path):
    header = CASES / "model_linear_header.spice"
    op = {key: value for key, value in LINEAR_OP.items() if key != "hb"}
    with pytest.raises(ExtractError, match="adfbamp_stage1: no operating level for hb"):
        extract.slew_run(tmp_path, header, CASES / "model_linear.spice", op, 1.8)
    netlist = tmp_path / "stages.spice"
    netlist.write_text((CASES / "model_linear.spice").read_text().replace(
        ".subckt adfbamp_stage1", ".subckt adfbamp_other"))
    with pytest.raises(SpiceError, match="ngspice failed"):
        extract.slew_run(tmp_path, header, netlist, LINEAR_OP, 1.8)


def test_dropped_term_is_refused(tmp_path):
    measured = linear_stages(tmp_path)
    e = dict(extract.elements(measured, []), gm8=GM8)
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


# CLASS-AB LAW

def test_sink_pole_keeps_stage_3_lag():
    # gm3 (1 - s tau3) at low frequency, M8's gm alone far above the sink's pole
    e = {"gm3": 640e-6, "tau3": 30e-9, "gm8": 400e-6}
    assert extract.sink_lag(e) == near(640e-6 * 30e-9 / 240e-6)
    stage3 = {"g_v1": 1e-9, "c_v1": 0, "g_v2": 1e-9, "c_v2": 0, "g_out": 1e-9, "c_out": 0,
              "g_vf": 1e-9, "c_vf": 0, "g_nr": 1e-9, "c_nr": 0, "cc": 0, "cgd2": 0, "cgd3": 0,
              "gm1": 0, "tau1p": 0, "tau1n": 0, "theta1p": 0, "theta1n": 0, "lag1p": 0,
              "lag1n": 0, "gm2": 0, "tau2": 0,
              "ga_p": 0, "ga_n": 0, "gb": 0, "gf": 0, **e}
    matrix, _ = extract.named_network(stage3, np.array([1e3, 1e10]), 0)
    y = matrix[:, extract.NODES.index("out"), extract.NODES.index("v2")]
    assert y[0].real == near(640e-6, rel=1e-6)
    assert -y[0].imag / (2 * math.pi * 1e3) == near(640e-6 * 30e-9, rel=1e-4)
    assert y[1].real == near(400e-6, rel=1e-4)


def test_ekv_law_through_its_operating_point_and_tenth():
    x0, specific = extract.ekv_operating(IQ, GM8, SLOPE)
    assert x0 == near(2.0, rel=1e-9) and specific == near(SPECIFIC, rel=1e-9)
    # M8 falls to a tenth of iq where (1.8 - v2 - 0.94) / 0.1 = 2 ln(exp(sqrt(F(2) / 10)) - 1)
    tenth = 1.04 - THRESHOLD - 2 * SLOPE * math.log(math.expm1(math.sqrt(IQ / 10 / SPECIFIC)))
    assert extract.m8_slope(tenth, IQ, GM8) == near(SLOPE, rel=1e-6)
    # In weak inversion the law is exponential in u / slope
    assert math.exp(extract.log_ekv(-80.0)) == near(math.exp(-80.0), rel=1e-9)


def test_ekv_law_refuses_a_gm_beyond_weak_inversion():
    with pytest.raises(ExtractError, match="exceeds weak inversion"):
        extract.ekv_operating(IQ, GM8, 1.01 * IQ / GM8)
    # A fall to a tenth within 10 mV is steeper than weak inversion allows at this gm
    with pytest.raises(ExtractError, match="no EKV law"):
        extract.m8_slope(0.01, IQ, GM8)


def test_class_ab_laws_of_known_curves():
    # gm8 is read as a central difference over 2 mV of the sweep, within 1e-4 of its own
    laws = extract.class_ab_laws(law_table(offset=3e-9), 0.76, 1.6 * GM8, ILIM)
    levels = laws.pop("timer_levels")
    assert max(laws.pop("departures")) < 1e-3
    assert set(laws) == set(LAW)
    for key, value in LAW.items():
        assert laws[key] == near(value, rel=1e-3), key
    assert levels[:2] == (near(TIMER_LEVELS[0], rel=1e-3), near(TIMER_LEVELS[1], rel=1e-3))
    assert levels[2] == near(1.6 + (LAW["gceil"] * (ekv_m8(0.51) - 86e-6) - 76e-9) / 1e-3)


def test_raise_of_a_bent_clamp():
    # The draw's gain falls to half 100 uA past the ceiling, so the straight line through the
    # draws at half ILIM and ILIM gives neither ceiling, but both by the same 36 uA, and the
    # raise is read where the base clamp draws what the raised one holds.
    laws = extract.class_ab_laws(law_table(bend=100e-6), 0.76, 1.6 * GM8, ILIM)
    whole, half = clamp_excess(ILIM, 100e-6), clamp_excess(0.5 * ILIM, 100e-6)
    assert laws["gceil"] == near(0.5 * ILIM / (whole - half), rel=1e-3)
    assert laws["iceil"] == near(LAW["iceil"] + whole - 2 * (whole - half), rel=1e-3)
    assert laws["iceil_raised"] - laws["iceil"] == near(36e-6, rel=1e-3)
    assert laws["timer_levels"][:2] == (near(TIMER_LEVELS[0], rel=1e-4),
                                        near(TIMER_LEVELS[1], rel=1e-4))
    assert laws["timer_hold"] == near(LAW["timer_hold"], rel=1e-6)


def test_raise_held_at_twice_the_draw_is_refused():
    # Twice the hold's draw reads about 0.21 less of the raise at every timer level. Stage 1's
    # limit is doubled so that the ceilings are read above the doubled draw, as the unchanged
    # table shows.
    table = law_table(bend=100e-6)
    levels = extract.class_ab_laws(table, 0.76, 1.6 * GM8, 2 * ILIM)["timer_levels"]
    assert levels[:2] == (near(TIMER_LEVELS[0], rel=1e-4), near(TIMER_LEVELS[1], rel=1e-4))
    partial = (table["ab_timer"] > 0) & (table["ab_timer"] < 1.6)
    table["ab_raised"] = np.where(partial, 2 * table["ab_raised"], table["ab_raised"])
    with pytest.raises(ExtractError, match=r"the raise goes from -0\.2\d to 0\.7\d of its whole"):
        extract.class_ab_laws(table, 0.76, 1.6 * GM8, 2 * ILIM)


def test_class_ab_sweep_of_the_known_stages(tmp_path):
    netlist = (CASES / "model_classab.spice").resolve()
    header = (CASES / "model_classab_header.spice").resolve()
    cells = extract.subcircuits(netlist.read_text())
    table = extract.classab_sweep(tmp_path, header, netlist, cells, LINEAR_OP, 1.8)
    assert "xsense_m8 s_m8 c_v2 c_vdd c_vdd pekv" in (tmp_path / "model_classab.sp").read_text()
    laws = extract.class_ab_laws(table, 0.76, 1.6 * GM8, ILIM)
    levels = laws.pop("timer_levels")
    laws.pop("departures")
    for key, value in LAW.items():
        assert laws[key] == near(value, rel=1e-3), key
    assert levels[:2] == (near(0.5, rel=1e-5), near(0.7, rel=1e-5))

    # The 0.3 pF timer empties at 76 nA, 0.2533 V/us, after the rising drive lets go
    run = extract.timer_run(tmp_path, header, netlist, LINEAR_OP, 1.8, ILIM, 0.75 * ILIM, 1e-12)
    start = 0.98 * (1.6 + (ILIM - 76e-9) / 1e-3)
    times = extract.timer_times(run, levels)
    for time, level in zip(times, (0.5, 0.7, start)):
        assert time == near(0.3e-12 * (level - 0.02 * start) / 76e-9, rel=2e-3)


# A boost that rises gradually below the knee as the square of M8's shortfall, and a feed as its
# power 1.5, are read back as such, with their values at M8 off and their onsets.
@pytest.mark.parametrize("knee_power, feed_power", [(2.0, 1.5), (0.7, 3.0)])
def test_onsets_of_known_powers(knee_power, feed_power):
    table = law_table(knee_power=knee_power, feed_power=feed_power)
    laws = extract.class_ab_laws(table, 0.76, 1.6 * GM8, ILIM)
    assert laws["knee_power"] == near(knee_power, rel=3e-3)
    assert laws["feed_power"] == near(feed_power, rel=3e-3)
    assert laws["pull_power"] == near(knee_power, rel=3e-3)
    for key in ("ipeak", "iknee", "ifeed", "ifeed_on", "ipull", "ipull_on"):
        assert laws[key] == near(LAW[key], rel=3e-3), key
    assert laws["ideep"] == 0
    assert max(laws["departures"]) < 3e-3


# A soft onset as the power 2.5 from the knee and a deep boost of 130 uA rising straight from
# 2 uA, which one power follows only within 9.8%
def test_soft_onset_and_deep_boost_of_known_laws():
    table = law_table(knee_power=2.5, deep=(130e-6, 2e-6, 1.0))
    m8 = table["ab_m8"]
    falling = (table["v-sweep"] >= 0.76) & (m8 > 0.01 * IQ)
    boost = m8 - table["ab_out"] - (IQ + 0.6 * (IQ - m8))
    assert extract.onset_law(m8[falling], boost[falling], "the knee boost")[3] > 0.05
    laws = extract.class_ab_laws(table, 0.76, 1.6 * GM8, ILIM)
    expected = {"ipeak": 200e-6, "iknee": 12e-6, "knee_power": 2.5, "ideep": 130e-6,
                "ideep_on": 2e-6, "deep_power": 1.0}
    for key, value in expected.items():
        assert laws[key] == near(value, rel=3e-3), key
    assert laws["departures"][0] < 3e-3


def test_boost_law_refuses_what_neither_fits():
    current = np.linspace(20e-6, 0.2e-6, 400)
    with pytest.raises(ExtractError, match="as a soft onset and a deep boost"):
        extract.boost_law(current, 5e-6 * (current < 8e-6), "the knee boost")
    bump = 5e-6 * (np.maximum(1 - current / 8e-6, 0)
                   + 0.3 * np.exp(-((current - 1.5e-6) / 0.5e-6) ** 2))
    with pytest.raises(ExtractError, match="as a soft onset and a deep boost"):
        extract.boost_law(current, bump, "the knee boost")
    with pytest.raises(ExtractError, match="is 0 A with M8 off"):
        extract.boost_law(current, 0 * current, "the knee boost")


def test_onset_law_of_a_straight_line():
    current = np.linspace(20e-6, 0.2e-6, 400)
    amplitude, onset, power, departure = extract.onset_law(
        current, 5e-6 * np.maximum(1 - current / 8e-6, 0), "line")
    assert (amplitude, onset, power) == (near(5e-6), near(8e-6), near(1.0))
    assert departure < 1e-9


@pytest.mark.parametrize("curve, message", [
    (lambda i: 5e-6 * (i < 8e-6), "power .* outside"),
    (lambda i: 5e-6 * (0.3 * (i < 9e-6) + 0.7 * np.maximum(1 - i / 6e-6, 0)), "r = .* outside"),
    (lambda i: 5e-6 * (np.maximum(1 - i / 8e-6, 0) + 0.3 * np.exp(-((i - 1.5e-6) / 0.5e-6) ** 2)),
     "departs from it by 30"),
    (lambda i: 0 * i, "is 0 A with M8 off"),
], ids=["step", "two_steps", "bump", "none"])
def test_onset_law_refuses_a_curve_it_cannot_fit(curve, message):
    current = np.linspace(20e-6, 0.2e-6, 400)
    with pytest.raises(ExtractError, match=message):
        extract.onset_law(current, curve(current), "the knee boost")


@pytest.mark.parametrize("change, message", [
    (lambda table: {k: v[:440] for k, v in table.items()}, "does not turn off"),
    (lambda table: dict(table, ab_out=table["ab_out"] - 5e-6), "sink carries"),
    (lambda table: dict(table, ab_feed=-table["ab_feed"]), "feed is -"),
    (lambda table: dict(table, ab_pull=0 * table["ab_pull"]), "pull on v2 is 0"),
    (lambda table: {k: v[180:] for k, v in table.items()}, "rising clamp does not reach"),
    (lambda table: dict(table, ab_raised=table["ab_base"]), "no higher than its base"),
    (lambda table: dict(table, ab_timer=table["ab_timer"][::-1].copy()), "no partial state|steadily"),
    (lambda table: dict(table, ab_m8=np.maximum(table["ab_m8"], 0.2 * IQ)), "M8's fall does not reach"),
], ids=["m8_never_off", "sink_not_iq", "feed_swapped", "no_pull", "clamp_short",
        "no_raise", "timer_reversed", "m8_held_up"])
def test_class_ab_laws_refuse_bad_curves(change, message):
    with pytest.raises(ExtractError, match=message):
        extract.class_ab_laws(change(law_table()), 0.76, 1.6 * GM8, ILIM)


def test_class_ab_laws_refuse_m8_above_stage_3():
    with pytest.raises(ExtractError, match="M8's gm"):
        extract.class_ab_laws(law_table(), 0.76, 0.9 * GM8, ILIM)
    with pytest.raises(ExtractError, match="misses its operating point"):
        extract.class_ab_laws(law_table(), 0.4, 1.6 * GM8, ILIM)


def test_timer_times_of_a_known_fall():
    # 0.25 V/us down to 0.4 V and 0.5 V/us below it, as a MOS capacitor that thins out would
    top = 0.98 * 1.6
    bottom = 0.4 / 0.5e6 - 0.02 * top / 0.5e6
    times = extract.timer_times(timer_table(), (0.3, 0.5, 1.6))
    assert times[0] == near((0.3 - 0.02 * top) / 0.5e6, rel=1e-6)
    assert times[1] == near(0.1 / 0.25e6 + bottom, rel=1e-6)
    assert times[2] == near((top - 0.4) / 0.25e6 + bottom, rel=1e-6)


def test_timer_times_refuse_a_timer_that_is_not_charged_or_never_falls():
    with pytest.raises(ExtractError, match="short of its top"):
        extract.timer_times(timer_table(top=1.2), (0.5, 0.7, 1.6))
    with pytest.raises(ExtractError, match="does not fall"):
        extract.timer_times(timer_table(slopes=(0.01e6, 0.01e6)), (0.5, 0.7, 1.6))


def test_output_device_is_m8():
    cells = extract.subcircuits((CASES / "model_classab.spice").read_text())
    assert extract.output_device(cells) == ("x", "vdd", "vdd", "pekv")
    body = cells["adfbamp_stage3"]["body"]
    for lines, message in (([line for line in body if not line.startswith("xm8")], "0 devices"),
                           (body + ["m9 out v2 vdd vdd plevel1 w=1u l=1u"], "2 devices"),
                           ([line.replace("xm8 out v2 vdd vdd", "xm8 out v2 nk vdd") for line in body],
                            "must be supplies")):
        changed = dict(cells, adfbamp_stage3=dict(cells["adfbamp_stage3"], body=lines))
        with pytest.raises(ExtractError, match=message):
            extract.output_device(changed)


def test_class_ab_sweep_without_the_timer_fails(tmp_path):
    text = (CASES / "model_classab.spice").read_text().replace("nt", "nq")
    netlist = tmp_path / "classab.spice"
    netlist.write_text(text)
    with pytest.raises(SpiceError, match="ngspice failed"):
        extract.classab_sweep(tmp_path, (CASES / "model_classab_header.spice").resolve(), netlist,
                              extract.subcircuits(text), LINEAR_OP, 1.8)


# TRACKING CEILING

@pytest.mark.parametrize("gain, tau, cut", [(1.24, 15e-6, 1.65), (1.6, 40e-6, 1.4)])
def test_tracking_ceiling_of_known_laws(gain, tau, cut):
    laws = extract.track_laws(track_tables(gain, tau, cut), ILIM)
    assert laws["track_gain"] == near(gain, rel=1e-3)
    assert laws["track_tau"] == near(tau, rel=5e-3)
    assert laws["track_cut"] == near(cut, rel=1e-3)
    # A share 0.3 at once and the slow law's own for 0.5 us more
    current, jumped = 1.25 * IQ, IQ + 0.3 * 0.25 * IQ
    later = current / (1 + (current / jumped - 1) * math.exp(-current * 0.5e-6 / (tau * IQ)))
    assert laws["track_fast"] == pytest.approx((later - IQ) / (0.25 * IQ), abs=2e-3)


def test_tracking_time_constant_holds_at_any_step():
    # tau iq / y is the law, so a larger step settles faster and still reads back the same tau
    for step in (1.15, 2.0):
        runs = track_tables(step=step)
        average = extract.track_average(runs["average"], runs["step"]["tk_nfx"])
        assert extract.track_tau(runs["step"], average, IQ)[0] == near(15e-6, rel=5e-3)


@pytest.mark.parametrize("change, message", [
    (lambda runs: runs["held"].update(tk_draw=1e-5 * runs["held"]["tk_draw"]),
     "the tracking clamp does not reach"),
    (lambda runs: runs.update(track_tables(step=1.05)), "too little to time the low-pass"),
    (lambda runs: runs.update(track_tables(tau=2e-3)), "does not settle"),
    (lambda runs: runs["average"].update(tk_nfx=runs["average"]["tk_nfx"][::-1].copy()),
     "does not rise steadily"),
    (lambda runs: runs["out"].update(tk_nfx=runs["out"]["tk_nfx"] + 0.02),
     "at the operating point"),
    (lambda runs: runs["step"].update(tk_nfx=runs["step"]["tk_nfx"] + 0.5), "leaves the"),
], ids=["weak_draw", "small_step", "slow_average", "falling_calibration", "average_off_iq",
        "outside_calibration"])
def test_tracking_ceiling_refuses_bad_curves(change, message):
    runs = track_tables()
    change(runs)
    with pytest.raises(ExtractError, match=message):
        extract.track_laws(runs, ILIM)


def test_tracking_block_missing_or_without_its_node_fails(tmp_path):
    header = (CASES / "model_linear_header.spice").resolve()
    with pytest.raises(ExtractError, match="no .subckt adfbamp_track"):
        extract.track_runs(tmp_path, header, CASES / "model_linear.spice",
                           extract.subcircuits((CASES / "model_classab.spice").read_text()),
                           LINEAR_OP, 1.8)
    cells = extract.subcircuits((CASES / "model_linear.spice").read_text())
    with pytest.raises(ExtractError, match="has no net nfx"):
        extract.held_track(cells["adfbamp_track"])
    cells["adfbamp_track"]["ports"] = ["vdd", "vss", "v1", "v2", "nv", "out"]
    with pytest.raises(ExtractError, match="ports vdd vss v1 v2 nv out"):
        extract.track_cell(cells)


def test_held_block_makes_its_node_a_port():
    cell = {"ports": extract.TRACK_PORTS, "body": ["XM94 nmt nfx vss vss nfet w=62 l=2"]}
    assert extract.held_track(cell).splitlines() == [
        ".subckt adfbamp_track_held vdd vss v1 v2 out nv nfx", "XM94 nmt nfx vss vss nfet w=62 l=2",
        ".ends adfbamp_track_held"]


# INPUT LOW-PASS

def test_low_pass_of_the_known_cell(tmp_path):
    netlist = (CASES / "model_lpf.spice").resolve()
    cells = extract.subcircuits(netlist.read_text())
    table = extract.lpf_run(tmp_path, (CASES / "model_linear_header.spice").resolve(), netlist,
                            cells, 0.9)
    assert "vl_inp l_inp 0 dc 0.9 ac 0" in (tmp_path / "model_lpf.sp").read_text()
    values = extract.lpf_elements(table, 1e-12)
    assert values["r_lpf"] == near(30e3, rel=1e-6)
    assert values["c_lpf"] == near(13e-12 / 1.25 + 1e-12, rel=2e-3)


def test_low_pass_of_a_plain_rc():
    values = extract.lpf_elements(lpf_table(40e3, 12e-12))
    assert values == {"r_lpf": near(40e3), "c_lpf": near(12e-12)}


def test_low_pass_refuses_a_leak_or_no_path():
    with pytest.raises(ExtractError, match="another path"):
        extract.lpf_elements(lpf_table(leak=1e-6))
    table = lpf_table()
    with pytest.raises(ExtractError, match="passes 0 S"):
        extract.lpf_elements(dict(table, y_inp=0 * table["y_inp"]))
    with pytest.raises(ExtractError, match="at 1 kHz"):
        extract.lpf_elements(lpf_table(capacitance=0.0))


def test_low_pass_cell_missing_or_of_other_ports_fails(tmp_path):
    header = (CASES / "model_linear_header.spice").resolve()
    with pytest.raises(ExtractError, match="no .subckt adfbamp_lpf"):
        extract.lpf_run(tmp_path, header, CASES / "model_linear.spice", {}, 0.9)
    text = (CASES / "model_lpf.spice").read_text().replace("vss inp ni", "inp ni vss")
    with pytest.raises(ExtractError, match="ports inp ni vss"):
        extract.lpf_run(tmp_path, header, CASES / "model_lpf.spice", extract.subcircuits(text), 0.9)


def test_wire_capacitance_at_a_node():
    wire = [("ni", "vss", 1e-15), ("v1", "ni", 2e-15), ("v1", "v2", 4e-15)]
    assert extract.node_wire(wire, "ni") == near(3e-15)
    assert extract.node_wire([], "ni") == 0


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
    for key in TRACK:
        assert good_values[key] == near(TRACK[key], rel=5e-3), key
        values = dict(good_values)
        del values[key]
        with pytest.raises(ExtractError, match=f"no value for {key}"):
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
