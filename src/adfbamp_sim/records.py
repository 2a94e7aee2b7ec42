import argparse
import math
import sys
from pathlib import Path

import numpy as np

from adfbamp_sim import ROOT, verilator
from adfbamp_sim.measure import MeasureError, settle_time, step_edges

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RANGES = ("light", "heavy")
SPANS = {"light": (80e-12, 330e-12), "heavy": (330e-12, 1e-9)}  # F, each range's own loads
LOADS = (80e-12, 330e-12, 1e-9)

# Steps about the mid-supply level, 1 us edges, 60 us a level, settling to 0.1%
SIZES_MV = [10, 50, 200, 400]
CENTRE = 0.9
EDGE = 1e-6
HOLD = 60e-6
BAND = 1e-3

# Slew of the largest step, between 20% and 80% of it
SLEW_MV = 400
SLEW_SPAN = (0.2, 0.8)

# The range change at 330 pF: heavy rises and falls with inp held at the centre
CHANGE_LOAD = 330e-12
CHANGE_AT = (60e-6, 120e-6)
CHANGE_STOP = 180e-6
CHANGE_BAND = 0.9e-3

# The reference under a slow input: 50 mV at 1 kHz about the centre, for 1 ms
# after 100 us at rest
SINE_MV = 50
SINE_HZ = 1e3
REST = 100e-6
RECORD = 1e-3
SINE_LOADS = {"light": 100e-12, "heavy": 1e-9}


def step_points(size):
    low, high = CENTRE - size / 2, CENTRE + size / 2
    return [(0, low), (HOLD, low), (HOLD + EDGE, high), (2 * HOLD, high),
            (2 * HOLD + EDGE, low)]


def slew(time, out, start, end, low, high):
    """Mean rate of out between SLEW_SPAN of the way from low to high, V/s, in [start, end)."""
    window = (time >= start) & (time < end)
    t, v = time[window], out[window]
    levels = [low + share * (high - low) for share in SLEW_SPAN]
    crossed = []
    for level in levels:
        above = (v - level) * np.sign(high - low) >= 0
        hits = np.nonzero(above)[0]
        if hits.size == 0 or hits[0] == 0:
            raise MeasureError(f"slew: out does not pass {level:.4f} V after {start * 1e6:g} us")
        k = hits[0]
        crossed.append(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
    return (levels[1] - levels[0]) / (crossed[1] - crossed[0])


def step_record(binary, model, heavy, size):
    """Settling of the rising and falling edge, s, and their slew, V/s, of one step size."""
    time, inp, out = verilator.pwl_run(binary, model, step_points(size), 3 * HOLD, every=10,
                                       heavy=heavy)
    edges = step_edges(time, inp, out, [HOLD, 2 * HOLD], 3 * HOLD, size, BAND)
    rates = [slew(time, out, HOLD, 2 * HOLD, edges[0]["start"], edges[0]["final"]),
             slew(time, out, 2 * HOLD, 3 * HOLD, edges[1]["start"], edges[1]["final"])]
    return [edge["settle"] for edge in edges], rates


def range_change(binary, model):
    """Largest excursion of out from its level before each change, V, and the time back, s."""
    time, inp, out = verilator.pwl_run(binary, model, [(0, CENTRE)], CHANGE_STOP, every=10,
                                       heavy=0, heavy_rise=CHANGE_AT[0], heavy_fall=CHANGE_AT[1])
    figures = []
    for start, end in zip(CHANGE_AT, (*CHANGE_AT[1:], CHANGE_STOP)):
        before = out[(time < start) & (time >= start - 5e-6)]
        after = (time >= start) & (time < end)
        if before.size == 0 or np.count_nonzero(after) < 100:
            raise MeasureError("range change: too few samples around the change")
        settled = float(np.mean(out[after][-50:]))
        excursion = float(np.max(np.abs(out[after] - before.mean())))
        back = settle_time(time, out, start, end, settled, CHANGE_BAND, "range change")
        figures.append((excursion, back - start))
    return figures


def sine_points():
    times = np.arange(0, REST + RECORD + 1e-12, 1e-6)
    values = CENTRE + np.where(times > REST,
                               SINE_MV * 1e-3 * np.sin(2 * math.pi * SINE_HZ * (times - REST)), 0)
    return np.column_stack([times, values])


def tracking(time, inp, out, start):
    """Largest and rms of out - inp from start on."""
    held = time >= start
    if np.count_nonzero(held) < 100:
        raise MeasureError("tracking: fewer than 100 samples in the record")
    error = out[held] - inp[held]
    return float(np.max(np.abs(error))), float(np.sqrt(np.mean(error ** 2)))


def reference(binary, model, heavy):
    time, inp, out = verilator.pwl_run(binary, model, sine_points(), REST + RECORD, every=100,
                                       heavy=heavy)
    return tracking(time, inp, out, REST)


def load_name(cload):
    return "1n" if cload == 1e-9 else f"{cload * 1e12:.0f}p"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the adfbamp model.")
    parser.add_argument("--params", required=True,
                        help="folder of CORNER_light.txt and CORNER_heavy.txt parameter files")
    parser.add_argument("--out", required=True, help="table to write")
    parser.add_argument("--folder", default=str(ROOT / "build" / "records"), help="build folder")
    args = parser.parse_args(argv)

    try:
        binary = verilator.build(args.folder)
        files = {corner: verilator.corner_files(args.params, corner) for corner in CORNERS}
    except MeasureError as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1

    lines = ["# adfbamp model records, written by model/records.py from model/params; do not edit",
             "# A load outside its range's own span (light 80 to 330 pF, heavy 330 pF to 1 nF) is",
             "# marked 'outside'; the chip selects the range that holds its load.",
             "",
             f"# SETTLING TO {BAND:.1%} OF THE STEP, {EDGE * 1e6:g} us EDGES ABOUT {CENTRE} V, "
             f"AND SLEW OF THE {SLEW_MV} mV STEP ({SLEW_SPAN[0]:.0%} TO {SLEW_SPAN[1]:.0%})",
             f"{'corner':<10}{'range':<7}{'load':>6}{'step_mv':>9}{'rise_us':>10}{'fall_us':>10}"
             f"{'rise_v_us':>11}{'fall_v_us':>11}"]
    failures = 0
    for corner in CORNERS:
        for heavy, name in enumerate(RANGES):
            for cload in LOADS:
                model = dict(files[corner], cload=cload)
                low, high = SPANS[name]
                note = "" if low <= cload <= high else "  outside"
                for size in SIZES_MV:
                    label = f"{corner:<10}{name:<7}{load_name(cload):>6}{size:>9}"
                    try:
                        (rise, fall), (up, down) = step_record(binary, model, heavy, size * 1e-3)
                        rates = (f"{up * 1e-6:>11.3f}{-down * 1e-6:>11.3f}" if size == SLEW_MV
                                 else f"{'':>22}")
                        lines.append(f"{label}{rise * 1e6:>10.3f}{fall * 1e6:>10.3f}{rates}{note}")
                    except MeasureError as error:
                        failures += 1
                        lines.append(f"{label}  fails: {error}{note}")

    lines += ["",
              f"# RANGE CHANGE INTO {load_name(CHANGE_LOAD)}, heavy RAISED AT "
              f"{CHANGE_AT[0] * 1e6:g} us AND DROPPED AT {CHANGE_AT[1] * 1e6:g} us, inp AT "
              f"{CENTRE} V; OUT'S LARGEST EXCURSION AND ITS TIME BACK WITHIN "
              f"{CHANGE_BAND * 1e3:g} mV",
              f"{'corner':<10}{'rise_mv':>9}{'back_us':>9}{'fall_mv':>9}{'back_us':>9}"]
    for corner in CORNERS:
        try:
            (up, up_back), (down, down_back) = range_change(
                binary, dict(files[corner], cload=CHANGE_LOAD))
            lines.append(f"{corner:<10}{up * 1e3:>9.3f}{up_back * 1e6:>9.3f}"
                         f"{down * 1e3:>9.3f}{down_back * 1e6:>9.3f}")
        except MeasureError as error:
            failures += 1
            lines.append(f"{corner:<10}  fails: {error}")

    lines += ["",
              f"# REFERENCE FOR {RECORD * 1e3:g} ms, {SINE_MV} mV AT {SINE_HZ / 1e3:g} kHz "
              f"ABOUT {CENTRE} V",
              f"{'corner':<10}{'range':<7}{'load':>6}{'error_max_mv':>14}{'error_rms_mv':>14}"]
    for corner in CORNERS:
        for heavy, name in enumerate(RANGES):
            cload = SINE_LOADS[name]
            label = f"{corner:<10}{name:<7}{load_name(cload):>6}"
            try:
                largest, rms = reference(binary, dict(files[corner], cload=cload), heavy)
                lines.append(f"{label}{largest * 1e3:>14.4f}{rms * 1e3:>14.4f}")
            except MeasureError as error:
                failures += 1
                lines.append(f"{label}  fails: {error}")

    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        print(f"records.py: {failures} record(s) failed, written as such", file=sys.stderr)
    return 1 if failures else 0
