import argparse
import contextlib
import math
import re
import subprocess
import sys
import tempfile
from collections.abc import Mapping
from pathlib import Path

import numpy as np

from adfbamp_sim import ROOT
from adfbamp_sim.measure import MeasureError, read_table

TEXT = ROOT / "model" / "adfbamp_text.sv"
MODEL = ROOT / "model" / "adfbamp.sv"
TESTBENCH = ROOT / "model" / "tb_adfbamp.sv"
TOP = "tb_adfbamp"
BUILD_TIMEOUT = 600  # s
RUN_TIMEOUT = 300  # s

MIN_SAMPLES = 16  # a period, for the phasor fit
SAMPLES = 200  # a period, aimed for by loop_gain
RUNIN = 20e-6  # s, shortest run-in of loop_gain
RECORD = 10e-6  # s, shortest record of loop_gain
TOLERANCE = 1e-3  # of the crossing frequency


class ModelError(MeasureError):
    pass


def model_step():
    """The model's time step, read from its source."""
    found = re.search(r"localparam\s+real\s+STEP\s*=\s*([0-9.eE+-]+)\s*;", MODEL.read_text())
    if not found:
        raise ModelError(f"{MODEL}: no 'localparam real STEP'")
    return float(found.group(1))


# BUILD

def build(folder):
    """Compile the model and its testbench into folder and return the executable."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "verilator.log"
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", TOP,
               "-Mdir", str(folder), "-o", TOP, str(TEXT), str(MODEL), str(TESTBENCH)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_TIMEOUT)
    except FileNotFoundError:
        raise ModelError("verilator is not on PATH")
    except subprocess.TimeoutExpired:
        raise ModelError(f"verilator ran past {BUILD_TIMEOUT} s")
    log.write_text(result.stdout + result.stderr)
    binary = folder / TOP
    if result.returncode != 0 or not binary.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise ModelError(f"verilator failed (exit {result.returncode}), log {log}:\n{tail}")
    return binary


# RUNS

RANGES = ("light", "heavy")


def parameter_file(params, folder, name="params"):
    """A path is used as it is; a mapping is written out as a parameter file."""
    if isinstance(params, Mapping):
        path = Path(folder).resolve() / f"{name}.txt"
        path.write_text("".join(f"{key} {float(value)!r}\n" for key, value in params.items()))
        return path
    path = Path(params)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    return path.resolve()


def corner_files(folder, corner):
    """The parameter files of one corner, one a range, as model/params holds them."""
    files = {name: Path(folder) / f"{corner}_{name}.txt" for name in RANGES}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise ModelError(f"corner {corner} has no parameter file {', '.join(missing)}")
    return files


def model_plusargs(model, folder):
    """Plusargs of a model given as {'light': file, 'heavy': file, 'cload': F}, with the source
    resistance behind inp under 'rsource' (Ohm) when it is not the model's default, and a DC
    current drawn from out under 'iload' (A)."""
    missing = [key for key in (*RANGES, "cload") if key not in model]
    if missing:
        raise ModelError(f"the model needs {', '.join(missing)}")
    plusargs = [*(f"+adfbamp_{name}={parameter_file(model[name], folder, name)}" for name in RANGES),
                f"+adfbamp_cload={float(model['cload'])!r}"]
    if "rsource" in model:
        plusargs.append(f"+adfbamp_rsource={float(model['rsource'])!r}")
    if "iload" in model:
        plusargs.append(f"+adfbamp_iload={float(model['iload'])!r}")
    return plusargs


def simulate(binary, model, folder, options):
    """Run the testbench with its plusargs and return the path of its samples."""
    samples = Path(folder).resolve() / "samples.txt"
    samples.unlink(missing_ok=True)
    command = [str(Path(binary).resolve()), *model_plusargs(model, folder),
               f"+samples={samples}", *(f"+{key}={value}" for key, value in options.items())]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{binary} ran past {RUN_TIMEOUT} s")
    except OSError as error:
        raise ModelError(f"cannot run {binary}: {error.strerror}")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise ModelError(f"{binary} failed (exit {result.returncode}):\n{tail}")
    return samples


def scratch(folder):
    """The given folder, kept, or a temporary one."""
    if folder is None:
        return tempfile.TemporaryDirectory(prefix="adfbamp_model_")
    Path(folder).mkdir(parents=True, exist_ok=True)
    return contextlib.nullcontext(str(folder))


# LOOP GAIN

def phasor(time, values, frequency):
    """Least-squares phasor X of values = Re(X exp(j w t)) + constant."""
    w = 2 * math.pi * frequency
    basis = np.column_stack((np.cos(w * time), np.sin(w * time), np.ones_like(time)))
    (real, imaginary, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(real, -imaginary)


def loop_from_samples(path, frequency, minimum=MIN_SAMPLES):
    """T = -OUT/INN from the samples of a loop run at frequency."""
    data = read_table(path, "t", real=["inp", "inn", "out"], min_rows=3)
    time = data["t"]
    spacing = np.diff(time)
    if spacing.min() <= 0 or spacing.max() > 1.001 * spacing.min():
        raise MeasureError(f"{path}: samples are not evenly spaced")
    per_period = 1 / (frequency * spacing.mean())
    if per_period < minimum:
        raise MeasureError(f"{path}: {per_period:.1f} samples a period, need at least {minimum}")
    periods = (time[-1] - time[0]) * frequency
    if periods < 1 - 1.5 / per_period or abs(periods - round(periods)) > 1.5 / per_period:
        raise MeasureError(f"{path}: the record holds {periods:.3f} periods, not a whole number")

    inn = phasor(time, data["inn"], frequency)
    out = phasor(time, data["out"], frequency)
    if inn == 0:
        raise MeasureError(f"{path}: inn carries nothing at {frequency:.6g} Hz")
    return -out / inn


def loop_gain(binary, model, frequency, amp=1e-3, vin=0.9, settle=60e-6, periods=None,
              runin=None, samples=SAMPLES, heavy=0, folder=None):
    """Loop gain T at frequency, with the loop broken at inn by voltage injection."""
    if not frequency > 0 or not math.isfinite(frequency):
        raise ModelError(f"loop: frequency {frequency} must be positive")
    if periods is None:
        periods = max(4, math.ceil(RECORD * frequency))
    if runin is None:
        runin = max(2, math.ceil(RUNIN * frequency))
    every = max(1, int(1 / (frequency * model_step() * samples)))
    options = {"mode": "loop", "freq": repr(float(frequency)), "amp": repr(float(amp)),
               "vin": repr(float(vin)), "settle": repr(float(settle)), "periods": int(periods),
               "runin": int(runin), "every": every, "heavy": int(bool(heavy))}
    with scratch(folder) as work:
        path = simulate(binary, model, work, options)
        return loop_from_samples(path, frequency)


def crossing(binary, model, low, high, tolerance=TOLERANCE, **options):
    """Unity-gain frequency of T between low and high, with the phase margin in degrees."""
    if not tolerance > 0:
        raise ModelError("crossing: tolerance must be positive")
    if not 0 < low < high:
        raise ModelError(f"crossing: bracket {low:.6g} Hz to {high:.6g} Hz must rise from above 0")
    seen = {}

    def gain(frequency):
        seen[frequency] = loop_gain(binary, model, frequency, **options)
        return seen[frequency]

    bottom, top = abs(gain(low)), abs(gain(high))
    if not bottom > 1 > top:
        raise ModelError(f"crossing: |T| is {bottom:.4g} at {low:.6g} Hz and {top:.4g} at "
                         f"{high:.6g} Hz, so the bracket does not hold the crossing")

    while high / low > 1 + tolerance:
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle

    share = math.log(abs(seen[low])) / (math.log(abs(seen[low])) - math.log(abs(seen[high])))
    unity = low * (high / low) ** share
    angle = phase(seen[low]) + share * (phase(seen[high]) - phase(seen[low]))
    return unity, 180 + angle


def phase(gain):
    """Phase of T in (-360, 0] deg.

    Every factor of T lags more as the frequency rises, from 0 deg at DC to -360 deg, so the
    angle taken into this range is the one that is continuous from low frequency.
    """
    angle = float(np.angle(gain, deg=True))
    return angle - 360 if angle > 0 else angle


# PIECEWISE-LINEAR RUN

def pwl_run(binary, model, points, stop, every=10, heavy=0, heavy_rise=None, heavy_fall=None,
            folder=None, average=False):
    """Time, inp and out of a unity-gain run with inp along points (time, value), and the
    tracking ceiling's average of M8 after them if average.

    heavy is the range at the start; heavy_rise and heavy_fall, in s, change it during the run.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) == 0:
        raise ModelError("pwl: points must be (time, value) pairs")
    with scratch(folder) as work:
        source = Path(work).resolve() / "input.pwl"
        source.write_text("".join(f"{time!r} {value!r}\n" for time, value in points.tolist()))
        options = {"mode": "pwl", "pwl": source, "stop": repr(float(stop)), "every": int(every),
                   "heavy": int(bool(heavy))}
        for name, at in (("heavy_rise", heavy_rise), ("heavy_fall", heavy_fall)):
            if at is not None:
                options[name] = repr(float(at))
        if average:
            options["average"] = 1
        path = simulate(binary, model, work, options)
        data = read_table(path, "t", real=["inp", "out", *(["average"] if average else [])])
    if average:
        return data["t"], data["inp"], data["out"], data["average"]
    return data["t"], data["inp"], data["out"]


# COMMAND LINE

def main(argv=None):
    main_parser = argparse.ArgumentParser(description="Build and run the adfbamp real-number model.")
    main_parser.add_argument("--binary", help="built testbench (default: build it into --folder)")
    main_parser.add_argument("--folder", default=str(ROOT / "build" / "model"),
                             help="build folder (default build/model)")
    kinds = main_parser.add_subparsers(dest="kind", required=True)

    kinds.add_parser("build", help="compile the model and its testbench")

    runs = {}
    runs["loop"] = kinds.add_parser("loop", help="loop gain at one frequency")
    runs["loop"].add_argument("--freq", type=float, required=True, help="frequency, Hz")
    runs["crossing"] = kinds.add_parser("crossing", help="unity-gain frequency and phase margin")
    runs["crossing"].add_argument("--low", type=float, required=True, help="bottom of the bracket, Hz")
    runs["crossing"].add_argument("--high", type=float, required=True, help="top of the bracket, Hz")
    runs["pwl"] = kinds.add_parser("pwl", help="unity-gain run from a piecewise-linear input")
    runs["pwl"].add_argument("--pwl", required=True, help="file of 'time value' lines")
    runs["pwl"].add_argument("--stop", type=float, required=True, help="end of the run, s")
    runs["pwl"].add_argument("--every", type=int, default=10, help="steps between samples")
    for parser in runs.values():
        parser.add_argument("params", help="folder of parameter files, CORNER_light.txt and CORNER_heavy.txt")
        parser.add_argument("--corner", required=True, help="corner of the parameter files")
        parser.add_argument("--cload", type=float, required=True, help="load, F")
        parser.add_argument("--heavy", type=int, choices=(0, 1), default=0, help="load range")

    args = main_parser.parse_args(argv)
    try:
        binary = args.binary or build(args.folder)
        if args.kind == "build":
            print(binary)
            return 0
        model = dict(corner_files(args.params, args.corner), cload=args.cload)
        if args.kind == "loop":
            gain = loop_gain(binary, model, args.freq, heavy=args.heavy)
            print(f"t_db = {20 * math.log10(abs(gain)):.6g}")
            print(f"t_deg = {np.angle(gain, deg=True):.6g}")
        elif args.kind == "crossing":
            frequency, margin = crossing(binary, model, args.low, args.high, heavy=args.heavy)
            print(f"ugb_khz = {frequency / 1e3:.6g}")
            print(f"pm_deg = {margin:.6g}")
        else:
            points = np.loadtxt(args.pwl, ndmin=2)
            for row in zip(*pwl_run(binary, model, points, args.stop, args.every, heavy=args.heavy)):
                print(" ".join(f"{value:.9e}" for value in row))
    except (MeasureError, OSError, ValueError) as error:
        print(f"verilator.py: {error}", file=sys.stderr)
        return 1
    return 0
