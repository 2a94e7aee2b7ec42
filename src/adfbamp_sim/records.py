import argparse
import math
import sys
from pathlib import Path

import numpy as np

from adfbamp_sim import ROOT, verilator
from adfbamp_sim.measure import MeasureError, step_edges

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Steps about the mid-supply level, 1 us edges, 40 us a level, settling to 0.1%
SIZES_MV = [10, 20, 50, 100, 200, 300, 400]
CENTRE = 0.9
EDGE = 1e-6
HOLD = 40e-6
BAND = 1e-3

# The reference under a slow input: 50 mV at 1 kHz about the centre, for 1 ms
# after 100 us at rest
SINE_MV = 50
SINE_HZ = 1e3
REST = 100e-6
RECORD = 1e-3


def step_points(size):
    low, high = CENTRE - size / 2, CENTRE + size / 2
    return [(0, low), (HOLD, low), (HOLD + EDGE, high), (2 * HOLD, high),
            (2 * HOLD + EDGE, low)]


def settling(binary, params, size):
    """Settling times of the rising and the falling edge of one step size, in s."""
    time, inp, out = verilator.pwl_run(binary, params, step_points(size), 3 * HOLD, every=10)
    edges = step_edges(time, inp, out, [HOLD, 2 * HOLD], 3 * HOLD, size, BAND)
    return [edge["settle"] for edge in edges]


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


def reference(binary, params):
    time, inp, out = verilator.pwl_run(binary, params, sine_points(), REST + RECORD, every=100)
    return tracking(time, inp, out, REST)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the adfbamp model.")
    parser.add_argument("--params", required=True, help="folder of CORNER.txt parameter files")
    parser.add_argument("--out", required=True, help="table to write")
    parser.add_argument("--folder", default=str(ROOT / "build" / "records"), help="build folder")
    args = parser.parse_args(argv)

    try:
        binary = verilator.build(args.folder)
    except MeasureError as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1

    lines = ["# adfbamp model records, written by model/records.py from model/params; do not edit",
             "",
             f"# SETTLING TO {BAND:.1%} OF THE STEP, {EDGE * 1e6:g} us EDGES ABOUT {CENTRE} V",
             f"{'corner':<10}{'step_mv':>8}{'rise_us':>10}{'fall_us':>10}"]
    failures = 0
    for corner in CORNERS:
        params = Path(args.params) / f"{corner}.txt"
        for size in SIZES_MV:
            try:
                rise, fall = settling(binary, params, size * 1e-3)
                lines.append(f"{corner:<10}{size:>8}{rise * 1e6:>10.3f}{fall * 1e6:>10.3f}")
            except MeasureError as error:
                failures += 1
                lines.append(f"{corner:<10}{size:>8}  fails: {error}")

    lines += ["",
              f"# REFERENCE FOR {RECORD * 1e3:g} ms, {SINE_MV} mV AT {SINE_HZ / 1e3:g} kHz "
              f"ABOUT {CENTRE} V",
              f"{'corner':<10}{'error_max_mv':>14}{'error_rms_mv':>14}"]
    for corner in CORNERS:
        params = Path(args.params) / f"{corner}.txt"
        try:
            largest, rms = reference(binary, params)
            lines.append(f"{corner:<10}{largest * 1e3:>14.4f}{rms * 1e3:>14.4f}")
        except MeasureError as error:
            failures += 1
            lines.append(f"{corner:<10}  fails: {error}")

    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        print(f"records.py: {failures} record(s) failed, written as such", file=sys.stderr)
    return 1 if failures else 0
