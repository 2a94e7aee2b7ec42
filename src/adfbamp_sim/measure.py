import argparse
import math
import os
import sys

import numpy as np

from adfbamp_sim.spice_io import SpiceError as MeasureError, read_table

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
US = 1e-6
NA = 1e-9


# DATA FILES

def default_path(kind, path):
    if path:
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no --file given and SIGNOFF_DIR is not set")
    return os.path.join(folder, f"{kind}.txt")


# WINDOWS
# Transient time steps are uneven. Means are therefore time-weighted (trapezoidal),
# and every window carries values interpolated at both of its ends.

def window(time, values, start, end, label):
    slack = 1e-9 * (time[-1] - time[0])
    if end <= start:
        raise MeasureError(f"{label}: empty window {start:.6g} s to {end:.6g} s")
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasureError(f"{label}: window {start:.6g} s to {end:.6g} s lies outside the data "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    held = (time >= start) & (time <= end)
    if np.count_nonzero(held) < 2:
        raise MeasureError(f"{label}: fewer than 2 samples between {start:.6g} s and {end:.6g} s")
    inside = (time > start) & (time < end)
    ends = np.interp([start, end], time, values)
    return (np.concatenate(([start], time[inside], [end])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def mean(time, values, start, end, label):
    t, v = window(time, values, start, end, label)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1])) / 2 / (t[-1] - t[0]))


def settle_time(time, values, start, end, final, half_width, label):
    """Time at which values enter final +- half_width and stay there up to end."""
    t, v = window(time, values, start, end, label)
    outside = np.abs(v - final) > half_width
    if outside[-1]:
        raise MeasureError(f"{label}: never settles inside {final:.6g} +- {half_width:.3g}")
    if not outside.any():
        return start
    k = np.nonzero(outside)[0][-1]
    level = final + math.copysign(half_width, v[k] - final)
    fraction = (level - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]))


# LOOP GAIN

def level_crossings(values, level):
    """Segments k where values cross level, with the fraction along each segment."""
    above = values >= level
    segments = np.nonzero(above[:-1] != above[1:])[0]
    fractions = (level - values[segments]) / (values[segments + 1] - values[segments])
    return segments, fractions


def along(values, segments, fractions):
    return values[segments] + fractions * (values[segments + 1] - values[segments])


def measure_loop(args):
    data = read_table(default_path("loop", args.file), "frequency", complex_=["t"])
    figures = loop_figures(data["frequency"], data["t"])
    if args.proof is None:
        return figures
    low = read_table(default_path("loop_low", args.low_file), "frequency", complex_=["t"])
    ugb_low = dict(loop_figures(low["frequency"], low["t"]))["ugb_khz"]
    ratio = range_ratio(dict(figures)["ugb_khz"], ugb_low, args.proof, "loop")
    return figures + [("ugb_low_khz", ugb_low), ("ugb_ratio", ratio)]


def loop_figures(frequency, gain):
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop: |T| is exactly zero at some frequency")
    db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log10(frequency)

    # A phase near 180 deg at the bottom of the sweep means the loop was broken with the wrong sign.
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop: phase at {frequency[0]:.3g} Hz is {phase[0]:.1f} deg, not near 0")

    # Unity crossings
    segments, fractions = level_crossings(db, 0.0)
    if segments.size == 0:
        raise MeasureError("loop: |T| never crosses 1 in the sweep")
    downward = db[segments] >= 0
    if not downward.any():
        raise MeasureError("loop: |T| never falls through 1 in the sweep")
    first = np.nonzero(downward)[0][0]
    ugb = 10 ** along(log_frequency, segments, fractions)[first]
    # A phase that has climbed past 0 (poles in the right half plane) wraps to a negative margin.
    margins = (along(phase, segments, fractions) + 360) % 360 - 180

    # Phase crossings of -180 + k 360, on both sides of 0
    lowest = math.floor((phase.min() + 180) / 360)
    highest = math.ceil((phase.max() + 180) / 360)
    gain_margins = []
    for level in -180 + 360 * np.arange(lowest, highest + 1):
        at, part = level_crossings(phase, level)
        gain_margins.extend(-along(db, at, part))
    if gain_margins:
        gain_margin = min(gain_margins)
    else:
        beyond = frequency > ugb
        gain_margin = -float(db[beyond].max())
        print(f"loop: phase stays above -180 deg up to {frequency[-1]:.3g} Hz; gain_margin_db is a "
              f"lower bound from the largest |T| above {ugb / 1e3:.4g} kHz", file=sys.stderr)

    return [("gain_db", db[0]),
            ("ugb_khz", ugb / 1e3),
            ("pm_deg", margins.min()),
            ("gain_margin_db", gain_margin),
            ("crossings", int(segments.size))]


# RANGE PROOF
# A heavy-range bench also runs its circuit with heavy low, and its figures stand
# only if the loop's unity-gain bandwidth with heavy as given is at most a set
# share of that one. Where the change does not show, the proof's own figures are
# printed alone, so that a row on the ratio fails while every other row of the
# bench has no value.

class RangeNotShown(MeasureError):
    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def range_ratio(given, low, max_ratio, label, names=("ugb_khz", "ugb_low_khz")):
    if not 0 < max_ratio < 1:
        raise MeasureError(f"{label}: --proof must lie between 0 and 1")
    ratio = given / low
    if ratio > max_ratio:
        raise RangeNotShown(f"{label}: unity-gain bandwidth {given:.4g} kHz is {ratio:.3f} of the "
                            f"{low:.4g} kHz with heavy low, above {max_ratio:g}, so the range "
                            "change does not show and the other figures are withheld",
                            [(names[0], given), (names[1], low), ("ugb_ratio", ratio)])
    return ratio


def range_proof(given_path, low_path, max_ratio, label):
    ugb = []
    for kind, path in (("loop", given_path), ("loop_low", low_path)):
        data = read_table(default_path(kind, path), "frequency", complex_=["t"])
        ugb.append(dict(loop_figures(data["frequency"], data["t"]))["ugb_khz"])
    names = ("proof_ugb_khz", "proof_ugb_low_khz")
    return [(names[0], ugb[0]), (names[1], ugb[1]),
            ("ugb_ratio", range_ratio(ugb[0], ugb[1], max_ratio, label, names))]


# STEP RESPONSE

def step_edges(time, vin, out, edges, stop, step, band):
    """Each edge's window, levels and settling time, after checking it against the step."""
    if np.any(np.diff(edges) <= 0) or edges[-1] >= stop:
        raise MeasureError("step: the edges must increase and end before the stop time")
    found = []
    for index, edge in enumerate(edges):
        number = index + 1
        label = f"step: edge {number}"
        direction = 1 if index % 2 == 0 else -1
        end = edges[index + 1] if number < len(edges) else stop
        if end - edge <= US:
            raise MeasureError(f"{label}: window shorter than 1 us")

        # Check the edge against the declared direction and size before trusting the window.
        vin_move = mean(time, vin, end - US, end, label) - float(np.interp(edge, time, vin))
        if not 0.5 * step <= direction * vin_move <= 1.5 * step:
            raise MeasureError(f"{label}: vin moves {vin_move * 1e3:+.1f} mV, expected "
                               f"{direction * step * 1e3:+.1f} mV")
        final = mean(time, out, end - US, end, label)
        start = float(np.interp(edge, time, out))
        if direction * (final - start) < 0.5 * step:
            raise MeasureError(f"{label}: out moves {(final - start) * 1e3:+.1f} mV and does not "
                               "follow vin")
        settle = settle_time(time, out, edge, end, final, band * step, label)
        found.append({"number": number, "direction": direction, "edge": edge, "end": end,
                      "start": start, "final": final, "settle": settle - edge, "label": label})
    return found


def against_edge(out, direction, final):
    """Largest move of out against the edge's direction before it first reaches its final level.

    out starts at the edge. A rising edge (direction 1) counts each fall from the highest level
    reached so far, a falling edge each rise from the lowest, up to and including the first sample
    at or past the final level, or over the whole window if out never gets there.
    """
    signed = direction * out
    reached = np.nonzero(signed >= direction * final)[0]
    stop = reached[0] + 1 if reached.size else len(signed)
    signed = signed[:stop]
    return max(0.0, float(np.max(np.maximum.accumulate(signed) - signed)))


def measure_step(args):
    edges, stop = args.edges, args.stop
    for name in ("step", "band", "quiet"):
        if not getattr(args, name) > 0:
            raise MeasureError(f"step: --{name} must be positive")
    quiet = args.quiet * US
    data = read_table(default_path("step", args.file), "time",
                      real=["vin", "out", "vf", "vgc", "inr", "icl"])
    time = data["time"]

    settles, reversals, per_edge = [], [], []
    for found in step_edges(time, data["vin"], data["out"], edges, stop, args.step, args.band):
        edge, end, label, direction = found["edge"], found["end"], found["label"], found["direction"]
        _, out = window(time, data["out"], edge, end, label)
        _, vf = window(time, data["vf"], edge, end, label)
        _, vgc = window(time, data["vgc"], edge, end, label)
        _, inr = window(time, data["inr"], edge, end, label)
        _, icl = window(time, data["icl"], edge, end, label)
        settles.append(found["settle"])
        reversals.append(max(0.0, float(np.max(direction * (found["start"] - out)))))
        per_edge.append((found["number"],
                         max(0.0, float(np.max(direction * (out - found["final"])))),
                         against_edge(out, direction, found["final"]),
                         float(vf.min()),
                         float(vgc.min()),
                         float(inr.min()),
                         float(icl.max())))

    rings = []
    for end in list(edges) + [stop]:
        _, vf = window(time, data["vf"], end - quiet, end, f"step: quiet window before {end:.6g} s")
        rings.append(float(np.ptp(vf)))

    figures = [("settle_us", max(settles) / US),
               ("reversal_mv", max(reversals) * 1e3),
               ("ring_mv", max(rings) * 1e3)]
    if args.proof is not None:
        figures += range_proof(args.loop_file, args.low_file, args.proof, "step")
    for number, overshoot, against, vf_min, vgc_min, nr_min, clamp_peak in per_edge:
        figures += [(f"overshoot_mv_{number}", overshoot * 1e3),
                    (f"against_mv_{number}", against * 1e3),
                    (f"vf_min_mv_{number}", vf_min * 1e3),
                    (f"vgc_min_mv_{number}", vgc_min * 1e3),
                    (f"nr_min_na_{number}", nr_min / NA),
                    (f"clamp_peak_na_{number}", clamp_peak / NA)]
    return figures


# BIAS START-UP

def thermal_voltage():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("startup: SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasureError(f"startup: SIGNOFF_TEMP '{text}' is not a number")
    if not math.isfinite(celsius) or celsius <= -273.15:
        raise MeasureError(f"startup: SIGNOFF_TEMP '{text}' is not a temperature in Celsius")
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def measure_startup(args):
    if not args.tol > 0 or not args.design_ua > 0 or not args.ohms > 0:
        raise MeasureError("startup: --tol, --design-ua and --ohms must be positive")
    thermal = thermal_voltage()
    data = read_table(default_path("startup", args.file), "time", real=["vres", "vgs_start"])
    time = data["time"]
    end = time[-1]
    label = "startup: final window"

    # The delivered current is linear in the resistor voltage, so vres is settled on
    # and the current is derived from it with the nominal resistor.
    final = mean(time, data["vres"], end - US, end, label)
    current = final / args.ohms
    ratio = final / thermal
    vgs = mean(time, data["vgs_start"], end - US, end, label)

    held = [current < 0.5 * args.design_ua * US,
            not 1.5 <= ratio <= 2.5,
            vgs >= args.off_below]
    sentinel = held.index(True) + 1 if any(held) else 0
    if sentinel:
        settle = 999.0
    else:
        settle = settle_time(time, data["vres"], time[0], end, final, args.tol * final,
                             "startup: vres") / US

    return [("settle_us", settle),
            ("final_ua", current / US),
            ("vres_mv", final * 1e3),
            ("r_ut", ratio),
            ("vgs_start_mv", vgs * 1e3),
            ("sentinel", sentinel)]


# WHOLE-BUFFER FUNCTION

def measure_function(args):
    levels = args.levels
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("function: --levels must increase")
    data = read_table(default_path("function", args.file), "time", real=["vin", "out", "idd"])
    time = data["time"]

    errors = []
    for number, end in enumerate(levels, start=1):
        label = f"function: level {number}"
        errors.append(abs(mean(time, data["out"], end - 2 * US, end, label)
                          - mean(time, data["vin"], end - 2 * US, end, label)))
    supply = mean(time, data["idd"], args.quiet_end - 2 * US, args.quiet_end, "function: idd window")

    # Reject a negative mean. It comes from writing the raw branch current of the supply source,
    # whose sign ngspice takes into the positive node.
    if supply <= 0:
        raise MeasureError(f"function: mean idd is {supply / US:.4g} uA; the deck must write the "
                           "current drawn from the supply as positive")

    # Power-up runs until the first level's window opens.
    t, out = window(time, data["out"], time[0], levels[0] - 2 * US, "function: power-up window")
    peak = int(np.argmax(out))

    figures = [("error_mv", max(errors) * 1e3)]
    figures += [(f"error_mv_{number}", error * 1e3) for number, error in enumerate(errors, start=1)]
    figures.append(("idd_ua", supply / US))
    figures += [("powerup_peak_mv", out[peak] * 1e3), ("powerup_peak_us", t[peak] / US)]
    if args.proof is not None:
        figures += range_proof(args.loop_file, args.low_file, args.proof, "function")
    return figures


# SUPPLY CURRENT AT REST

def measure_supply(args):
    if len(args.window) != 2:
        raise MeasureError("supply: --window takes a start and an end")
    start, end = args.window
    if not args.follow > 0 or not args.drift > 0:
        raise MeasureError("supply: --follow and --drift must be positive")
    data = read_table(default_path("supply_mc", args.file), "time", real=["vin", "out", "idd"])
    time = data["time"]

    # A failed operating point becomes a transient one, which can leave the buffer
    # starting up or stuck, so out must hold inp through the window.
    error = mean(time, data["out"] - data["vin"], start, end, "supply: window")
    if abs(error) > args.follow * 1e-3:
        raise MeasureError(f"supply: out - inp is {error * 1e3:.2f} mV in the window, so the run "
                           "is not at the buffer's operating point")

    supply = mean(time, data["idd"], start, end, "supply: window")
    if supply <= 0:
        raise MeasureError(f"supply: mean idd is {supply / US:.4g} uA; the deck must write the "
                           "current drawn from the supply as positive")

    # The current must be settled, so the two halves of the window must agree.
    middle = (start + end) / 2
    drift = (mean(time, data["idd"], middle, end, "supply: window")
             - mean(time, data["idd"], start, middle, "supply: window"))
    if abs(drift) > args.drift * 1e-2 * supply:
        raise MeasureError(f"supply: idd moves {drift / US:.4g} uA across the window, so it has "
                           "not settled")
    return [("idd_ua", supply / US), ("error_mv", error * 1e3), ("drift_ua", drift / US)]


# INPUT OFFSET

def measure_offset(args):
    columns = (("offset", "error"), ("v1", "v1"), ("vf", "vf"))
    if args.op:
        # One operating point: a single row under the scale column 'point'
        if args.window is not None:
            raise MeasureError("offset: --op takes no --window")
        data = read_table(default_path("offset", args.file), "point",
                          real=[column for _, column in columns], min_rows=1)
        if data["point"].size != 1:
            raise MeasureError(f"offset: the operating point table holds {data['point'].size} "
                               "rows, not one")
        figures = [(f"{name}_mv", float(data[column][0]) * 1e3) for name, column in columns]
    else:
        if args.window is None or len(args.window) != 2:
            raise MeasureError("offset: --window takes a start and an end time")
        start, end = args.window
        data = read_table(default_path("offset", args.file), "time",
                          real=[column for _, column in columns])
        time = data["time"]
        figures = [(f"{name}_mv", mean(time, data[column], start, end, "offset: quiet window") * 1e3)
                   for name, column in columns]
    if args.proof is not None:
        figures += range_proof(args.loop_file, args.low_file, args.proof, "offset")
    return figures


# HELD INPUT

def measure_hold(args):
    if args.start is None:
        raise MeasureError("hold: --start is required, because the recovery band is taken about "
                           "out's level before it")
    if not args.hold < args.back:
        raise MeasureError("hold: --hold must come before --back")
    if not args.window > 0 or not args.band > 0:
        raise MeasureError("hold: --window and --band must be positive")
    data = read_table(default_path("hold", args.file), "time",
                      real=["vin", "out", "idd", "vf", "inr"])
    time, vin, out = data["time"], data["vin"], data["out"]
    window_us = args.window * US
    band = args.band * 1e-3

    # The run starts at the operating point, which a self-biased loop could miss, so
    # the buffer must hold its input over the microsecond before inp leaves it.
    # out's mean there is the level that it must come back to.
    if not args.start < args.hold - window_us:
        raise MeasureError("hold: --start must come before the hold window")
    held = mean(time, out - vin, args.start - US, args.start, "hold: before the hold")
    if abs(held) > 20e-3:
        raise MeasureError(f"hold: out - inp is {held * 1e3:.1f} mV before the hold, so the "
                           "run did not start at the buffer's operating point")
    level = mean(time, out, args.start - US, args.start, "hold: before the hold")
    level_in = mean(time, vin, args.start - US, args.start, "hold: before the hold")

    # The input must sit at its hold level through the window. An output that
    # oscillates kicks inp through the source resistor by a few mV, which is allowed.
    _, held_in = window(time, vin, args.hold - window_us, args.hold, "hold: hold window")
    if np.ptp(held_in) > 10e-3:
        raise MeasureError(f"hold: vin moves {np.ptp(held_in) * 1e3:.2f} mV inside the hold window")
    _, held_out = window(time, out, args.hold - window_us, args.hold, "hold: hold window")

    if time[-1] - args.back < args.settle * US:
        raise MeasureError(f"hold: the data end {(time[-1] - args.back) / US:.3g} us after "
                           f"--back, short of --settle {args.settle:g} us")
    back_in = mean(time, vin, time[-1] - US, time[-1], "hold: end of the data")
    if abs(back_in - level_in) > band:
        raise MeasureError(f"hold: vin ends {(back_in - level_in) * 1e3:+.2f} mV from its level "
                           "before the hold")
    if abs(out[-1] - level) > band:
        recover = 999.0
    else:
        recover = (settle_time(time, out, args.back, time[-1], level, band,
                               "hold: recovery window") - args.back) / US

    _, held_idd = window(time, data["idd"], args.hold - window_us, args.hold, "hold: hold window")
    _, vf = window(time, data["vf"], args.start, time[-1], "hold: from the hold on")
    _, inr = window(time, data["inr"], args.start, time[-1], "hold: from the hold on")
    return [("pp_mv", float(np.ptp(held_out)) * 1e3),
            ("out_mv", float(np.mean(held_out)) * 1e3),
            ("recover_us", recover),
            ("level_mv", level * 1e3),
            ("idd_max_ua", float(held_idd.max()) / US),
            ("vf_min_mv", float(vf.min()) * 1e3),
            ("nr_min_na", float(inr.min()) / NA)]


# SLOW POWER-UP

def measure_ramp(args):
    data = read_table(default_path("ramp", args.file), "time",
                      real=["supply", "vin", "out", "idd", "im8"])
    supply, out = data["supply"], data["out"]
    reached = np.nonzero(supply >= args.from_vdd)[0]
    if reached.size == 0:
        raise MeasureError(f"ramp: the supply never reaches {args.from_vdd:g} V")
    if data["time"][-1] - data["time"][reached[0]] <= 0 or reached.size < 2:
        raise MeasureError("ramp: no data after the supply reaches the start level")

    # Total variation beyond the net change: zero for a monotonic output, twice
    # every excursion that is given back.
    tail = out[reached[0]:]
    variation = float(np.sum(np.abs(np.diff(tail))))
    net = abs(float(tail[-1] - tail[0]))
    return [("excess_mv", (variation - net) * 1e3),
            ("net_mv", net * 1e3),
            ("idd_max_ua", float(data["idd"].max()) / US),
            ("peak_mv", float(out.max()) * 1e3),
            ("final_error_mv", float(out[-1] - data["vin"][-1]) * 1e3),
            ("m8_peak_ua", float(data["im8"].max()) / US)]


# POWER-UP AND BROWN-OUT

def measure_powerup(args):
    if not args.settle > 0 or not args.from_vdd > 0:
        raise MeasureError("powerup: --settle and --from-vdd must be positive")
    columns = ["supply", "vin", "out", "v1", "vf", "idd"]
    if args.dip is not None:
        columns += ["inr", "im8"]
    data = read_table(default_path("powerup", args.file), "time", real=columns)
    time, supply = data["time"], data["supply"]
    final = float(supply[-1])
    if not final > args.from_vdd:
        raise MeasureError(f"powerup: the supply ends at {final:.3g} V, below --from-vdd")

    # The overshoot counts from the supply's last rise through --from-vdd, so the
    # return from a brown-out is judged while it ramps. The data must run on for
    # --settle after the supply reaches 99% of its final level.
    below = np.nonzero(supply < args.from_vdd)[0]
    if below.size == 0:
        raise MeasureError(f"powerup: the supply never sits below {args.from_vdd:g} V")
    rise = float(time[below[-1] + 1])
    back = float(time[np.nonzero(supply < 0.99 * final)[0][-1] + 1])
    if time[-1] - back < args.settle * US:
        raise MeasureError(f"powerup: the data end {(time[-1] - back) / US:.3g} us after the "
                           f"supply is back, short of --settle {args.settle:g} us")

    # Excursion beyond either rail, positive when a node leaves them
    beyond = {}
    for node in ("v1", "vf"):
        values = data[node]
        beyond[node] = float(np.max(np.maximum(values - supply, -values)))
    after = time >= rise
    overshoot = float(np.max(data["out"][after] - data["vin"][after]))
    figures = [("beyond_mv", max(beyond.values()) * 1e3),
               ("v1_beyond_mv", beyond["v1"] * 1e3),
               ("vf_beyond_mv", beyond["vf"] * 1e3),
               ("overshoot_mv", overshoot * 1e3),
               ("rise_us", rise / US),
               ("idd_max_ua", float(data["idd"].max()) / US)]
    if args.dip is None:
        return figures

    # A brown-out starts at the operating point, so the supply must sit at its
    # final level over the microsecond before the dip and fall after it.
    dip = args.dip
    if not dip < rise:
        raise MeasureError(f"powerup: --dip {dip / US:.3g} us does not come before the supply's "
                           f"return at {rise / US:.3g} us")
    before = mean(time, supply, dip - US, dip, "powerup: before the dip")
    if abs(before - final) > 0.01 * final:
        raise MeasureError(f"powerup: the supply is {before:.3g} V before --dip, not at its final "
                           f"{final:.3g} V")
    if not np.any(supply[time >= dip] < args.from_vdd):
        raise MeasureError(f"powerup: the supply does not fall below {args.from_vdd:g} V after --dip")
    _, vf = window(time, data["vf"], dip, time[-1], "powerup: from the dip on")
    _, inr = window(time, data["inr"], dip, time[-1], "powerup: from the dip on")
    _, im8 = window(time, data["im8"], dip, time[-1], "powerup: from the dip on")
    return figures + [("vf_min_mv", float(vf.min()) * 1e3),
                      ("nr_min_na", float(inr.min()) / NA),
                      ("m8_peak_ua", float(im8.max()) / US)]

# RANGE CHANGE

def measure_range(args):
    toggles = args.toggles
    if np.any(np.diff(toggles) <= 0) or toggles[-1] >= args.stop:
        raise MeasureError("range: the toggles must increase and end before the stop time")
    if not args.window > 0 or not args.band > 0:
        raise MeasureError("range: --window and --band must be positive")
    data = read_table(default_path("range", args.file), "time", real=["pin", "supply", "out"])
    time, pin, supply, out = data["time"], data["pin"], data["supply"], data["out"]
    settled = args.window * US

    figures = []
    moves, recoveries = [], []
    for index, toggle in enumerate(toggles):
        number = index + 1
        label = f"range: toggle {number}"
        end = toggles[index + 1] if number < len(toggles) else args.stop
        if end - toggle <= 2 * settled:
            raise MeasureError(f"{label}: window shorter than twice --window")

        # The pin must change state at the toggle: low to high first, then back.
        rising = index % 2 == 0
        before = mean(time, pin, toggle - settled, toggle, label) / \
            mean(time, supply, toggle - settled, toggle, label)
        after = mean(time, pin, end - settled, end, label) / mean(time, supply, end - settled, end, label)
        if (rising and not (before < 0.1 and after > 0.9)) or \
                (not rising and not (before > 0.9 and after < 0.1)):
            raise MeasureError(f"{label}: heavy goes from {before:.2f} to {after:.2f} of vdd, "
                               f"expected a {'rise' if rising else 'fall'}")

        old = mean(time, out, toggle - settled, toggle, label)
        new = mean(time, out, end - settled, end, label)
        _, moved = window(time, out, toggle, end, label)
        move = float(np.max(np.abs(moved - old)))
        # An output still moving in the final window has no settled level to come back to.
        _, last = window(time, out, end - settled, end, label)
        if np.ptp(last) > args.band * 1e-3:
            recover = 999.0
        else:
            recover = (settle_time(time, out, toggle, end, new, args.band * 1e-3, label) - toggle) / US
        moves.append(move)
        recoveries.append(recover)
        figures += [(f"glitch_mv_{number}", move * 1e3), (f"recover_us_{number}", recover),
                    (f"shift_mv_{number}", (new - old) * 1e3)]

    return [("glitch_mv", max(moves) * 1e3), ("recover_us", max(recoveries))] + figures


# CLASS-AB OUTPUT
# The sink current is what leaves out apart from the load's own current, so it is
# M8's current less the current charging the load.

def measure_classab(args):
    if len(args.edges) != 2:
        raise MeasureError("classab: --edges takes the falling and the rising edge")
    fall, rise = args.edges
    if not args.slew > 0:
        raise MeasureError("classab: --slew must be positive")
    slew = args.slew * 1e-3
    data = read_table(default_path("classab", args.file), "time",
                      real=["vin", "out", "iload", "im8"])
    time, vin, out, im8 = data["time"], data["vin"], data["out"], data["im8"]
    if not fall < rise < time[-1]:
        raise MeasureError("classab: the edges must increase and end before the data do")

    # Quiescent current, with out holding inp so that the run is at the operating point
    held = mean(time, out - vin, fall - US, fall, "classab: before the falling edge")
    if abs(held) > 20e-3:
        raise MeasureError(f"classab: out - inp is {held * 1e3:.1f} mV before the falling edge, "
                           "so the run did not start at the buffer's operating point")
    quiescent = mean(time, im8, fall - US, fall, "classab: before the falling edge")
    if not quiescent > 0:
        raise MeasureError(f"classab: M8 carries {quiescent / US:.4g} uA at rest; the deck must "
                           "write the current it sources as positive")

    # Sink, from the falling edge until out first passes below --above or the rising edge
    _, falling_in = window(time, vin, fall, rise, "classab: falling window")
    if not falling_in[-1] < falling_in[0] - slew:
        raise MeasureError("classab: vin does not fall in the falling window")
    t, falling = window(time, out, fall, rise, "classab: falling window")
    if not falling.min() < falling[0] - slew:
        raise MeasureError(f"classab: out falls {(falling[0] - falling.min()) * 1e3:.1f} mV after "
                           f"the falling edge, less than --slew {args.slew:g} mV")
    below = np.nonzero(falling < args.above)[0]
    if below.size and below[0] == 0:
        raise MeasureError(f"classab: out is below {args.above:g} V at the falling edge")
    if below.size:
        k = below[0] - 1
        end = float(t[k] + (args.above - falling[k]) / (falling[k + 1] - falling[k]) * (t[k + 1] - t[k]))
    else:
        end = rise
    _, sink = window(time, im8 - data["iload"], fall, end, "classab: sink window")
    sink_peak = float(sink.max())

    # Source, from the rising edge to the end of the data
    _, rising_in = window(time, vin, rise, time[-1], "classab: rising window")
    if not rising_in[-1] > rising_in[0] + slew:
        raise MeasureError("classab: vin does not rise in the rising window")
    _, rising = window(time, out, rise, time[-1], "classab: rising window")
    if not rising.max() > rising[0] + slew:
        raise MeasureError(f"classab: out rises {(rising.max() - rising[0]) * 1e3:.1f} mV after "
                           f"the rising edge, less than --slew {args.slew:g} mV")
    _, source = window(time, im8, rise, time[-1], "classab: rising window")
    source_peak = float(source.max())

    # Held slew currents, over the last --held us of each window, where the
    # output stage has left its edge transient and sits at its limit. out must
    # still be slewing at the end of the rising window.
    if not args.held > 0:
        raise MeasureError("classab: --held must be positive")
    held = args.held * US
    if end - held <= fall or time[-1] - held <= rise:
        raise MeasureError(f"classab: a window is shorter than --held {args.held:g} us")
    if not out[-1] < vin[-1] - slew:
        raise MeasureError("classab: out has reached inp by the end of the rising window, so the "
                           "held window does not read a slew")
    fall_slew = -mean(time, data["iload"], end - held, end, "classab: held sink window")
    rise_slew = mean(time, data["iload"], time[-1] - held, time[-1], "classab: held source window")
    source_held = mean(time, im8, time[-1] - held, time[-1], "classab: held source window")

    return [("iq_ua", quiescent / US),
            ("sink_peak_ua", sink_peak / US),
            ("sink_ratio", sink_peak / quiescent),
            ("source_peak_ua", source_peak / US),
            ("source_ratio", source_peak / quiescent),
            ("sink_end_us", end / US),
            ("fall_slew_ua", fall_slew / US),
            ("rise_slew_ua", rise_slew / US),
            ("source_held_ua", source_held / US)]


# CLOSED-LOOP RESPONSE
# Peaking is the largest gain above the gain at the bottom of the sweep, zero for
# a response that only falls, and the bandwidth is where the gain first falls to
# half the bottom's power.

def closed_figures(frequency, gain, label):
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError(f"{label}: the gain is exactly zero at some frequency")
    db = 20 * np.log10(magnitude)
    low = db[0]
    if abs(low) > 1:
        raise MeasureError(f"{label}: gain at {frequency[0]:.3g} Hz is {low:+.2f} dB, not a follower's")
    peak = int(np.argmax(db))
    half = low + 10 * math.log10(0.5)
    segments, fractions = level_crossings(db, half)
    falling = db[segments] > db[segments + 1]
    if not falling.any():
        raise MeasureError(f"{label}: the gain never falls 3 dB in the sweep")
    bandwidth = 10 ** along(np.log10(frequency), segments[falling], fractions[falling])[0]
    return [("peak_db", max(0.0, float(db[peak] - low))),
            ("peak_khz", float(frequency[peak]) / 1e3),
            ("bw_khz", float(bandwidth) / 1e3)]


def measure_closed(args):
    data = read_table(default_path("closed", args.file), "frequency", complex_=["h", "hs"])
    frequency = data["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("closed: the frequencies must increase")
    pin = closed_figures(frequency, data["h"], "closed: out over inp")
    source = closed_figures(frequency, data["hs"], "closed: out over the source")
    return pin + [("source_" + name, value) for name, value in source]


# DC LOAD
# Two DC sweeps from zero, one of current pushed into out and one of current
# drawn from it, each by a source whose sweep rises. The error is out - inp
# against its value at zero current, and each sweep gives the error at --at uA
# and the largest current before the error first passes --limit mV.

def measure_dcload(args):
    if not (args.at > 0 and args.limit > 0):
        raise MeasureError("dcload: --at and --limit must be positive")
    limit = args.limit * 1e-3
    figures = []
    for name in ("push", "draw"):
        label = f"dcload: {name} sweep"
        path = args.push_file if name == "push" else args.draw_file
        data = read_table(default_path(f"dcload_{name}", path), "i-sweep", real=["error"])
        current, error = data["i-sweep"], data["error"]
        if current[0] != 0:
            raise MeasureError(f"{label}: the sweep must start at zero current")
        if np.any(np.diff(current) <= 0):
            raise MeasureError(f"{label}: the current must rise at every point")
        if current[-1] < args.at * US:
            raise MeasureError(f"{label}: the current reaches only {current[-1] / US:.3g} uA")
        moved = error - error[0]
        beyond = np.nonzero(np.abs(moved) > limit)[0]
        if beyond.size == 0:
            raise MeasureError(f"{label}: the error stays within {args.limit:g} mV up to "
                               f"{current[-1] / US:.3g} uA, so the sweep must go further")
        k = beyond[0]
        if current[k - 1] < args.at * US:
            raise MeasureError(f"{label}: the error passes {args.limit:g} mV below {args.at:g} uA")
        level = math.copysign(limit, moved[k])
        largest = current[k - 1] + (level - moved[k - 1]) / (moved[k] - moved[k - 1]) * (current[k] - current[k - 1])
        at = float(np.interp(args.at * US, current[:k], moved[:k]))
        figures += [(f"{name}_uv", at * 1e6), (f"{name}_max_ua", float(largest) / US)]
    return figures


# DC LOAD IN STEPS
# The load is drawn from out from the first edge to the second and pushed into it
# from the third to the end of the run. Each figure is the largest move of out
# over the last --window us of its segment from out's mean over the --window us
# before the first edge, so an out still moving or ringing reads as its swing.

def measure_dcstep(args):
    edges, stop = list(args.edges), args.stop
    if len(edges) != 3:
        raise MeasureError("dcstep: --edges takes the draw, release and push edge times")
    if np.any(np.diff(edges) <= 0) or edges[-1] >= stop:
        raise MeasureError("dcstep: the edges must increase and end before the stop time")
    if not args.window > 0:
        raise MeasureError("dcstep: --window must be positive")
    span = args.window * US
    if edges[1] - span <= edges[0] or stop - span <= edges[2]:
        raise MeasureError(f"dcstep: a loaded segment is shorter than the {args.window:g} us window")
    data = read_table(default_path("dcstep", args.file), "time", real=["vin", "out", "iload"])
    time, vin, out, load = data["time"], data["vin"], data["out"], data["iload"]

    # Load levels
    # The current must be flat over each figure's window and of the right sign, so
    # that a window that catches an edge, or a deck whose load runs the other way,
    # gives no figure.
    windows = {"rest": (edges[0] - span, edges[0]), "draw": (edges[1] - span, edges[1]),
               "push": (stop - span, stop)}
    levels = {}
    for name, sign, way in (("draw", 1, "drawn from"), ("push", -1, "pushed into")):
        _, current = window(time, load, *windows[name], f"dcstep: {name} window")
        level = float(np.mean(current))
        if sign * level <= 0:
            raise MeasureError(f"dcstep: the load is {level / US:+.4g} uA in the {name} window, "
                               f"so it is not {way} out")
        if np.ptp(current) > 0.01 * abs(level):
            raise MeasureError(f"dcstep: the load moves {np.ptp(current) / US:.4g} uA in the "
                               f"{name} window, so the window is not past its edge")
        levels[name] = level
    _, rest_load = window(time, load, *windows["rest"], "dcstep: rest window")
    if np.max(np.abs(rest_load)) > 0.01 * min(abs(value) for value in levels.values()):
        raise MeasureError(f"dcstep: the load reaches {np.max(np.abs(rest_load)) / US:.4g} uA "
                           "before the first edge")

    # The run starts at the operating point, which a self-biased loop could miss.
    rest = mean(time, out, *windows["rest"], "dcstep: rest window")
    offset = rest - mean(time, vin, *windows["rest"], "dcstep: rest window")
    if abs(offset) > 20e-3:
        raise MeasureError(f"dcstep: out - inp is {offset * 1e3:.1f} mV before the load, so the "
                           "run did not start at the buffer's operating point")

    moves = {}
    for name in ("draw", "push"):
        _, held = window(time, out, *windows[name], f"dcstep: {name} window")
        moves[name] = float(np.max(np.abs(held - rest)))
    figures = [("draw_mv", moves["draw"] * 1e3),
               ("push_mv", moves["push"] * 1e3),
               ("rest_mv", offset * 1e3),
               ("draw_ua", levels["draw"] / US),
               ("push_ua", -levels["push"] / US)]
    if args.proof is not None:
        figures += range_proof(args.loop_file, args.low_file, args.proof, "dcstep")
    return figures


# CHARGE KICK
# Each kick is a short current pulse into out. Its figures are out's largest move
# from its level before the kick and the time from the kick until out stays
# within --band mV of that level.

def measure_kick(args):
    if not args.band > 0:
        raise MeasureError("kick: --band must be positive")
    data = read_table(default_path("kick", args.file), "time", real=["out"])
    time, out = data["time"], data["out"]
    kicks = list(args.kicks)
    if np.any(np.diff(kicks) <= 0) or kicks[-1] >= time[-1] - US:
        raise MeasureError("kick: the kicks must increase and end before the data")
    band = args.band * 1e-3
    figures, settles = [], []
    for number, (kick, end) in enumerate(zip(kicks, kicks[1:] + [time[-1]]), start=1):
        label = f"kick {number}"
        level = mean(time, out, kick - US, kick, f"{label}: before the kick")
        _, moved = window(time, out - level, kick, end, label)
        peak = float(moved[np.argmax(np.abs(moved))])
        if abs(peak) <= band:
            raise MeasureError(f"{label}: out moves only {peak * 1e3:+.3g} mV, inside the band")
        settle = settle_time(time, out, kick, end, level, band, label) - kick
        settles.append(settle)
        figures += [(f"peak_mv_{number}", peak * 1e3), (f"settle_us_{number}", settle / US)]
    return [("settle_us", max(settles) / US)] + figures


# HARMONIC DISTORTION
# The fundamental and its harmonics are fitted by least squares on the
# simulator's own uneven time points, each weighted by its share of the window,
# so nothing is resampled. Over whole periods the fit is the Fourier series, and
# harmonics above those fitted stay out of it. An output still drifting would
# leak into every harmonic, so the drift is printed beside the figures.

def harmonic_amplitudes(t, v, frequency, count, label):
    weights = np.zeros_like(t)
    weights[1:] += np.diff(t) / 2
    weights[:-1] += np.diff(t) / 2
    phase = 2 * np.pi * frequency * (t - t[0])
    columns = [np.ones_like(t)]
    for order in range(1, count + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    root = np.sqrt(weights)
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns) * root[:, None], v * root,
                                           rcond=None)
    if rank < len(columns):
        raise MeasureError(f"{label}: the fit of {count} harmonics is singular")
    return np.hypot(solution[1::2], solution[2::2])


def measure_thd(args):
    frequency, count = args.frequency, args.harmonics
    if not frequency > 0:
        raise MeasureError("thd: --frequency must be positive")
    if count < 3:
        raise MeasureError("thd: --harmonics must be at least 3")
    if len(args.window) != 2:
        raise MeasureError("thd: --window takes a start and an end time")
    start, end = args.window
    periods = (end - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(periods, 1):
        raise MeasureError(f"thd: the window holds {periods:.6g} periods, not a whole number")
    if round(periods) < 2:
        raise MeasureError("thd: the window must hold at least two periods, so that a drift shows")
    data = read_table(default_path("thd", args.file), "time", real=["inp", "out"])

    # Every harmonic fitted needs several time points in each of its periods.
    time, _ = window(data["time"], data["out"], start, end, "thd: window")
    largest = float(np.max(np.diff(time)))
    if largest > 1 / (20 * count * frequency):
        raise MeasureError(f"thd: a time step of {largest / US:.3g} us is too coarse for "
                           f"harmonic {count} of {frequency:g} Hz")

    found = {}
    for name in ("inp", "out"):
        t, v = window(data["time"], data[name], start, end, f"thd: {name}")
        found[name] = harmonic_amplitudes(t, v, frequency, count, f"thd: {name}")
    inp, out = found["inp"], found["out"]
    if not inp[0] > 0 or not 0.5 < out[0] / inp[0] < 2:
        raise MeasureError(f"thd: out's fundamental is {out[0] * 1e3:.4g} mV against "
                           f"{inp[0] * 1e3:.4g} mV at inp, so out does not follow inp")

    def ratio_db(amplitudes):
        return 10 * math.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)

    period = 1 / frequency
    drift = (mean(data["time"], data["out"], end - period, end, "thd: last period")
             - mean(data["time"], data["out"], start, start + period, "thd: first period"))

    dbc = 20 * np.log10(np.maximum(out[1:], 1e-300) / out[0])
    worst = int(np.argmax(dbc))
    return [("thd_db", ratio_db(out)),
            ("h2_dbc", dbc[0]),
            ("h3_dbc", dbc[1]),
            ("spur_dbc", dbc[worst]),
            ("spur_order", worst + 2),
            ("amplitude_mv", out[0] * 1e3),
            ("gain_db", 20 * math.log10(out[0] / inp[0])),
            ("drift_mv", drift * 1e3),
            ("inp_thd_db", ratio_db(inp))]


# COMMAND LINE

def times(text):
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of numbers")
    if not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' holds a non-finite value")
    return values


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not finite")
    return value


def parser():
    main = argparse.ArgumentParser(description="Figures from the adfbamp testbench data.")
    kinds = main.add_subparsers(dest="kind", required=True)

    loop = kinds.add_parser("loop", help="loop gain from loop.txt")
    loop.add_argument("--proof", type=number,
                      help="refuse unless the UGB is at most this share of loop_low.txt's")
    loop.add_argument("--low-file", help="loop gain with heavy low (default $SIGNOFF_DIR/loop_low.txt)")
    loop.set_defaults(measure=measure_loop)

    step = kinds.add_parser("step", help="200 mV steps from step.txt")
    step.add_argument("--edges", type=times, required=True, help="edge start times, s")
    step.add_argument("--stop", type=number, required=True, help="end of the run, s")
    step.add_argument("--step", type=number, default=0.2, help="step size, V")
    step.add_argument("--band", type=number, default=0.001, help="settling band, share of the step")
    step.add_argument("--quiet", type=number, default=5.0, help="quiet window, us")
    step.set_defaults(measure=measure_step)

    startup = kinds.add_parser("startup", help="bias start-up from startup.txt")
    startup.add_argument("--off-below", type=number, required=True,
                         help="start-up device is off below this vgs, V")
    startup.add_argument("--design-ua", type=number, default=1.0, help="design bias current, uA")
    startup.add_argument("--ohms", type=number, default=50.2e3,
                         help="resistor voltage over the delivered current, ohms (100.4 kOhm over the "
                              "two output units)")
    startup.add_argument("--tol", type=number, default=0.01, help="settling band, share of final")
    startup.set_defaults(measure=measure_startup)

    function = kinds.add_parser("function", help="whole buffer from function.txt")
    function.add_argument("--levels", type=times, required=True, help="end times of input levels, s")
    function.add_argument("--quiet-end", type=number, required=True, help="end of the idd window, s")
    function.set_defaults(measure=measure_function)

    supply = kinds.add_parser("supply", help="supply current at rest from supply_mc.txt")
    supply.add_argument("--window", type=times, required=True, help="start and end of the mean, s")
    supply.add_argument("--follow", type=number, default=20.0, help="largest mean out - inp, mV")
    supply.add_argument("--drift", type=number, default=0.2,
                        help="largest change of idd between the window's halves, percent")
    supply.set_defaults(measure=measure_supply)

    offset = kinds.add_parser("offset", help="input offset from offset.txt")
    offset.add_argument("--window", type=times, help="start and end of the quiet window, s")
    offset.add_argument("--op", action="store_true",
                        help="offset.txt holds one operating point, not a transient")
    offset.set_defaults(measure=measure_offset)

    hold = kinds.add_parser("hold", help="input held outside its range, from hold.txt")
    hold.add_argument("--start", type=number, help="inp leaves its level, s; the buffer must "
                      "hold it over the microsecond before, and out's mean there is the level "
                      "it must come back to (needed)")
    hold.add_argument("--hold", type=number, required=True, help="end of the hold, s")
    hold.add_argument("--back", type=number, required=True, help="input back at its level, s")
    hold.add_argument("--window", type=number, default=20.0, help="quiet window before --hold, us")
    hold.add_argument("--band", type=number, default=0.9,
                      help="recovery band about out's level before the hold, mV")
    hold.add_argument("--settle", type=number, default=20.0, help="least data after --back, us")
    hold.set_defaults(measure=measure_hold)

    ramp = kinds.add_parser("ramp", help="slow supply ramp from ramp.txt")
    ramp.add_argument("--from-vdd", type=number, default=0.9, help="supply level that starts the count, V")
    ramp.set_defaults(measure=measure_ramp)

    powerup = kinds.add_parser("powerup", help="power-up or brown-out from powerup.txt")
    powerup.add_argument("--settle", type=number, default=20.0,
                         help="least data after the supply is back, us")
    powerup.add_argument("--from-vdd", type=number, default=0.95,
                         help="the overshoot counts from the supply's last rise through this, V")
    powerup.add_argument("--dip", type=number,
                         help="a brown-out from the operating point starts here, s; reads inr and "
                              "im8 and gives the least vf and nr current and M8's peak after it")
    powerup.set_defaults(measure=measure_powerup)

    change = kinds.add_parser("range", help="heavy toggled while running, from range.txt")
    change.add_argument("--toggles", type=times, required=True, help="heavy edge start times, s")
    change.add_argument("--stop", type=number, required=True, help="end of the run, s")
    change.add_argument("--window", type=number, default=5.0,
                        help="settled windows before each toggle and at the end, us")
    change.add_argument("--band", type=number, default=0.9, help="recovery band about the new level, mV")
    change.set_defaults(measure=measure_range)

    classab = kinds.add_parser("classab", help="class-AB peak currents from classab.txt")
    classab.add_argument("--edges", type=times, required=True,
                         help="start of the falling and of the rising input edge, s")
    classab.add_argument("--above", type=number, default=0.35,
                         help="the sink counts while out stays above this, V")
    classab.add_argument("--slew", type=number, default=50.0,
                         help="least move of out after each edge, mV")
    classab.add_argument("--held", type=number, default=2.0,
                         help="held window at the end of each slew, us")
    classab.set_defaults(measure=measure_classab)

    thd = kinds.add_parser("thd", help="harmonic distortion of a sine from thd.txt")
    thd.add_argument("--frequency", type=number, required=True, help="fundamental, Hz")
    thd.add_argument("--window", type=times, required=True,
                     help="start and end of a whole number of periods, s")
    thd.add_argument("--harmonics", type=int, default=5, help="highest harmonic fitted")
    thd.set_defaults(measure=measure_thd)

    closed = kinds.add_parser("closed", help="closed-loop gain from closed.txt")
    closed.set_defaults(measure=measure_closed)

    dcload = kinds.add_parser("dcload", help="error against a DC load current from dcload_push.txt "
                                                         "and dcload_draw.txt")
    dcload.add_argument("--at", type=number, default=20.0, help="current for the regulation figure, uA")
    dcload.add_argument("--limit", type=number, default=1.0, help="error for the largest current, mV")
    dcload.add_argument("--push-file", help="pushed sweep (default $SIGNOFF_DIR/dcload_push.txt)")
    dcload.add_argument("--draw-file", help="drawn sweep (default $SIGNOFF_DIR/dcload_draw.txt)")
    dcload.set_defaults(measure=measure_dcload)

    dcstep = kinds.add_parser("dcstep", help="DC load drawn from out and pushed into it in steps, "
                              "from dcstep.txt")
    dcstep.add_argument("--edges", type=times, required=True,
                        help="start of the draw edge, of its release and of the push edge, s")
    dcstep.add_argument("--stop", type=number, required=True, help="end of the pushed segment, s")
    dcstep.add_argument("--window", type=number, default=10.0,
                        help="rest window before the first edge and held window at the end of each "
                             "loaded segment, us")
    dcstep.set_defaults(measure=measure_dcstep)

    kick = kinds.add_parser("kick", help="charge kicks into out from kick.txt")
    kick.add_argument("--kicks", type=times, required=True, help="kick start times, s")
    kick.add_argument("--band", type=number, default=0.1, help="settling band about the level, mV")
    kick.set_defaults(measure=measure_kick)

    for sub in (loop, step, startup, function, supply, offset, hold, ramp, powerup, change, classab,
                thd, closed, dcstep, kick):
        sub.add_argument("--file", help="data file (default $SIGNOFF_DIR/KIND.txt)")
    for sub in (step, function, offset, dcstep):
        sub.add_argument("--proof", type=number,
                         help="refuse unless the UGB in loop.txt is at most this share of loop_low.txt's")
        sub.add_argument("--loop-file", help="loop gain (default $SIGNOFF_DIR/loop.txt)")
        sub.add_argument("--low-file", help="loop gain with heavy low (default $SIGNOFF_DIR/loop_low.txt)")
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.measure(args)
    except RangeNotShown as refusal:
        print(f"measure.py: {refusal}", file=sys.stderr)
        figures = refusal.figures
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {float(value):.6g}")
    return 0
