import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from adfbamp_sim import ROOT
from adfbamp_sim.spice_io import (SpiceError, environment, logical_lines, read_table, run_ngspice,
                                  spice_number, subcircuits as read_subcircuits)

TOP_CELL = ROOT / "cells" / "adfbamp.spice"
CORE_CELL = ROOT / "cells" / "adfbamp_core.spice"
CORE = "adfbamp_core"

# Small-signal network: the nodes that carry the loop, and the inputs
NODES = ["v1", "v2", "out", "vf", "nr"]
INPUTS = ["inp", "inn"]

# Each stage alone, with its ports in the order of its .subckt line. Ports marked
# "supply" are held at DC and are AC ground; the others are held at the buffer's
# operating point and excited one at a time.
# The range controls (hb, ramp, vmid) are static and held like the bias. The range
# block carries no loop node, so it enters only through their levels.
STAGES = {
    "adfbamp_stage1": ["vdd", "vss", "inp", "inn", "v1", "vbn", "hb"],
    "adfbamp_stage2": ["vdd", "vss", "v1", "v2", "vbn"],
    "adfbamp_stage3": ["vdd", "vss", "v2", "out", "vbn"],
    "adfbamp_fb": ["vdd", "vss", "out", "inp", "v2", "v1", "vbn", "vf", "nr", "ramp", "vmid"],
}
SUPPLIES = {"vdd", "vss", "vbn", "hb", "ramp", "vmid"}
OUTPUT_STAGE = "adfbamp_stage3"

# AC sweep of each stage alone, from near DC to well above every pole of the loop
SWEEP = (1e-3, 1e9)
POINTS = 20

# The model's pair is fitted from a fifth to three times the crossing, and placed
# at most 30 times above it (10 MHz, well inside the model's 1 ns step)
FIT_BAND = (5, 3)
FIT_PAIR = 30
FIT_Q = (0.1, 5)

# Physical ranges, to refuse a garbled extraction
RANGES = {
    "a0": (1e2, 1e9),
    "fp1": (1e-3, 1e4),
    "f0": (1e4, 1e8),
    "q": (0.05, 50),
    "fz": (1e4, 1e12),
    "tau_ff": (1e-9, 1e-4),
    "gm1": (1e-8, 1e-3),
    "ilim": (1e-9, 1e-4),
    "vsf": (0.02, 0.5),
    "isink": (1e-7, 1e-2),
    "irise": (1e-7, 1e-1),
    "cload": (1e-13, 1e-8),
    "cout": (0, 1e-10),
    "vdd": (1.0, 2.5),
}
KEYS = list(RANGES)


class ExtractError(SpiceError):
    pass


# SPICE TEXT

def subcircuits(text):
    """Map each subcircuit name to its ports and body lines."""
    return read_subcircuits(logical_lines(text))


def wire_capacitors(cell):
    """Capacitors of an extracted cell as (net, net, farad); none in a schematic."""
    capacitors = []
    for line in cell["body"]:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ExtractError(f"capacitor line '{line[:60]}' has no value")
        value = spice_number(words[3])
        if value < 0:
            raise ExtractError(f"capacitor {words[0]} is negative")
        capacitors.append((words[1].lower(), words[2].lower(), value))
    return capacitors


def read_values(text, names, label):
    """Values printed as 'name = number' lines; every name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (.*)$", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ExtractError(f"{label}: {match.group(1)} printed twice")
            fields = match.group(2).split()
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ExtractError(f"{label}: {match.group(1)} is not numeric: '{match.group(2)}'")
            if not values or not all(math.isfinite(v) for v in values):
                raise ExtractError(f"{label}: {match.group(1)} is not finite: '{match.group(2)}'")
            found[match.group(1)] = values[0] if len(values) == 1 else complex(*values[:2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractError(f"{label}: no value for {', '.join(missing)}")
    return found


# BUFFER OPERATING POINT

OP_DECK = """adfbamp model extraction, operating point of the whole buffer
.options num_threads=1
.include {header}
.include {netlist}
{parents}
vdd vdd 0 {vdd}
vsrc src 0 {vin}
rsrc src inp 10k
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k
xdut vdd 0 inp out out heavy adfbamp
cl out 0 {cload}

.control
op
{echoes}
quit 0
.endc
.end
"""

OP_PROBES = {"inp": "v(inp)", "out": "v(out)", "v1": "v(xdut.xcore.v1)", "v2": "v(xdut.xcore.v2)",
             "vf": "v(xdut.xcore.vf)", "nr": "v(xdut.xcore.nr)", "vbn": "v(xdut.ibias)",
             "hb": "v(xdut.xcore.hb)", "ramp": "v(xdut.xcore.ramp)", "vmid": "v(xdut.xcore.vmid)",
             "idd": "-i(vdd)"}


def echo_lines(pairs):
    lines = []
    for name, expression in pairs:
        lines.append(f"let {name} = {expression}")
        lines.append(f'echo "{name} = $&{name}"')
    return "\n".join(lines)


def parent_includes(cells):
    includes = []
    if "adfbamp" not in cells:
        includes.append(f".include {TOP_CELL}")
    if CORE not in cells:
        includes.append(f".include {CORE_CELL}")
    return "\n".join(includes)


def buffer_op(folder, header, netlist, cells, vdd, vin, cload, heavy=0):
    deck = OP_DECK.format(header=header, netlist=netlist, parents=parent_includes(cells), vdd=vdd,
                          vin=vin, cload=cload, heavy=heavy,
                          echoes=echo_lines([(f"op_{k}", v) for k, v in OP_PROBES.items()]))
    text = run_ngspice(folder, "model_op", deck)
    values = read_values(text, [f"op_{k}" for k in OP_PROBES], "operating point")
    op = {k: values[f"op_{k}"] for k in OP_PROBES}
    check_op(op, vdd)
    return op


def check_op(op, vdd):
    # A failed operating point falls back to a transient one and can leave the
    # self-biased loops anywhere, so it is refused unless the buffer holds its input.
    if abs(op["out"] - op["inp"]) > 0.02:
        raise ExtractError(f"operating point is not the buffer's: out - inp = "
                           f"{1e3 * (op['out'] - op['inp']):.1f} mV")
    for node in NODES + ["vbn"]:
        if not 0 <= op[node] <= vdd:
            raise ExtractError(f"operating point: {node} at {op[node]:.3f} V lies outside the supply")
    if not 0 < op["idd"] < 1e-3:
        raise ExtractError(f"operating point: supply current {op['idd'] * 1e6:.3g} uA")


# STAGE ADMITTANCES

def stage_deck(header, netlist, op, vdd, stages):
    """Each stage alone with every port held at the buffer's operating point."""
    lines = ["adfbamp model extraction, each stage alone at the buffer's operating point",
             ".options num_threads=1", f".include {header}", f".include {netlist}", ""]
    levels = dict(op, vdd=vdd, vss=0.0)
    # In unity gain inn is out
    if "out" in op:
        levels.setdefault("inn", op["out"])
    control = ["op"]
    for index, (cell, ports) in enumerate(stages.items(), start=1):
        missing = [port for port in ports if port not in levels]
        if missing:
            raise ExtractError(f"{cell}: no operating level for {', '.join(missing)}")
        nodes = [f"s{index}_{port}" for port in ports]
        lines.append(f"x{index} {' '.join(nodes)} {cell}")
        for port, node in zip(ports, nodes):
            lines.append(f"vs{index}_{port} {node} 0 dc {levels[port]:.9g} ac 0")
        for port in ports:
            control.append(f"let i_s{index}_{port} = i(vs{index}_{port})")
            control.append(f'echo "i_s{index}_{port} = $&i_s{index}_{port}"')
        lines.append("")

    # Output stage at its two extremes, for the slew limits
    if OUTPUT_STAGE in stages:
        lines.append(f"x9 s9_vdd 0 s9_v2 s9_out s9_vbn {OUTPUT_STAGE}")
        lines.append(f"vs9_vdd s9_vdd 0 dc {vdd:.9g}")
        lines.append(f"vs9_v2 s9_v2 0 dc {vdd:.9g}")
        lines.append(f"vs9_out s9_out 0 dc {op['out']:.9g}")
        lines.append(f"vs9_vbn s9_vbn 0 dc {op['vbn']:.9g}")
        control += ["let sink = -i(vs9_out)", 'echo "slew_sink = $&sink"',
                    "alter vs9_v2 dc = 0", "op", "let rise = i(vs9_out)",
                    'echo "slew_rise = $&rise"']
    control += ["set wr_singlescale", "set wr_vecnames"]

    # One AC sweep for every driven port; the currents give one column of Y
    for index, (cell, ports) in enumerate(stages.items(), start=1):
        driven = [port for port in ports if port not in SUPPLIES]
        for port in driven:
            control.append(f"alter @vs{index}_{port}[acmag] = 1")
            control.append(f"ac dec {POINTS} {SWEEP[0]:g} {SWEEP[1]:g}")
            for other in driven:
                control.append(f"let y_{other} = -i(vs{index}_{other})")
            control.append(f"wrdata {table_name(index, port)} "
                           + " ".join(f"y_{other}" for other in driven))
            control.append(f"alter @vs{index}_{port}[acmag] = 0")
    lines += ["", ".control"] + control + ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def table_name(index, port):
    return f"model_y_s{index}_{port}.txt"


def stage_admittances(folder, header, netlist, op, vdd, stages=STAGES):
    """Y (into each stage) against frequency, and the DC terminal currents."""
    for index, (cell, ports) in enumerate(stages.items(), start=1):
        for port in ports:
            (folder / table_name(index, port)).unlink(missing_ok=True)
    text = run_ngspice(folder, "model_stages", stage_deck(header, netlist, op, vdd, stages))
    names = ["slew_sink", "slew_rise"] if OUTPUT_STAGE in stages else []
    for index, (cell, ports) in enumerate(stages.items(), start=1):
        names += [f"i_s{index}_{port}" for port in ports]
    values = read_values(text, names, "stage operating points")

    frequency = None
    result = {"stages": {}}
    if OUTPUT_STAGE in stages:
        result.update(slew_sink=values["slew_sink"], slew_rise=values["slew_rise"])
    for index, (cell, ports) in enumerate(stages.items(), start=1):
        driven = [port for port in ports if port not in SUPPLIES]
        matrix = {}
        for port in driven:
            try:
                table = read_table(folder / table_name(index, port), "frequency",
                                   complex_=[f"y_{other}" for other in driven], min_rows=POINTS)
            except SpiceError as error:
                raise ExtractError(str(error))
            if frequency is None:
                frequency = table["frequency"]
            elif table["frequency"].shape != frequency.shape or \
                    not np.allclose(table["frequency"], frequency, rtol=1e-9):
                raise ExtractError(f"{table_name(index, port)}: frequencies differ from the others")
            for other in driven:
                matrix[(other, port)] = table[f"y_{other}"]
        currents = {port: values[f"i_s{index}_{port}"] for port in ports}
        result["stages"][cell] = {"y": matrix, "dc": currents}
    result["frequency"] = frequency
    return result


# NETWORK

def network(frequency, stages, capacitors, cload):
    """Admittance matrices over NODES against frequency, and the input columns."""
    index = {node: k for k, node in enumerate(NODES)}
    size = len(NODES)
    omega = 2 * math.pi * frequency
    matrix = np.zeros((frequency.size, size, size), dtype=complex)
    inputs = {name: np.zeros((frequency.size, size), dtype=complex) for name in INPUTS}

    for cell in stages.values():
        for (row, column), y in cell["y"].items():
            if row not in index:
                continue
            if column in index:
                matrix[:, index[row], index[column]] += y
            elif column in inputs:
                inputs[column][:, index[row]] += y

    # Wire capacitors: to another node, to an input, or else to AC ground
    for first, second, value in capacitors:
        for here, there in ((first, second), (second, first)):
            if here not in index:
                continue
            matrix[:, index[here], index[here]] += 1j * omega * value
            if there in index:
                matrix[:, index[here], index[there]] -= 1j * omega * value
            elif there in inputs:
                inputs[there][:, index[here]] -= 1j * omega * value
    matrix[:, index["out"], index["out"]] += 1j * omega * cload
    return matrix, inputs


def responses(net):
    """T = -out/inn with inp at AC ground, and out/inp with inn at AC ground."""
    matrix, inputs = net
    out = NODES.index("out")
    through_inn = np.linalg.solve(matrix, -inputs["inn"][..., None])[:, out, 0]
    through_inp = np.linalg.solve(matrix, -inputs["inp"][..., None])[:, out, 0]
    return -through_inn, through_inp


# REDUCTION TO THE MODEL

def model_gain(frequency, a0, fp1, f0, q, fz):
    jf = 1j * np.asarray(frequency)
    return a0 * (1 - jf / fz) / ((1 + jf / fp1) * (1 + jf / (q * f0) + (jf / f0) ** 2))


def log_crossing(frequency, magnitude, level, label):
    """First frequency at which magnitude falls through level, interpolated in log-log."""
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ExtractError(f"{label}: |T| does not fall through {level:.4g} inside the sweep")
    k = below[0]
    x = np.log10(frequency[k - 1:k + 1])
    y = np.log10(magnitude[k - 1:k + 1])
    return float(10 ** (x[0] + (math.log10(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def fit_error(frequency, target, a0, fp1, f0, q, fz):
    """Log error of the model against the network: nepers and radians."""
    ratio = model_gain(frequency, a0, fp1, f0, q, fz) / target
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


def refine(residual, point, low, high, iterations=100):
    """Levenberg-Marquardt on a residual vector, with a numerical Jacobian, kept in a box."""
    damping = 1e-3
    error = residual(point)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = np.empty((error.size, point.size))
        for axis in range(point.size):
            shifted = point.copy()
            shifted[axis] += 1e-6
            jacobian[:, axis] = (residual(shifted) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = np.clip(point + step, low, high)
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if trial_cost < cost:
                point, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return point
        if np.max(np.abs(trial - point)) < 1e-9:
            break
    return point


def reduce(frequency, gain, fz):
    """DC gain and dominant pole of T, and its pair fitted around the crossing."""
    if abs(np.angle(gain[0], deg=True)) > 5:
        raise ExtractError(f"T at {frequency[0]:.3g} Hz has a phase of "
                           f"{np.angle(gain[0], deg=True):.1f} deg, so the sweep starts above DC")
    a0 = float(gain[0].real)
    if a0 <= 1:
        raise ExtractError(f"the DC loop gain is {a0:.3g}: the main path's sign is swapped "
                           "or the buffer has no gain")
    magnitude = np.abs(gain)
    fp1 = log_crossing(frequency, magnitude, a0 / math.sqrt(2), "dominant pole")
    ugb = log_crossing(frequency, magnitude, 1.0, "unity-gain frequency")
    if ugb < 100 * fp1:
        raise ExtractError(f"the dominant pole ({fp1:.3g} Hz) is not below the crossing "
                           f"({ugb:.3g} Hz) by two decades")

    band = (frequency >= ugb / FIT_BAND[0]) & (frequency <= ugb * FIT_BAND[1])
    if np.count_nonzero(band) < 8:
        raise ExtractError("fewer than 8 sweep points around the crossing")
    f, target = frequency[band], gain[band]

    # Coarse grid, then a least-squares fit of the logarithms inside the same box. A
    # pair that the band cannot resolve runs to the box's edge and stays a single pole.
    low = np.log([ugb, FIT_Q[0]])
    high = np.log([ugb * FIT_PAIR, FIT_Q[1]])
    grids = np.meshgrid(np.exp(np.linspace(low[0], high[0], 121)),
                        np.exp(np.linspace(low[1], high[1], 81)), indexing="ij")
    f0s, qs = (grid.reshape(-1, 1) for grid in grids)
    jf = 1j * f[None, :]
    ratio = (a0 * (1 - jf / fz) / ((1 + jf / fp1) * (1 + jf / (qs * f0s) + (jf / f0s) ** 2))
             / target[None, :])
    cost = np.sum(np.log(np.abs(ratio)) ** 2 + np.angle(ratio) ** 2, axis=1)
    best = int(np.argmin(cost))
    point = np.log(np.array([f0s[best, 0], qs[best, 0]]))
    point = refine(lambda p: fit_error(f, target, a0, fp1, *np.exp(p), fz), point, low, high)
    f0, q = (float(v) for v in np.exp(point))

    error = fit_error(f, target, a0, fp1, f0, q, fz)
    half = error.size // 2
    return {"a0": a0, "fp1": fp1, "f0": f0, "q": q, "fz": fz, "ugb": ugb,
            "fit_db": float(np.max(np.abs(error[:half])) * 20 / math.log(10)),
            "fit_deg": float(np.degrees(np.max(np.abs(error[half:])))),
            "band": (float(f[0]), float(f[-1]))}


def feedthrough_zero(frequency, stages, capacitors):
    """Lowest right-half-plane zero, gm over the gate-drain capacitance of stage 2 or 3."""
    k = int(np.argmin(np.abs(np.log(frequency / 1e3))))
    omega = 2 * math.pi * frequency[k]
    zeros = []
    for cell, gate, drain in (("adfbamp_stage2", "v1", "v2"), ("adfbamp_stage3", "v2", "out")):
        y = stages[cell]["y"][(drain, gate)]
        across = -y[k].imag / omega + sum(value for first, second, value in capacitors
                                          if {first, second} == {gate, drain})
        if across <= 0:
            raise ExtractError(f"{cell} shows no capacitance from {gate} to {drain}")
        zeros.append(y[0].real / (2 * math.pi * across))
    return min(zeros)


# PARAMETERS

def through_nr(y, row, column):
    """Admittance from column to row of the feedback block with its node nr left free."""
    return y[(row, column)] - y[(row, "nr")] * y[("nr", column)] / y[("nr", "nr")]


def check_signs(stages):
    """The signs of the paths that the model's equations assume, at the lowest frequency."""
    y1 = stages["adfbamp_stage1"]["y"]
    y2 = stages["adfbamp_stage2"]["y"]
    y3 = stages["adfbamp_stage3"]["y"]
    yf = stages["adfbamp_fb"]["y"]
    # Admittances into the stage: an inverting transconductance is positive
    checks = [("stage 1 from inn to v1", y1[("v1", "inn")][0].real, "inverting"),
              ("stage 1 from inp to v1", -y1[("v1", "inp")][0].real, "non-inverting"),
              ("stage 2 from v1 to v2", y2[("v2", "v1")][0].real, "inverting"),
              ("stage 3 from v2 to out", y3[("out", "v2")][0].real, "inverting"),
              ("feedback block from out to vf", through_nr(yf, "vf", "out")[0].real, "inverting"),
              ("feedback block from inp to vf", -through_nr(yf, "vf", "inp")[0].real,
               "non-inverting"),
              ("feedback block from v2 to vf", -through_nr(yf, "vf", "v2")[0].real,
               "non-inverting")]
    for label, value, sense in checks:
        if value <= 0:
            raise ExtractError(f"{label} must be {sense}, but its transconductance in that "
                               f"sense is {value:.3g} S: the path's sign is swapped")


def parameters(measured, capacitors, cload, vdd):
    frequency, stages = measured["frequency"], measured["stages"]
    check_signs(stages)
    net = network(frequency, stages, capacitors, cload)
    gain, through_inp = responses(net)
    reduced = reduce(frequency, gain, feedthrough_zero(frequency, stages, capacitors))

    # Feedforward: out/inp = T (1 + s tau_ff), read at the crossing
    k = int(np.argmin(np.abs(np.log(frequency / reduced["ugb"]))))
    ratio = through_inp[k] / gain[k] - 1
    tau = float(ratio.imag / (2 * math.pi * frequency[k]))

    gm1 = float(stages["adfbamp_stage1"]["y"][("v1", "inn")][0].real)
    ilim = float(stages["adfbamp_stage1"]["dc"]["vss"])
    # Capacitances at the sweep point nearest 1 kHz, below every internal pole
    c = int(np.argmin(np.abs(np.log(frequency / 1e3))))
    omega = 2 * math.pi * frequency[c]
    matrix, _ = net
    out = NODES.index("out")
    values = {
        "a0": reduced["a0"], "fp1": reduced["fp1"], "f0": reduced["f0"], "q": reduced["q"],
        "fz": reduced["fz"], "tau_ff": tau, "gm1": gm1, "ilim": ilim,
        # The block's pair is the input pair's device in weak inversion, so it
        # switches at the same differential voltage.
        "vsf": ilim / gm1,
        "isink": float(measured["slew_sink"]), "irise": float(measured["slew_rise"]),
        "cload": cload, "cout": float(matrix[c, out, out].imag / omega) - cload, "vdd": vdd,
    }
    yf = stages["adfbamp_fb"]["y"]
    g_vf = through_nr(yf, "vf", "vf")[0].real
    notes = {
        "a": through_nr(yf, "vf", "out")[0].real / g_vf,
        "b": -through_nr(yf, "vf", "v2")[0].real / g_vf,
        "cc": -yf[("vf", "v1")][c].imag / omega,
        "gm2": stages["adfbamp_stage2"]["y"][("v2", "v1")][0].real,
        "gm3": stages["adfbamp_stage3"]["y"][("out", "v2")][0].real,
        "ugb": reduced["ugb"], "fit_db": reduced["fit_db"], "fit_deg": reduced["fit_deg"],
        "band": reduced["band"], "tau_residue": float(ratio.real),
        "pm": 180 + float(np.degrees(np.angle(gain[k]))),
    }
    for node in NODES:
        n = NODES.index(node)
        notes[f"g_{node}"] = matrix[0, n, n].real
        notes[f"c_{node}"] = matrix[c, n, n].imag / omega - (cload if node == "out" else 0)
    check_ranges(values)
    return values, notes, (frequency, gain)


def check_ranges(values):
    for key in KEYS:
        if key not in values:
            raise ExtractError(f"no value for {key}")
        low, high = RANGES[key]
        value = values[key]
        if not math.isfinite(value) or not low <= value <= high:
            raise ExtractError(f"{key} = {value:.4g} lies outside its physical range "
                               f"{low:g} to {high:g}")


def write_parameters(path, values, notes, corner, source):
    band = notes["band"]
    lines = ["# adfbamp model parameters, written by model/extract.py; do not edit",
             f"# corner {corner}, {source}",
             f"# a {notes['a']:.4g}, b {notes['b']:.4g}, cc {notes['cc'] * 1e15:.4g} fF, "
             f"gm2 {notes['gm2'] * 1e6:.4g} uS, gm3 {notes['gm3'] * 1e6:.4g} uS",
             "# node g (S) and c (F): " + ", ".join(
                 f"{node} {notes[f'g_{node}']:.3g} {notes[f'c_{node}']:.3g}" for node in NODES),
             f"# network: unity gain at {notes['ugb'] / 1e3:.4g} kHz, phase margin "
             f"{notes['pm']:.1f} deg",
             f"# pair and zero fitted from {band[0] / 1e3:.4g} to {band[1] / 1e3:.4g} kHz, "
             f"worst error {notes['fit_db']:.2f} dB and {notes['fit_deg']:.2f} deg",
             f"# tau_ff read at the crossing, real residue {notes['tau_residue']:.3g}"]
    lines += [f"{key} {values[key]:.9g}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


# COMMAND LINE

def extract(folder, header, netlist, corner, vdd, vin, cload):
    if not corner:
        raise ExtractError("no corner given")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for label, path in (("corner header", header), ("netlist", netlist)):
        if not path.is_file():
            raise ExtractError(f"the {label} {path} does not exist")
    try:
        cells = subcircuits(netlist.read_text())
    except OSError as error:
        raise ExtractError(f"cannot read {netlist}: {error.strerror}")
    for cell in STAGES:
        if cell not in cells:
            raise ExtractError(f"the netlist has no .subckt {cell}")
    capacitors = wire_capacitors(cells[CORE]) if CORE in cells else []
    source = (f"extracted core, {len(capacitors)} wire capacitors" if capacitors
              else "schematic core, no wire capacitors")

    op = buffer_op(folder, header, netlist, cells, vdd, vin, cload)
    measured = stage_admittances(folder, header, netlist, op, vdd)
    values, notes, loop = parameters(measured, capacitors, cload, vdd)
    return values, notes, source, loop


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the adfbamp model's parameters for a corner.")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--cload", type=float, default=100e-12, help="load, F")
    parser.add_argument("--vin", type=float, default=0.9, help="input level, V")
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        values, notes, source, _ = extract(folder, environment("SIGNOFF_HEADER"),
                                        environment("SIGNOFF_NETLIST"), corner, vdd,
                                        args.vin, args.cload)
        write_parameters(args.out, values, notes, corner, source)
    except (SpiceError, ValueError) as error:
        print(f"extract.py: {error}", file=sys.stderr)
        return 1
    for key in KEYS:
        print(f"{key} = {values[key]:.6g}", file=sys.stderr)
    return 0
