import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from adfbamp_sim.measure import MeasureError, read_table

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = dict(zip(CORNERS, ["C0", "C3", "C1", "C2", "C4"]))
DASHES = {"80p": (0, (1, 1.5)), "100p": "-", "120p": (0, (5, 2)), "330p": "-", "1n": (0, (6, 1.5, 1, 1.5))}

LOOP_RUNS = [("tt", "100p"), ("ss_cold", "100p"), ("ss_cold", "120p")]
LOCAL_RUNS = [("ff_hot", "80p"), ("tt", "100p")]
STEP_RUNS = [("tt", "80p"), ("tt", "120p"), ("ss_cold", "80p"), ("ss_cold", "120p")]
POWERUP_RUNS = ["tt", "ff_cold"]
RAMP_RUNS = ["tt", "ss_cold"]
RAMP_FAST, RAMP_SLOW = "tramp_1u", "tramp_1m"
RAMP_LOAD = "120p"
SUPPLY_RUNS = ["tt", "ss_cold", "ff_hot"]

# Both load ranges side by side: light at 100 pF, heavy at 1 nF, each at tt and
# at the heavy range's worst corner for the figure
LIGHT_LOAD, HEAVY_LOAD = "100p", "1n"
HEAVY_RUN = "heavy_1"  # the heavy rows' own setting, in their run folder names
LOOP_LIGHT_RUNS = ["tt", "ss_cold"]
LOOP_HEAVY_RUNS = ["tt", "ff_cold"]
STEP_LIGHT_RUNS = ["tt", "ss_cold"]
STEP_HEAVY_RUNS = ["tt", "ss_cold"]
RANGE_RUNS = ["tt", "ss_hot"]
RANGE_LOAD = "330p"

STEP_EDGES = (40e-6, 80e-6)  # s, as in benches/step.sp
STEP_SPAN = (-1e-6, 6e-6)  # s, around each edge
RAMP_END = 10e-6  # s, end of the supply ramp in benches/function.sp
POWERUP_END = 40e-6  # s, end of its first input level
FAST_RAMP_SPAN = 40e-6  # s, shown of the 1 us supply ramp
SUPPLY_STEP = 60e-6  # s, start of the 50 mV step in benches/supply.sp
SUPPLY_SPAN = (-5e-6, 60e-6)  # s, around the step
STEP_RANGES_SPAN = (-2e-6, 20e-6)  # s, around each edge, long enough for 1 nF
RANGE_TOGGLES = (60e-6, 120e-6)  # s, heavy edges in benches/range.sp
RANGE_SPAN = (50e-6, 180e-6)  # s, shown of the range run
RANGE_SETTLED = 5e-6  # s, window before the first toggle that sets the reference level

FIGURES = ["loop", "local", "step", "powerup", "moscap", "ramp", "supply", "loop_ranges",
           "step_ranges", "range"]

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100
SCRIPT = "doc/plots.py"


class PlotError(Exception):
    pass


# RUN FOLDERS

def run_folder(runs, bench, corner, cload=None, other=None):
    name = corner if cload is None else f"{corner}_cload_{cload}"
    if other is not None:
        name += f"_{other}"
    return Path(runs) / bench / "spec" / bench / name


def table(runs, bench, corner, cload=None, scale="time", real=(), complex_=(), other=None,
          name=None):
    path = run_folder(runs, bench, corner, cload, other) / f"{name or bench}.txt"
    if not path.is_file():
        raise PlotError(f"no table {path}; run 'make plots' to simulate it")
    try:
        return read_table(path, scale, real=real, complex_=complex_)
    except MeasureError as error:
        raise PlotError(str(error))


NUMBER = re.compile(r"^(\w+) = (\S+)\s*$")


def printed(path, names):
    """Figures that a deck printed as 'name = number' in its run.log."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    found = {}
    for line in lines:
        match = NUMBER.match(line)
        if match and match.group(1) in names:
            name, text = match.groups()
            if name in found:
                raise PlotError(f"{path}: {name} is printed twice")
            try:
                value = float(text)
            except ValueError:
                raise PlotError(f"{path}: {name} = '{text}' is not a number")
            if not math.isfinite(value):
                raise PlotError(f"{path}: {name} is not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return found


def span(data, scale, start, end, label):
    """The rows of data whose scale lies from start to end, which the table must cover."""
    values = data[scale]
    if values[0] > start or values[-1] < end:
        raise PlotError(f"{label}: {scale} runs from {values[0]:.4g} to {values[-1]:.4g}, "
                        f"not over {start:.4g} to {end:.4g}")
    held = (values >= start) & (values <= end)
    if np.count_nonzero(held) < 2:
        raise PlotError(f"{label}: fewer than 2 rows from {start:.4g} to {end:.4g}")
    return {name: column[held] for name, column in data.items()}


def gain_curves(gain):
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise PlotError("loop gain is exactly zero at some frequency")
    return 20 * np.log10(magnitude), np.degrees(np.unwrap(np.angle(gain)))


# READING

def read_all(runs):
    loaded = {"loop": {}, "local": {}, "step": {}, "powerup": {}, "moscap": {}, "ramp": {},
              "supply": {}, "loop_ranges": {}, "step_ranges": {}, "range": {}}
    for corner, cload in LOOP_RUNS:
        loaded["loop"][corner, cload] = table(runs, "loop", corner, cload, "frequency",
                                              complex_=["t"])
    for corner, cload in LOCAL_RUNS:
        loaded["local"][corner, cload] = table(runs, "local", corner, cload, "frequency",
                                               complex_=["t"])
    for corner, cload in STEP_RUNS:
        data = table(runs, "step", corner, cload, real=["vin", "out", "vf", "vgc"])
        for edge in STEP_EDGES:
            span(data, "time", edge + STEP_SPAN[0], edge + STEP_SPAN[1],
                 f"step {corner} {cload}")
        loaded["step"][corner, cload] = data
    for corner in POWERUP_RUNS:
        data = table(runs, "function", corner, real=["vin", "out", "idd"])
        loaded["powerup"][corner] = span(data, "time", 0, POWERUP_END, f"function {corner}")

    for corner in RAMP_RUNS:
        columns = ["supply", "vin", "out", "idd"]
        fast = table(runs, "ramp", corner, RAMP_LOAD, real=columns, other=RAMP_FAST)
        slow = table(runs, "ramp", corner, RAMP_LOAD, real=columns, other=RAMP_SLOW)
        loaded["ramp"][corner] = {"fast": span(fast, "time", 0, FAST_RAMP_SPAN, f"ramp {corner}"),
                                  "slow": slow}
    for corner in SUPPLY_RUNS:
        rejection = table(runs, "supply", corner, scale="frequency", real=["rejection"],
                          name="supply_ac")
        step = table(runs, "supply", corner, real=["error"], name="supply_step")
        loaded["supply"][corner] = {
            "rejection": rejection,
            "step": span(step, "time", SUPPLY_STEP + SUPPLY_SPAN[0], SUPPLY_STEP + SUPPLY_SPAN[1],
                         f"supply {corner}")}

    for corner in LOOP_LIGHT_RUNS:
        loaded["loop_ranges"][corner, LIGHT_LOAD] = table(runs, "loop", corner, LIGHT_LOAD,
                                                          "frequency", complex_=["t"])
    for corner in LOOP_HEAVY_RUNS:
        loaded["loop_ranges"][corner, HEAVY_LOAD] = table(runs, "loop_heavy", corner, HEAVY_LOAD,
                                                          "frequency", complex_=["t"],
                                                          other=HEAVY_RUN, name="loop")
    for bench, corners, cload, other in (("step", STEP_LIGHT_RUNS, LIGHT_LOAD, None),
                                         ("step_heavy", STEP_HEAVY_RUNS, HEAVY_LOAD, HEAVY_RUN)):
        for corner in corners:
            data = table(runs, bench, corner, cload, real=["vin", "out", "vf", "vgc"], other=other,
                         name="step")
            for edge in STEP_EDGES:
                span(data, "time", edge + STEP_RANGES_SPAN[0], edge + STEP_RANGES_SPAN[1],
                     f"{bench} {corner} {cload}")
            loaded["step_ranges"][corner, cload] = data
    for corner in RANGE_RUNS:
        data = table(runs, "range", corner, RANGE_LOAD, real=["pin", "supply", "out"])
        loaded["range"][corner] = range_deviation(span(data, "time", *RANGE_SPAN, f"range {corner}"),
                                                  f"range {corner}")

    for corner in CORNERS:
        curve = table(runs, "moscap", corner, scale="vgc", real=["cgc", "cgg"])
        op = printed(run_folder(runs, "op", corner) / "run.log",
                     ["node_v1_mv", "node_vf_mv", "moscap_vth_mv"])
        knee = printed(run_folder(runs, "moscap", corner) / "run.log", ["knee_mv"])["knee_mv"]
        vgc, cgc = operating_point(curve, op, f"moscap {corner}")
        loaded["moscap"][corner] = {"curve": curve, "vgc": vgc, "cgc": cgc,
                                    "knee": knee / 1e3, "vth": op["moscap_vth_mv"] / 1e3}
    return loaded


def operating_point(curve, op, label):
    """The MOSCAP's vgc = v1 - vf from the op bench, and cgc there on the swept curve."""
    vgc = (op["node_v1_mv"] - op["node_vf_mv"]) / 1e3
    if not curve["vgc"][0] <= vgc <= curve["vgc"][-1]:
        raise PlotError(f"{label}: operating point {vgc:.3f} V lies outside the sweep "
                        f"({curve['vgc'][0]:.3f} to {curve['vgc'][-1]:.3f} V)")
    return vgc, float(np.interp(vgc, curve["vgc"], curve["cgc"]))


def range_deviation(data, label):
    """out against its level over the window before the first heavy edge, in V."""
    start, end = RANGE_TOGGLES[0] - RANGE_SETTLED, RANGE_TOGGLES[0]
    held = span(data, "time", start, end, label)
    level = float(np.trapezoid(held["out"], held["time"]) / (held["time"][-1] - held["time"][0]))
    return {**data, "deviation": data["out"] - level, "level": level}


# DRAWING

def figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "legend.fontsize": 7, "lines.linewidth": 1.2})
    return plt.subplots(rows, columns, figsize=(WIDTH, HEIGHT), dpi=DPI, **options)


def save(fig, path, runs, script=SCRIPT):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": script,
                                         "Description": f"drawn by {script} from {runs}"})
    plt.close(fig)


def load_label(cload):
    unit = {"p": "pF", "n": "nF"}[cload[-1]]
    return f"{cload[:-1]} {unit}"


def range_label(cload):
    return "heavy" if cload == HEAVY_LOAD else "light"


def curve_label(corner, cload, ranges=False):
    label = f"{corner}, {load_label(cload)}"
    return f"{label}, {range_label(cload)}" if ranges else label


def bode(path, runs, curves, ranges=False):
    fig, (top, bottom) = figure(2, 1, sharex=True)
    for (corner, cload), data in curves.items():
        db, phase = gain_curves(data["t"])
        style = {"color": COLOURS[corner], "linestyle": DASHES[cload],
                 "label": curve_label(corner, cload, ranges)}
        top.semilogx(data["frequency"], db, **style)
        bottom.semilogx(data["frequency"], phase, **style)
    top.axhline(0, color="k", linewidth=0.6)

    # Phase is unwrapped from 0 at the bottom of the sweep, so a loop can sit a turn away
    # from another. Every -180 + k 360 deg level in view is drawn.
    low, high = bottom.get_ylim()
    for level in range(-180 + 360 * math.ceil((low + 180) / 360), int(high) + 1, 360):
        bottom.axhline(level, color="k", linewidth=0.6)
    bottom.set_yticks(range(180 * math.ceil(low / 180), int(high) + 1, 180))
    bottom.set_ylim(low, high)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(loc="upper right")
    save(fig, path, runs)


def step_plot(path, runs, curves, around=STEP_SPAN, ranges=False):
    fig, axes = figure(1, 2, sharey=False)
    for number, (axis, edge) in enumerate(zip(axes, STEP_EDGES)):
        start, end = edge + around[0], edge + around[1]
        first = True
        for (corner, cload), data in curves.items():
            held = span(data, "time", start, end, f"step {corner} {cload}")
            micro = (held["time"] - edge) * 1e6
            if first:
                axis.plot(micro, held["vin"], color="k", linewidth=0.8, label="vin")
                first = False
            axis.plot(micro, held["out"], color=COLOURS[corner], linestyle=DASHES[cload],
                      label=f"out, {curve_label(corner, cload, ranges)}")
        axis.set_xlabel(f"time from the {'rising' if number == 0 else 'falling'} edge at "
                        f"{edge * 1e6:g} us (us)")
    axes[0].set_ylabel("voltage (V)")
    axes[1].legend(loc="upper right")
    save(fig, path, runs)


def powerup_plot(path, runs, curves):
    fig, (top, bottom) = figure(2, 1, sharex=True)
    first = True
    for corner, data in curves.items():
        micro = data["time"] * 1e6
        if first:
            top.plot(micro, data["vin"], color="k", linewidth=0.8, label="vin")
            first = False
        top.plot(micro, data["out"], color=COLOURS[corner], label=f"out, {corner}")
        bottom.plot(micro, data["idd"] * 1e6, color=COLOURS[corner], label=f"idd, {corner}")
    for axis in (top, bottom):
        axis.axvline(RAMP_END * 1e6, color="0.5", linewidth=0.8, linestyle="--")
    top.plot([], [], color="0.5", linewidth=0.8, linestyle="--", label="end of the supply ramp")
    top.set_ylabel("voltage (V)")
    bottom.set_ylabel("supply current (uA)")
    bottom.set_xlabel("time from the start of the supply ramp (us)")
    bottom.set_xlim(0, POWERUP_END * 1e6)
    top.legend(loc="lower right")
    bottom.legend(loc="upper right")
    save(fig, path, runs)


def moscap_plot(path, runs, curves):
    fig, axis = figure()
    zoom = axis.inset_axes([0.5, 0.1, 0.47, 0.5])
    for corner, entry in curves.items():
        curve = entry["curve"]
        for target in (axis, zoom):
            target.plot(curve["vgc"], curve["cgc"] * 1e15, color=COLOURS[corner],
                        label=f"cgc, {corner}")
            target.plot(entry["vgc"], entry["cgc"] * 1e15, "o", color=COLOURS[corner], markersize=4)
    typical = curves["tt"]["curve"]
    axis.plot(typical["vgc"], typical["cgg"] * 1e15, color="0.5", linewidth=0.8, linestyle="--",
              label="cgg, tt")
    axis.plot([], [], "o", color="0.3", markersize=4, label="operating point")
    axis.set_xlabel("gate-channel voltage vgc (V)")
    axis.set_ylabel("capacitance (fF)")
    axis.set_ylim(bottom=0)
    axis.legend(loc="upper left")

    # The operating points sit on the flat top of the curves, so the inset magnifies it.
    points = [entry["vgc"] for entry in curves.values()]
    values = [entry["cgc"] * 1e15 for entry in curves.values()]
    zoom.set_xlim(min(points) - 0.15, max(points) + 0.15)
    zoom.set_ylim(min(values) - 15, max(values) + 15)
    zoom.tick_params(labelsize=7)
    zoom.set_xlabel("vgc (V)", fontsize=7)
    zoom.set_ylabel("cgc (fF)", fontsize=7)
    save(fig, path, runs)


def ramp_plot(path, runs, curves):
    fig, (top, bottom) = figure(2, 1)
    for number, (corner, data) in enumerate(curves.items()):
        fast, slow = data["fast"], data["slow"]
        if number == 0:
            top.plot(fast["time"] * 1e6, fast["supply"], color="0.5", linewidth=0.8,
                     linestyle="--", label="vdd, tt")
            bottom.plot(slow["supply"], slow["vin"], color="k", linewidth=0.8, label="vin")
        top.plot(fast["time"] * 1e6, fast["vin"], color=COLOURS[corner], linewidth=0.6,
                 linestyle=":", label=f"vin, {corner}")
        top.plot(fast["time"] * 1e6, fast["out"], color=COLOURS[corner], label=f"out, {corner}")
        bottom.plot(slow["supply"], slow["out"], color=COLOURS[corner], label=f"out, {corner}")
    top.set_xlabel("time from the start of a 1 us supply ramp (us)")
    top.set_ylabel("voltage (V)")
    bottom.set_xlabel("supply on a 1 ms ramp (V)")
    bottom.set_ylabel("voltage (V)")
    top.legend(loc="lower right")
    bottom.legend(loc="upper left")
    save(fig, path, runs)


def supply_plot(path, runs, curves):
    fig, (left, right) = figure(1, 2)
    for corner, data in curves.items():
        rejection, step = data["rejection"], data["step"]
        left.semilogx(rejection["frequency"], rejection["rejection"], color=COLOURS[corner],
                      label=corner)
        right.plot((step["time"] - SUPPLY_STEP) * 1e6, step["error"] * 1e3, color=COLOURS[corner],
                   label=corner)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("supply rejection (dB)")
    right.set_xlabel("time from a 50 mV supply step in 1 us (us)")
    right.set_ylabel("out - inp (mV)")
    left.legend(loc="upper right")
    right.legend(loc="lower right")
    save(fig, path, runs)


def range_plot(path, runs, curves):
    fig, (top, bottom) = figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 3]})
    for corner, data in curves.items():
        micro = data["time"] * 1e6
        top.plot(micro, data["pin"], color=COLOURS[corner], label=f"heavy, {corner}")
        bottom.plot(micro, data["deviation"] * 1e3, color=COLOURS[corner],
                    label=f"out, {corner}, from {data['level'] * 1e3:.2f} mV")
    for axis in (top, bottom):
        for toggle in RANGE_TOGGLES:
            axis.axvline(toggle * 1e6, color="0.5", linewidth=0.8, linestyle="--")
    top.set_ylabel("heavy (V)")
    bottom.set_ylabel("out - settled level (mV)")
    bottom.set_xlabel(f"time from the start of the supply ramp, {load_label(RANGE_LOAD)} (us)")
    bottom.set_xlim(RANGE_SPAN[0] * 1e6, RANGE_SPAN[1] * 1e6)
    top.legend(loc="upper right")
    bottom.legend(loc="lower right")
    save(fig, path, runs)


def draw_all(loaded, folder, runs):
    folder = Path(folder)
    bode(folder / "loop.png", runs, loaded["loop"])
    bode(folder / "local.png", runs, loaded["local"])
    step_plot(folder / "step.png", runs, loaded["step"])
    powerup_plot(folder / "powerup.png", runs, loaded["powerup"])
    moscap_plot(folder / "moscap.png", runs, loaded["moscap"])
    ramp_plot(folder / "ramp.png", runs, loaded["ramp"])
    supply_plot(folder / "supply.png", runs, loaded["supply"])
    bode(folder / "loop_ranges.png", runs, loaded["loop_ranges"], ranges=True)
    step_plot(folder / "step_ranges.png", runs, loaded["step_ranges"], around=STEP_RANGES_SPAN,
              ranges=True)
    range_plot(folder / "range.png", runs, loaded["range"])


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the run folders of 'make plots'.")
    parser.add_argument("--runs", default="build/plots", help="folder with one --out folder a bench")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)

    # Every table is read before anything is drawn, so a bad run leaves the old PNGs alone.
    try:
        loaded = read_all(args.runs)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    draw_all(loaded, args.out, args.runs)

    for corner, entry in loaded["moscap"].items():
        print(f"moscap {corner}: vgc {entry['vgc'] * 1e3:.0f} mV, cgc {entry['cgc'] * 1e15:.1f} fF, "
              f"knee {entry['knee'] * 1e3:.0f} mV, vth {entry['vth'] * 1e3:.0f} mV")
    for name in FIGURES:
        print(f"wrote {Path(args.out) / (name + '.png')}")
    return 0
