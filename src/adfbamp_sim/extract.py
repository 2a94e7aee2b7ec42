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
# block carries no loop node, so it enters only through their levels. So do the
# hold and supply detector (gh, nu) and the release diode (nl), which are held at
# their levels in normal operation. The rising clamp's middle node nv is held at v1's
# level, since both of its devices are off in normal operation.
STAGES = {
    "adfbamp_stage1": ["vdd", "vss", "inp", "inn", "v1", "vbn", "hb", "nl"],
    "adfbamp_stage2": ["vdd", "vss", "v1", "v2", "vbn", "gh", "heavy", "nu", "nv"],
    "adfbamp_track": ["vdd", "vss", "v1", "v2", "out", "nv"],
    "adfbamp_stage3": ["vdd", "vss", "v2", "out", "vbn", "gh", "v1", "nl", "nu", "heavy"],
    "adfbamp_fb": ["vdd", "vss", "out", "inp", "v2", "v1", "vbn", "vf", "nr", "ramp", "vmid"],
}
SUPPLIES = {"vdd", "vss", "vbn", "hb", "ramp", "vmid", "gh", "heavy", "nu", "nl", "nv"}

# The input low-pass ahead of both pairs, and its node
LPF = "adfbamp_lpf"
LPF_PORTS = ["vss", "inp", "ni"]
LPF_NODE = "ni"

# AC sweep of each stage alone, from near DC to well above every pole of the loop
SWEEP = (1e-3, 1e9)
POINTS = 20

# The named network must cross within this of the measured one at every load of
# both ranges, or the reduction has dropped a term that matters
LOADS = (80e-12, 100e-12, 120e-12, 220e-12, 330e-12, 680e-12, 1e-9)
AGREEMENT = 0.03

# Physical ranges, to refuse a garbled extraction (S, F, s, A, V)
CONDUCTANCE = (1e-12, 1e-2)
CAPACITANCE = (0.0, 2e-11)
LAG = (-1e-6, 1e-6)
LEVEL = (0.0, 2.5)
POWER = (0.3, 8.0)
RANGES = {
    "heavy": (0, 1), "vdd": (1.0, 2.5), "vin": LEVEL,
    "op_v1": LEVEL, "op_v2": LEVEL, "op_out": LEVEL, "op_vf": LEVEL, "op_nr": LEVEL,
    "gm1": (1e-8, 1e-3), "tau1p": LAG, "tau1n": LAG, "theta1p": LAG, "theta1n": LAG,
    "lag1p": (0.0, LAG[1]), "lag1n": (0.0, LAG[1]),
    "ilim_up": (1e-9, 1e-4), "ilim_down": (1e-9, 1e-4), "vsf": (0.02, 0.5),
    "g_v1": CONDUCTANCE, "c_v1": CAPACITANCE, "cc": (1e-14, 1e-11),
    "gm2": (1e-7, 1e-2), "tau2": LAG, "cgd2": CAPACITANCE, "g_v2": CONDUCTANCE,
    "c_v2": CAPACITANCE,
    "gm3": (1e-6, 1e-1), "tau3": LAG, "cgd3": CAPACITANCE, "g_out": CONDUCTANCE,
    "c_out": CAPACITANCE,
    "iq": (1e-7, 1e-3), "gm8": (1e-6, 1e-1), "m8_slope": (5e-3, 0.5), "ifloor": (1e-8, 1e-3),
    "ipeak": (1e-7, 1e-2),
    "iknee": (1e-8, 1e-3), "ifeed": (1e-10, 1e-4), "ifeed_on": (1e-8, 1e-3),
    "ipull": (1e-10, 1e-4), "iceil": (1e-7, 1e-2), "iceil_raised": (1e-7, 1e-2),
    "gceil": (1e-4, 1.0), "timer_hold": (1e-10, 1e-5), "timer_on": (1e-9, 1e-3),
    "timer_full": (1e-9, 1e-3), "timer_top": (1e-9, 1e-3),
    "irep_up": (1e-9, 1e-2), "irep_down": (1e-9, 1e-2),
    "ga_p": (1e-8, 1e-2), "ga_n": (1e-8, 1e-2), "gb": (1e-9, 1e-2), "g_nr": CONDUCTANCE,
    "c_nr": CAPACITANCE, "gf": (1e-8, 1e-2), "g_vf": CONDUCTANCE, "c_vf": CAPACITANCE,
    "r_lpf": (1e3, 1e6), "c_lpf": (1e-13, 1e-10), "knee_power": POWER, "feed_power": POWER,
    "ideep": (0.0, 1e-2), "ideep_on": (1e-8, 1e-3), "deep_power": POWER,
    "ipull_on": (1e-8, 1e-3), "pull_power": POWER,
    "track_gain": (1.0, 4.0), "track_tau": (1e-7, 1e-3), "track_cut": LEVEL,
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

OP_PROBES = {"inp": "v(inp)", "out": "v(out)", "heavy": "v(heavy)", "v1": "v(xdut.xcore.v1)",
             "v2": "v(xdut.xcore.v2)", "vf": "v(xdut.xcore.vf)", "nr": "v(xdut.xcore.nr)",
             "vbn": "v(xdut.ibias)", "hb": "v(xdut.xcore.hb)", "ramp": "v(xdut.xcore.ramp)",
             "vmid": "v(xdut.xcore.vmid)", "idd": "-i(vdd)"}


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

def normal_levels(vdd):
    """The supplies, the hold released, the supply in range and stage 1's release off."""
    return {"vdd": vdd, "vss": 0.0, "gh": vdd, "nu": vdd, "nl": vdd}


def stage_deck(header, netlist, op, vdd, stages):
    """Each stage alone with every port held at the buffer's operating point."""
    lines = ["adfbamp model extraction, each stage alone at the buffer's operating point",
             ".options num_threads=1", f".include {header}", f".include {netlist}", ""]
    levels = dict(normal_levels(vdd), **op)
    # In unity gain inn is out
    if "out" in op:
        levels.setdefault("inn", op["out"])
    if "v1" in op:
        levels.setdefault("nv", op["v1"])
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
    names = []
    for index, (cell, ports) in enumerate(stages.items(), start=1):
        names += [f"i_s{index}_{port}" for port in ports]
    values = read_values(text, names, "stage operating points")

    frequency = None
    result = {"stages": {}}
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


# LARGE SIGNAL
# Stages 2 and 3 together, with v1 driven by stage 1's limit either way and out held
# at its level: the output current is the class-AB stage's slew
# current as its clamps let it go, and v1 settles where the clamps hold it. The
# supply detector is held low, the power-up state, in which the knee boost, the
# falling clamp and the ceiling's raise are off, so that M8 turns fully off, the
# ceiling keeps its base and the replica's whole range shows.
# Each drive is judged against v1 with the source at zero in the same deck, not against
# the buffer's v1. The rising clamp takes the whole push within about 1 mV of v1, and
# these stages are the schematic's in the power-up state, which rest up to 2 mV from the
# extracted buffer's v1 (ss_cold).

DRIVE_DECK = """adfbamp model extraction, stages 2 and 3 driven by stage 1's limits
.options num_threads=1
.include {header}
.include {netlist}
x2 d_vdd 0 d_v1 d_v2 d_vbn d_vdd d_heavy 0 d_v1 adfbamp_stage2
x3 d_vdd 0 d_v2 d_out d_vbn d_vdd d_v1 d_vdd 0 d_heavy adfbamp_stage3
vd_vdd d_vdd 0 dc {vdd:.9g}
vd_heavy d_heavy 0 dc {heavy:.9g}
vd_vbn d_vbn 0 dc {vbn:.9g}
vd_out d_out 0 dc {out:.9g}
id_v1 0 d_v1 dc {ilim:.9g}
.nodeset v(d_v1)={v1:.9g} v(d_v2)={v2:.9g}

* The feedback block on the same v2, every other port held, for its replica's current
x4 d_vdd 0 f_out f_inp d_v2 f_v1 d_vbn f_vf f_nr f_ramp f_vmid adfbamp_fb
{block}

.control
op
let drive_rise = i(vd_out)
let drive_v1_high = v(d_v1)
let drive_nr_rise = i(vf_nr)
echo "drive_rise = $&drive_rise"
echo "drive_v1_high = $&drive_v1_high"
echo "drive_nr_rise = $&drive_nr_rise"
alter id_v1 dc = {sink:.9g}
op
let drive_sink = -i(vd_out)
let drive_v1_low = v(d_v1)
let drive_nr_fall = i(vf_nr)
echo "drive_sink = $&drive_sink"
echo "drive_v1_low = $&drive_v1_low"
echo "drive_nr_fall = $&drive_nr_fall"
alter id_v1 dc = 0
op
let drive_v1_rest = v(d_v1)
echo "drive_v1_rest = $&drive_v1_rest"
quit 0
.endc
.end
"""


BLOCK_HELD = ("out", "inp", "v1", "vf", "nr", "ramp", "vmid")


def drive_limits(folder, header, netlist, op, vdd, ilim_up, ilim_down, block_nr):
    """Output current, v1 and the block's current at nr with v1 pushed up by ilim_up and pulled
    down by ilim_down; block_nr is the block's current at nr at the operating point."""
    for label, limit in (("into", ilim_up), ("out of", ilim_down)):
        if not limit > 0:
            raise ExtractError(f"stage 1's limit {label} v1 is {limit:.3g} A")
    levels = dict(op, inn=op["out"])
    block = "\n".join(f"vf_{port} f_{port} 0 dc {levels[port]:.9g}" for port in BLOCK_HELD)
    deck = DRIVE_DECK.format(header=header, netlist=netlist, vdd=vdd, vbn=op["vbn"],
                             heavy=op["heavy"], out=op["out"], v1=op["v1"], v2=op["v2"],
                             ilim=ilim_up, sink=-ilim_down, block=block)
    text = run_ngspice(folder, "model_drive", deck)
    values = read_values(text, ["drive_rise", "drive_v1_high", "drive_nr_rise", "drive_sink",
                                "drive_v1_low", "drive_nr_fall", "drive_v1_rest"],
                         "stages 2 and 3 driven")
    # The replica of M8 moves the current into the block at nr (minus the holding source's)
    # with v2, up as M8 lets go
    limits = {"irise": values["drive_rise"], "isink": values["drive_sink"],
              "v1_high": values["drive_v1_high"], "v1_low": values["drive_v1_low"],
              "v1_rest": values["drive_v1_rest"],
              "irep_up": block_nr - values["drive_nr_fall"],
              "irep_down": values["drive_nr_rise"] - block_nr}
    if not limits["v1_low"] < limits["v1_rest"] < limits["v1_high"]:
        raise ExtractError(f"v1 driven either way sits at {limits['v1_low']:.4f} and "
                           f"{limits['v1_high']:.4f} V, not either side of its "
                           f"{limits['v1_rest']:.4f} V undriven")
    return limits


# STAGE 1 LIMITS
# Stage 1 alone with v1 held at its operating level and the inputs driven apart about
# their own levels, inp up and inn down by half the difference each. Only a copy of
# each diode's current reaches v1, so the stage limits at a share of its tail, and
# the side that sinks through the turnaround can limit lower.
# The limits are the current at either end of the sweep less that at the operating
# point, and vsf is the difference at which the current reaches tanh(1) of its
# limit, the mean of both sides, which is ilim / gm1 for a pair in weak inversion.
SLEW_APART = 0.4  # V, either way
SLEW_STEP = 2e-3  # V
SLEW_SETTLED = 0.02  # of the limit, between three quarters of the sweep and its end
SLEW_SLOPE = 0.05  # of gm1, the sweep's slope at the operating point

SLEW_DECK = """adfbamp model extraction, stage 1 alone with its inputs driven apart
.options num_threads=1
.include {header}
.include {netlist}
{instance}
{levels}
vl_apart l_apart 0 dc 0
bl_inp l_inp 0 v = {inp:.9g} + 0.5 * v(l_apart)
bl_inn l_inn 0 v = {inn:.9g} - 0.5 * v(l_apart)

.control
dc vl_apart {start:.9g} {stop:.9g} {step:.9g}
let sl_v1 = i(vl_v1)
set wr_singlescale
set wr_vecnames
wrdata model_slew.txt sl_v1
quit 0
.endc
.end
"""


def slew_run(folder, header, netlist, op, vdd):
    """Stage 1's current into v1 against inp - inn, as a table with the difference under
    'v-sweep'."""
    ports = STAGES["adfbamp_stage1"]
    levels = dict(normal_levels(vdd), **op)
    held = [port for port in ports if port not in INPUTS]
    missing = [port for port in held if port not in levels]
    if missing:
        raise ExtractError(f"adfbamp_stage1: no operating level for {', '.join(missing)}")
    deck = SLEW_DECK.format(header=header, netlist=netlist, inp=op["inp"], inn=op["out"],
                            instance=f"xl {' '.join(f'l_{port}' for port in ports)} adfbamp_stage1",
                            levels="\n".join(f"vl_{port} l_{port} 0 dc {levels[port]:.9g}"
                                             for port in held),
                            start=-SLEW_APART, stop=SLEW_APART, step=SLEW_STEP)
    (folder / "model_slew.txt").unlink(missing_ok=True)
    run_ngspice(folder, "model_slew", deck)
    try:
        return read_table(folder / "model_slew.txt", "v-sweep", real=["sl_v1"],
                          min_rows=int(2 * SLEW_APART / SLEW_STEP))
    except SpiceError as error:
        raise ExtractError(str(error))


def slew_limits(table, gm1):
    """Stage 1's largest currents into and out of v1, A, and the difference at which it
    limits, V."""
    apart, current = table["v-sweep"], table["sl_v1"]
    at = int(np.argmin(np.abs(apart)))
    if not 0 < at < apart.size - 1 or abs(apart[at]) > 0.51 * SLEW_STEP:
        raise ExtractError("the sweep of stage 1's inputs misses their operating point")
    slope = float((current[at + 1] - current[at - 1]) / (apart[at + 1] - apart[at - 1]))
    if not slope > 0:
        raise ExtractError(f"stage 1 puts {slope:.3g} A/V into v1 as inp rises above inn: the "
                           "path's sign is swapped")
    if abs(slope / gm1 - 1) > SLEW_SLOPE:
        raise ExtractError(f"stage 1's current into v1 rises at {slope:.4g} A/V about the "
                           f"operating point, against its gm1 of {gm1:.4g} S")

    limits, knees = {}, []
    for key, label, sign, side in (("ilim_up", "into", 1, slice(at, None)),
                                   ("ilim_down", "out of", -1, slice(at, None, -1))):
        along = sign * apart[side]
        swing = sign * (current[side] - current[at])
        limit = float(swing[-1])
        if not limit > 0:
            raise ExtractError(f"stage 1 puts {limit:.3g} A {label} v1 with its inputs "
                               f"{SLEW_APART:g} V apart")
        short = 1 - float(np.interp(0.75 * along[-1], along, swing)) / limit
        if short > SLEW_SETTLED:
            raise ExtractError(f"stage 1 does not limit {label} v1: its current there grows by "
                               f"{100 * short:.1f}% over the last quarter of the sweep")
        limits[key] = limit
        knees.append(rising_through(along, swing, math.tanh(1) * limit,
                                    f"stage 1's current {label} v1"))
    limits["vsf"] = float(np.mean(knees))
    return limits


# CLASS-AB LAW
# Stages 2 and 3 with v2 swept and every other port held at the operating point.
# M8's current comes from a copy of M8 at its own terminals, the sink is M8's
# current less stage 3's output, and the falling clamp's feed into v1 and the
# knee's pull on v2 are stage 3's port currents. Stage 2 runs twice, with the
# supply detector low (the power-up state, in which the ceiling keeps its base) and
# with it and heavy high, so that the raised ceiling and its timer show in both
# ranges. The model raises the ceiling in the heavy range only, as the circuit does.
# Stage 2's clamp drains straight into v1 here (nv on v1), so the draw is the fixed
# ceiling's alone, and the tracking ceiling is read on its own block below.

TIMER_NODE = "nt"  # stage 2's timer capacitor
SWEEP_BELOW = 0.25  # V, from v2's operating point down
SWEEP_STEP = 1e-3  # V
M8_OFF = 0.01  # of iq
M8_TENTH = 0.1  # of iq

CLASSAB_DECK = """adfbamp model extraction, stages 2 and 3 against v2 at the buffer's operating point
.options num_threads=1
.include {header}
.include {netlist}
vc_vdd c_vdd 0 dc {vdd:.9g}
vc_vbn c_vbn 0 dc {vbn:.9g}
vc_heavy c_heavy 0 dc {heavy:.9g}
vc_v2 c_v2 0 dc {v2:.9g}

* Stage 3 in normal operation, with out and v1 held, and a copy of M8 for its current
vm3 c_v2 m3_v2 0
{stage3}
vs3_out m3_out 0 dc {out:.9g}
vs3_v1 m3_v1 0 dc {v1:.9g}
{copy}
vsense s_m8 0 dc {out:.9g}

* Stage 2 in the power-up state, and with the supply in range in the heavy range
{stage2_base}
vs2a_v1 m2a_v1 0 dc {v1:.9g}
{stage2_raised}
vs2b_v1 m2b_v1 0 dc {v1:.9g}

.control
dc vc_v2 {start:.9g} {stop:.9g} {step:.9g}
let ab_m8 = i(vsense)
let ab_out = i(vs3_out)
let ab_feed = i(vs3_v1)
let ab_pull = i(vm3)
let ab_base = -i(vs2a_v1)
let ab_raised = -i(vs2b_v1)
let ab_timer = v(x2b.{timer})
set wr_singlescale
set wr_vecnames
wrdata model_classab.txt ab_m8 ab_out ab_feed ab_pull ab_base ab_raised ab_timer
quit 0
.endc
.end
"""

CLASSAB_COLUMNS = ["ab_m8", "ab_out", "ab_feed", "ab_pull", "ab_base", "ab_raised", "ab_timer"]


def instance(name, cell, nodes):
    return f"{name} {' '.join(nodes[port] for port in STAGES[cell])} {cell}"


def output_device(cells):
    """Stage 3's device from v2 to out (M8) as its source and bulk nets and its model and sizes."""
    cell = cells.get("adfbamp_stage3")
    if cell is None:
        raise ExtractError("the netlist has no .subckt adfbamp_stage3")
    found = []
    for line in cell["body"]:
        words = line.split()
        if words[0][0].lower() not in "mx" or len(words) < 6:
            continue
        nets = [word.lower() for word in words[1:5]]
        if nets[:2] == ["out", "v2"]:
            found.append((words[0][0].lower(), nets[2], nets[3], " ".join(words[5:])))
    if len(found) != 1:
        raise ExtractError(f"adfbamp_stage3 has {len(found)} devices with drain out and gate v2, "
                           "expected M8 alone")
    letter, source, bulk, rest = found[0]
    for net in (source, bulk):
        if net not in ("vdd", "vss"):
            raise ExtractError(f"M8's source and bulk must be supplies, found {net}")
    return letter, source, bulk, rest


def classab_sweep(folder, header, netlist, cells, op, vdd):
    """Currents of stages 2 and 3 against v2, as a table with v2 under 'v-sweep'."""
    letter, source, bulk, rest = output_device(cells)
    supply = {"vdd": "c_vdd", "vss": "0"}
    held = {"vdd": "c_vdd", "vss": "0", "vbn": "c_vbn", "gh": "c_vdd", "nl": "c_vdd"}
    stage3 = instance("x3", "adfbamp_stage3",
                      dict(held, v2="m3_v2", out="m3_out", v1="m3_v1", nu="c_vdd", heavy="c_heavy"))
    base = instance("x2a", "adfbamp_stage2",
                    dict(held, v1="m2a_v1", nv="m2a_v1", v2="c_v2", heavy="c_heavy", nu="0"))
    raised = instance("x2b", "adfbamp_stage2",
                      dict(held, v1="m2b_v1", nv="m2b_v1", v2="c_v2", heavy="c_vdd", nu="c_vdd"))
    copy = f"{letter}sense_m8 s_m8 c_v2 {supply[source]} {supply[bulk]} {rest}"
    deck = CLASSAB_DECK.format(header=header, netlist=netlist, vdd=vdd, vbn=op["vbn"],
                               heavy=op["heavy"], v2=op["v2"], out=op["out"], v1=op["v1"],
                               stage3=stage3, copy=copy, stage2_base=base, stage2_raised=raised,
                               start=op["v2"] - SWEEP_BELOW, stop=vdd, step=SWEEP_STEP,
                               timer=TIMER_NODE)
    (folder / "model_classab.txt").unlink(missing_ok=True)
    run_ngspice(folder, "model_classab", deck)
    try:
        return read_table(folder / "model_classab.txt", "v-sweep", real=CLASSAB_COLUMNS,
                          min_rows=int(SWEEP_BELOW / SWEEP_STEP))
    except SpiceError as error:
        raise ExtractError(str(error))


def rising_through(along, quantity, level, label):
    """The value of along at which quantity, rising through the arrays, first reaches level."""
    above = np.nonzero(quantity >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ExtractError(f"{label} does not reach {level:.4g} A inside the sweep")
    k = above[0]
    share = (level - quantity[k - 1]) / (quantity[k] - quantity[k - 1])
    return float(along[k - 1] + share * (along[k] - along[k - 1]))


# ONSET BELOW THE KNEE
# A current that M8's fall turns on follows amplitude x^power with x = 1 - i8 / onset, clipped
# to [0, 1]. It is read from its value with M8 off, at i0, and the M8 currents i1 and i2 at
# which it is a half and a quarter of that. Between them x falls by r = 2^(-1 / power) twice,
# so r = (i2 - i1) / (i1 - i0), and a power of 1 is the straight line of r = 1/2.
# The stepped knee's own corner, rounded over about 1.5 uA of M8, departs by 6% at tt.
ONSET_FIT = 0.1  # of the amplitude, the law's largest departure from its curve
SPLITS = np.linspace(0.04, 0.6, 29)  # of the boost with M8 off, where a deep boost may start
# A deep boost is kept only where it cuts the departure of one law by this factor, and never
# beside one law within PAIR_FLOOR. On the stepped knee it cuts it by 1.5 (tt) and 1.8
# (ss_cold), fitting the rounded corner alone.
PAIR_GAIN = 3
PAIR_FLOOR = 0.02


def onset_share(current, onset, power):
    return max(0.0, min(1.0, 1 - current / onset)) ** power


def onset_curve(current, amplitude, onset, power):
    return amplitude * np.clip(1 - np.asarray(current) / onset, 0, 1) ** power


def onset_fit(current, curve, label):
    """Amplitude with M8 at zero, onset and power of a curve against M8's falling current."""
    current, curve = np.asarray(current, dtype=float), np.asarray(curve, dtype=float)
    last = float(curve[-1])
    if not last > 0:
        raise ExtractError(f"{label} is {last:.4g} A with M8 off")
    zero = float(current[-1])
    half = rising_through(current, curve, last / 2, label)
    quarter = rising_through(current, curve, last / 4, label)
    if not zero < half < quarter:
        raise ExtractError(f"{label} does not rise steadily as M8 falls: it reaches a quarter "
                           f"of its {last * 1e6:.4g} uA at {quarter * 1e6:.4g} uA of M8 and half "
                           f"at {half * 1e6:.4g} uA")
    ratio = (quarter - half) / (half - zero)
    if not 0 < ratio < 1:
        raise ExtractError(f"{label} cannot be fitted by a power of M8's shortfall: its half "
                           f"and quarter points give r = {ratio:.3f}, outside 0 to 1")
    power = -math.log(2) / math.log(ratio)
    if not POWER[0] <= power <= POWER[1]:
        raise ExtractError(f"{label} rises as the power {power:.3g} of M8's shortfall, outside "
                           f"{POWER[0]:g} to {POWER[1]:g}")
    onset = zero + (half - zero) / (1 - ratio)
    return last / onset_share(zero, onset, power), onset, power


def onset_law(current, curve, label):
    """onset_fit's amplitude, onset and power, and the law's largest departure from the curve
    as a share of the amplitude."""
    amplitude, onset, power = onset_fit(current, curve, label)
    departure = float(np.max(np.abs(onset_curve(current, amplitude, onset, power) - curve)))
    departure /= amplitude
    if departure > ONSET_FIT:
        raise ExtractError(f"{label} cannot be fitted by a power of M8's shortfall: the power "
                           f"{power:.3g} with its onset at {onset * 1e6:.4g} uA departs from it "
                           f"by {100 * departure:.1f}% of its {amplitude * 1e6:.4g} uA")
    return amplitude, onset, power, departure


def boost_law(current, curve, label):
    """The knee boost as one onset law, or as a soft onset from the knee and a deep boost that
    starts further down, each with its own amplitude, onset and power, and the largest departure.

    The deep boost's start is searched among the M8 currents at which the boost reaches SPLITS
    of its value with M8 off. The soft onset is read above the start and the deep boost from
    what remains, and the pair that departs least is set against the one law."""
    current, curve = np.asarray(current, dtype=float), np.asarray(curve, dtype=float)
    single, reason = None, ""
    try:
        single = onset_law(current, curve, label)
    except ExtractError as error:
        reason = str(error)
    last = float(curve[-1])
    if not last > 0:
        raise ExtractError(reason)
    best = None
    for share in SPLITS:
        try:
            start = rising_through(current, curve, share * last, label)
            upper = current >= start
            if np.count_nonzero(upper) < 4:
                continue
            soft = onset_fit(current[upper], curve[upper], label)
            deep = onset_fit(current, curve - onset_curve(current, *soft), label)
        except ExtractError:
            continue
        if not deep[1] < soft[1]:
            continue
        law = onset_curve(current, *soft) + onset_curve(current, *deep)
        departure = float(np.max(np.abs(law - curve))) / (soft[0] + deep[0])
        if best is None or departure < best[2]:
            best = (soft, deep, departure)
    if single is not None and (best is None or best[2] > single[3] / PAIR_GAIN
                               or single[3] <= PAIR_FLOOR):
        amplitude, onset, power, departure = single
        return (amplitude, onset, power), (0.0, onset, 1.0), departure
    if best is None or best[2] > ONSET_FIT:
        found = "no pair fits" if best is None else f"the best pair departs by {100 * best[2]:.1f}%"
        raise ExtractError(f"{reason}, and as a soft onset and a deep boost {found}")
    return best


# M8 follows the EKV interpolation from weak to strong inversion,
# i8 = specific F((pinch - u) / slope) with F(x) = ln(1 + exp(x / 2))^2, through its current and
# gm at the operating point and through the point where it has fallen to a tenth of iq.

def softplus(y):
    """ln(1 + exp(y)) without overflow."""
    return y + math.log1p(math.exp(-y)) if y > 0 else math.log1p(math.exp(y))


def ekv(x):
    return softplus(x / 2) ** 2


def log_ekv(x):
    """ln F(x), also deep in weak inversion, where F is exp(x)."""
    half = x / 2
    return 2 * (half if half < -30 else math.log(softplus(half)))


def ekv_share(x):
    """F'(x) / F(x), which falls from 1 in weak inversion towards 2 / x in strong."""
    half = x / 2
    rising = 1 / (1 + math.exp(-half)) if half > -30 else math.exp(half)
    return rising / softplus(half)


def ekv_operating(iq, gm8, slope):
    """x at the operating point and the specific current, for a slope of the law in V."""
    target = gm8 * slope / iq
    if not 0 < target < 1:
        raise ExtractError(f"M8's gm of {gm8:.4g} S at {iq * 1e6:.4g} uA exceeds weak inversion's "
                           f"for a slope of {slope * 1e3:.4g} mV")
    low, high = -60.0, max(60.0, 4 / target)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ekv_share(middle) > target:
            low = middle
        else:
            high = middle
    x0 = 0.5 * (low + high)
    return x0, iq / ekv(x0)


def m8_slope(u_tenth, iq, gm8):
    """The law's slope, V, that puts M8 at a tenth of iq at u_tenth above the operating point."""
    def error(slope):
        x0, specific = ekv_operating(iq, gm8, slope)
        return math.log(specific / (M8_TENTH * iq)) + log_ekv(x0 - u_tenth / slope)

    low, high = 1e-3 * iq / gm8, 0.999 * iq / gm8
    if not error(low) < 0 < error(high):
        raise ExtractError(f"no EKV law puts M8 at a tenth of iq {u_tenth * 1e3:.4g} mV above its "
                           "operating point")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if error(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def class_ab_laws(table, op_v2, gm3, ilim):
    """The class-AB law's constants from the sweep of stages 2 and 3 against v2."""
    v2 = table["v-sweep"]
    at = int(np.argmin(np.abs(v2 - op_v2)))
    if abs(v2[at] - op_v2) > 0.51 * SWEEP_STEP or not 0 < at < v2.size - 1:
        raise ExtractError(f"the sweep of v2 misses its operating point {op_v2:.4f} V")
    m8 = table["ab_m8"]
    iq = float(m8[at])
    gm8 = float(-(m8[at + 1] - m8[at - 1]) / (v2[at + 1] - v2[at - 1]))
    if not 0 < gm8 < gm3:
        raise ExtractError(f"M8's gm of {gm8:.4g} S must lie between 0 and stage 3's {gm3:.4g} S")
    rho = gm3 / gm8 - 1
    sink = m8 - table["ab_out"]
    if not abs(sink[at] - iq) < 0.05 * iq:
        raise ExtractError(f"the sink carries {sink[at] * 1e6:.4g} uA at the operating point, "
                           f"against M8's {iq * 1e6:.4g} uA")
    laws = {"iq": iq, "gm8": gm8, "ifloor": float(sink[0])}
    upper = slice(at, None)
    laws["m8_slope"] = m8_slope(rising_through(v2[upper], -m8[upper], -M8_TENTH * iq, "M8's fall")
                                - op_v2, iq, gm8)

    # M8 counts as off from the first point above the operating point where it carries
    # under a hundredth of iq. The falling clamp's feed and the knee's pull each rise as a power
    # of M8's shortfall below their onset, which gives each its value with M8 at zero, its onset
    # and its power, and the boost does so too, or as the sum of a soft onset and a deep boost.
    off = np.nonzero((v2 > op_v2) & (m8 < M8_OFF * iq))[0]
    if off.size == 0:
        raise ExtractError("M8 does not turn off inside the sweep of v2")
    off = int(off[0])
    falling = slice(at, off + 1)
    boost = sink - (iq + rho * (iq - m8))
    feed = table["ab_feed"] - table["ab_feed"][at]
    pull = table["ab_pull"] - table["ab_pull"][at]
    soft, deep, knee_departure = boost_law(m8[falling], boost[falling], "the knee boost")
    laws["iknee"], laws["knee_power"] = soft[1:]
    laws["ideep"], laws["ideep_on"], laws["deep_power"] = deep
    laws["ipeak"] = (1 + rho) * iq + soft[0] + deep[0]
    laws["ifeed"], laws["ifeed_on"], laws["feed_power"], feed_departure = onset_law(
        m8[falling], feed[falling], "the falling clamp's feed")
    laws["ipull"], laws["ipull_on"], laws["pull_power"], pull_departure = onset_law(
        m8[falling], pull[falling], "the knee's pull on v2")
    laws["departures"] = (knee_departure, feed_departure, pull_departure)

    # The rising clamp's draw from v1 is read as the straight line through the points at
    # which it takes half of stage 1's limit into v1 and the whole, the span that it holds
    # in a slew. The fifth-of-the-excess mirror bends the draw, and the line through the
    # limit and three times it put the ceiling at 20.8 uA against iq's 21.1 uA (ss_cold) and
    # ran past the sweep at ss_hot.
    rising = slice(at, None, -1)
    for key, column in (("iceil", "ab_base"), ("iceil_raised", "ab_raised")):
        draw = table[column] - table[column][at]
        half = rising_through(m8[rising], draw[rising], 0.5 * ilim, "the rising clamp")
        whole = rising_through(m8[rising], draw[rising], ilim, "the rising clamp")
        gain = 0.5 * ilim / (whole - half)
        laws[key] = whole - ilim / gain
        if key == "iceil":
            laws["gceil"] = gain

    # The timer's levels at a tenth and nine tenths of the raise come from the points where
    # the timer holds the raise part way, where the clamp's draw is the one that balances the
    # timer's leak, and its top from the clamp fully on.
    # The raise adds to the clamp's reference, so the raised clamp draws what the base clamp
    # draws at an M8 lower by its share of the whole raise. The share is read from that M8 on
    # the base clamp's own curve, because the straight line misses the bent draw at the hold
    # and put the raise's start at 0.25 of the whole (tt).
    if not laws["iceil_raised"] > 1.01 * laws["iceil"]:
        raise ExtractError(f"the raised ceiling of {laws['iceil_raised'] * 1e6:.4g} uA is no higher "
                           f"than its base of {laws['iceil'] * 1e6:.4g} uA")
    timer = table["ab_timer"]
    top = float(timer[0])
    base = table["ab_base"] - table["ab_base"][at]
    raised = table["ab_raised"] - table["ab_raised"][at]
    partial = np.nonzero((raised > 0.1 * ilim) & (timer > 0.02 * top) & (timer < 0.98 * top))[0]
    if partial.size < 3:
        raise ExtractError("the raise of the ceiling shows no partial state inside the sweep")
    same = np.array([rising_through(m8[rising], base[rising], raised[k], "the base clamp")
                     for k in partial])
    share = (m8[partial] - same) / (laws["iceil_raised"] - laws["iceil"])
    order = np.argsort(timer[partial])
    levels, shares = timer[partial][order], share[order]
    if np.any(np.diff(shares) < -0.02) or not shares[0] < 0.1 < 0.9 < shares[-1]:
        raise ExtractError(f"the raise goes from {shares[0]:.2f} to {shares[-1]:.2f} of its "
                           "whole, not steadily across a tenth and nine tenths, as the timer rises")
    laws["timer_levels"] = (float(np.interp(0.1, shares, levels)),
                            float(np.interp(0.9, shares, levels)), top)
    laws["timer_hold"] = float(np.median(raised[partial]))
    return laws


# The timer after the rising clamp lets go: stages 2 and 3 driven up by stage 1's limit,
# so that the timer is charged, and then down by its other limit, which turns the clamp off. v1
# carries its capacitance in the buffer, without which the two stages ring.
TIMER_START = 1e-6  # s
TIMER_STOP = 20e-6  # s
TIMER_START_SHARE = 0.98  # of the top, where the fall is read from
TIMER_BOTTOM = 0.02  # of the top, where the timer is empty

TIMER_DECK = """adfbamp model extraction, stage 2's timer once the rising clamp lets go
.options num_threads=1
.include {header}
.include {netlist}
vt_vdd t_vdd 0 dc {vdd:.9g}
vt_vbn t_vbn 0 dc {vbn:.9g}
{stage2}
{stage3}
vt_out t_out 0 dc {out:.9g}
cv1 t_v1 0 {cv1:.9g}
it_v1 0 t_v1 dc {ilim:.9g} pwl(0 {ilim:.9g} {start:.9g} {ilim:.9g} {edge:.9g} {sink:.9g})
.nodeset v(t_v1)={v1:.9g} v(t_v2)={v2:.9g}

.control
tran 10n {stop:.9g}
let tm_timer = v(x2.{timer})
set wr_singlescale
set wr_vecnames
wrdata model_timer.txt tm_timer
quit 0
.endc
.end
"""


def timer_run(folder, header, netlist, op, vdd, ilim_up, ilim_down, cv1):
    """Stage 2's timer against time as a table with time under 'time'."""
    held = {"vdd": "t_vdd", "vss": "0", "vbn": "t_vbn", "gh": "t_vdd", "nl": "t_vdd",
            "nu": "t_vdd", "v1": "t_v1", "nv": "t_v1", "v2": "t_v2"}
    deck = TIMER_DECK.format(header=header, netlist=netlist, vdd=vdd, vbn=op["vbn"], out=op["out"],
                             v1=op["v1"], v2=op["v2"], cv1=cv1, ilim=ilim_up,
                             sink=-ilim_down,
                             start=TIMER_START, edge=TIMER_START + 10e-9, stop=TIMER_STOP,
                             stage2=instance("x2", "adfbamp_stage2", dict(held, heavy="t_vdd")),
                             stage3=instance("x3", "adfbamp_stage3", dict(held, out="t_out", heavy="t_vdd")),
                             timer=TIMER_NODE)
    (folder / "model_timer.txt").unlink(missing_ok=True)
    run_ngspice(folder, "model_timer", deck)
    try:
        return read_table(folder / "model_timer.txt", "time", real=["tm_timer"], min_rows=100)
    except SpiceError as error:
        raise ExtractError(str(error))


def timer_times(table, levels):
    """The time the leak alone takes to empty the timer from each level, s.

    The leak is a saturated current source, so this time counts the charge above the bottom
    whatever the capacitor's voltage law. The top is read where the timer starts to fall."""
    time, level = table["time"], table["tm_timer"]
    before = level[time <= TIMER_START]
    if before.size == 0 or not before[-1] > 0.9 * levels[-1]:
        raise ExtractError(f"the timer sits at {before[-1] if before.size else float('nan'):.3f} V "
                           f"with the rising clamp on, short of its top {levels[-1]:.3f} V")
    start = TIMER_START_SHARE * before[-1]
    after = time > TIMER_START

    def reached(value):
        below = np.nonzero(after & (level <= value))[0]
        if below.size == 0:
            raise ExtractError(f"the timer does not fall to {value:.3f} V after the clamp lets go")
        k = below[0]
        return time[k - 1] + ((value - level[k - 1]) * (time[k] - time[k - 1])
                              / (level[k] - level[k - 1]))

    bottom = reached(TIMER_BOTTOM * start)
    return [bottom - reached(min(value, start)) for value in levels]


# TRACKING CEILING
# The block adfbamp_track alone at the buffer's operating point, with its clamp's
# middle node nv held at vss, so that its own draw from v1 shows. M8's current comes
# from a copy of M8, as in the class-AB sweep, and the average is read from the
# low-pass node nfx through a DC sweep of v2, in which the average is M8's current.
# The first run gives that sweep, nfx at the operating point and a DC sweep of out.
# The second holds nfx at its operating level in a copy of the block with nfx made a
# port, so that a DC sweep of v2 gives the ceiling at a fixed average, and steps M8
# up by a quarter to time the low-pass.
TRACK = "adfbamp_track"
TRACK_PORTS = ["vdd", "vss", "v1", "v2", "out", "nv"]
TRACK_NODE = "nfx"  # the low-pass node
TRACK_ABOVE = 0.15  # V, the sweep of v2 above its operating point
TRACK_BELOW = 0.35  # V, and below it
TRACK_SWEEP = 1e-3  # V
TRACK_STEP = 1.25  # of iq, M8 after the step
TRACK_EDGE = 2e-6  # s
TRACK_STOP = 300e-6  # s
# The average is fitted from 2 us after the edge, between these shares of the step. XM94's
# channel couples nfx to nmt, and a step moved the average by a third of its way at once (tt).
TRACK_SETTLE = 2e-6  # s
TRACK_WINDOW = (0.4, 0.85)
TRACK_FAST = 0.5e-6  # s after the edge, where the fast share is read for the notes

TRACK_DC_DECK = """adfbamp model extraction, the tracking ceiling's low-pass at the buffer's operating point
.options num_threads=1
.include {header}
.include {netlist}
vk_vdd k_vdd 0 dc {vdd:.9g}
vk_v1 k_v1 0 dc {v1:.9g}
vk_v2 k_v2 0 dc {v2:.9g}
vk_out k_out 0 dc {out:.9g}
vk_nv k_nv 0 dc 0
xk k_vdd 0 k_v1 k_v2 k_out k_nv {cell}
{copy}
vk_m8 k_m8 0 dc {out:.9g}

.control
op
let tk_iq = i(vk_m8)
let tk_hold = v(xk.{node})
echo "tk_iq = $&tk_iq"
echo "tk_hold = $&tk_hold"
set wr_singlescale
set wr_vecnames
dc vk_v2 {low:.9g} {high:.9g} {step:.9g}
let tk_m8 = i(vk_m8)
let tk_nfx = v(xk.{node})
wrdata model_track_average.txt tk_m8 tk_nfx
dc vk_out {out:.9g} {vdd:.9g} {step:.9g}
let tk_nfx = v(xk.{node})
wrdata model_track_out.txt tk_nfx
quit 0
.endc
.end
"""

TRACK_TRAN_DECK = """adfbamp model extraction, the tracking ceiling at a held average and its low-pass's step
.options num_threads=1
.include {header}
.include {netlist}
{held}
vk_vdd k_vdd 0 dc {vdd:.9g}
vk_v1 k_v1 0 dc {v1:.9g}
vk_out k_out 0 dc {out:.9g}

* Average held at the operating point
xh k_vdd 0 k_v1 h_v2 k_out h_nv h_nfx {cell}_held
vh_v2 h_v2 0 dc {v2:.9g}
vh_nv h_nv 0 dc 0
vh_nfx h_nfx 0 dc {hold:.9g}
{copy_held}
vh_m8 h_m8 0 dc {out:.9g}

* M8 stepped up
xs k_vdd 0 k_v1 s_v2 k_out s_nv {cell}
vs_v2 s_v2 0 dc {v2:.9g} pwl(0 {v2:.9g} {edge:.9g} {v2:.9g} {end:.9g} {stepped:.9g})
vs_nv s_nv 0 dc 0
{copy_step}
vs_m8 s_m8 0 dc {out:.9g}

.control
set wr_singlescale
set wr_vecnames
dc vh_v2 {low:.9g} {high:.9g} {step:.9g}
let tk_m8 = i(vh_m8)
let tk_draw = i(vh_nv)
wrdata model_track_held.txt tk_m8 tk_draw
tran 10n {stop:.9g} 0 50n
let tk_m8 = i(vs_m8)
let tk_nfx = v(xs.{node})
wrdata model_track_step.txt tk_m8 tk_nfx
quit 0
.endc
.end
"""


def track_cell(cells):
    cell = cells.get(TRACK)
    if cell is None:
        raise ExtractError(f"the netlist has no .subckt {TRACK}")
    if [port.lower() for port in cell["ports"]] != TRACK_PORTS:
        raise ExtractError(f"{TRACK} has the ports {' '.join(cell['ports'])}, expected "
                           f"{' '.join(TRACK_PORTS)}")
    return cell


def held_track(cell):
    """The block with its low-pass node made a port, as a subcircuit of its own."""
    if not any(TRACK_NODE in [word.lower() for word in line.split()[1:]] for line in cell["body"]):
        raise ExtractError(f"{TRACK} has no net {TRACK_NODE}")
    return "\n".join([f".subckt {TRACK}_held {' '.join(TRACK_PORTS)} {TRACK_NODE}",
                      *cell["body"], f".ends {TRACK}_held"])


def track_runs(folder, header, netlist, cells, op, vdd):
    """The block's tables: the average's sweep, out's sweep, the held ceiling and the step,
    with M8's current and nfx at the operating point."""
    cell = track_cell(cells)
    letter, source, bulk, rest = output_device(cells)
    supply = {"vdd": "k_vdd", "vss": "0"}

    def copy(name, gate, drain):
        return f"{letter}{name} {drain} {gate} {supply[source]} {supply[bulk]} {rest}"

    low, high = max(op["v2"] - TRACK_BELOW, 0.0), min(op["v2"] + TRACK_ABOVE, vdd)
    sweep = dict(header=header, netlist=netlist, vdd=vdd, v1=op["v1"], v2=op["v2"], out=op["out"],
                 cell=TRACK, node=TRACK_NODE, low=low, high=high, step=TRACK_SWEEP)
    for name in ("average", "out", "held", "step"):
        (folder / f"model_track_{name}.txt").unlink(missing_ok=True)
    text = run_ngspice(folder, "model_track_dc",
                       TRACK_DC_DECK.format(copy=copy("sense_m8", "k_v2", "k_m8"), **sweep))
    values = read_values(text, ["tk_iq", "tk_hold"], "the tracking ceiling's operating point")
    try:
        runs = {"average": read_table(folder / "model_track_average.txt", "v-sweep",
                                      real=["tk_m8", "tk_nfx"], min_rows=10),
                "out": read_table(folder / "model_track_out.txt", "v-sweep", real=["tk_nfx"],
                                  min_rows=10)}
        stepped = float(np.interp(-TRACK_STEP * values["tk_iq"], -runs["average"]["tk_m8"],
                                  runs["average"]["v-sweep"]))
        run_ngspice(folder, "model_track_tran", TRACK_TRAN_DECK.format(
            held=held_track(cell), hold=values["tk_hold"], edge=TRACK_EDGE,
            end=TRACK_EDGE + 10e-9, stepped=stepped, stop=TRACK_STOP,
            copy_held=copy("held_m8", "h_v2", "h_m8"), copy_step=copy("step_m8", "s_v2", "s_m8"),
            **sweep))
        runs["held"] = read_table(folder / "model_track_held.txt", "v-sweep",
                                  real=["tk_m8", "tk_draw"], min_rows=10)
        runs["step"] = read_table(folder / "model_track_step.txt", "time",
                                  real=["tk_m8", "tk_nfx"], min_rows=100)
    except SpiceError as error:
        raise ExtractError(str(error))
    runs["iq"] = values["tk_iq"]
    return runs


def track_average(table, level):
    """The average, A of M8, at nfx levels, through the DC sweep in which it is M8's current."""
    order = np.argsort(table["tk_nfx"])
    nfx, m8 = table["tk_nfx"][order], table["tk_m8"][order]
    if not (np.all(np.diff(nfx) > 0) and np.all(np.diff(m8) > 0)):
        raise ExtractError(f"the low-pass node {TRACK_NODE} does not rise steadily with M8's "
                           "current")
    level = np.asarray(level, dtype=float)
    if np.any(level < nfx[0]) or np.any(level > nfx[-1]):
        raise ExtractError(f"{TRACK_NODE} leaves the {nfx[0]:.4f} to {nfx[-1]:.4f} V that the "
                           "sweep of v2 calibrates")
    return np.interp(level, nfx, m8)


def track_gain(table, iq, ilim):
    """The tracking ceiling as a multiple of the average, read as the rising clamp's base is."""
    m8 = table["tk_m8"]
    order = np.argsort(m8)
    m8 = m8[order]
    draw = table["tk_draw"][order] - table["tk_draw"][order][0]
    half = rising_through(m8, draw, 0.5 * ilim, "the tracking clamp")
    whole = rising_through(m8, draw, ilim, "the tracking clamp")
    return (2 * half - whole) / iq


def track_tau(table, average, iq):
    """The low-pass's time constant at iq, s.

    The diode runs in weak inversion, so its time constant is tau iq / y at an average y, and
    after a step of M8 to i the average follows dy/dt = y (i - y) / (tau iq), along which
    ln(i / y - 1) falls at i / (tau iq)."""
    time = table["time"]
    after = time > TRACK_EDGE + TRACK_SETTLE
    current = float(np.median(table["tk_m8"][after]))
    start = float(average[0])
    if not current > 1.1 * start:
        raise ExtractError(f"M8 steps from {start * 1e6:.4g} to {current * 1e6:.4g} uA, too "
                           "little to time the low-pass")
    share = (average - start) / (current - start)
    window = after & (share > TRACK_WINDOW[0]) & (share < TRACK_WINDOW[1])
    if not np.any(after & (share >= TRACK_WINDOW[1])) or np.count_nonzero(window) < 10:
        raise ExtractError(f"the average does not settle to {100 * TRACK_WINDOW[1]:.0f}% of its "
                           f"step within {time[-1] * 1e6:.4g} us")
    slope = np.polyfit(time[window], np.log(current / average[window] - 1), 1)[0]
    if not slope < 0:
        raise ExtractError("the average does not rise towards M8's current after its step")
    fast = float(np.interp(TRACK_EDGE + TRACK_FAST, time, share))
    return float(-current / (slope * iq)), fast


def track_cut(table, calibration, iq):
    """out's level at which the copy into the low-pass has fallen to half, V."""
    out, nfx = table["v-sweep"], table["tk_nfx"]
    start = float(track_average(calibration, nfx[0]))
    if not abs(start / iq - 1) < 0.05:
        raise ExtractError(f"the average is {start * 1e6:.4g} uA at the operating point, "
                           f"against M8's {iq * 1e6:.4g} uA")
    order = np.argsort(calibration["tk_m8"])
    half = float(np.interp(0.5 * iq, calibration["tk_m8"][order], calibration["tk_nfx"][order]))
    # The sweep ends at vdd. Where the lvt gate still passes half of the copy there (ff_hot,
    # whose leakage at zero gate drive is of the copy's 2.5 nA), the copy is never cut.
    if nfx[-1] > half:
        return float(out[-1])
    return rising_through(out, -nfx, -half, "the copy's cut as out rises")


def track_laws(runs, ilim):
    iq = runs["iq"]
    tau, fast = track_tau(runs["step"], track_average(runs["average"], runs["step"]["tk_nfx"]), iq)
    return {"track_gain": track_gain(runs["held"], iq, ilim), "track_tau": tau,
            "track_cut": track_cut(runs["out"], runs["average"], iq),
            "track_fast": fast}


# INPUT LOW-PASS
# The low-pass alone with both ends held at the input level, which it carries without DC
# current, and ni driven. Its resistance is the transadmittance from ni to inp at the lowest
# frequency, and its capacitance is that of ni at the pole that the two make, since the MOS
# capacitor's channel charges through its own resistance.

LPF_DECK = """adfbamp model extraction, the input low-pass alone at the buffer's input level
.options num_threads=1
.include {header}
.include {netlist}
{instance}
vl_vss l_vss 0 dc 0
vl_inp l_inp 0 dc {vin:.9g} ac 0
vl_ni l_ni 0 dc {vin:.9g} ac 1

.control
ac dec {points} {start:g} {stop:g}
let y_ni = -i(vl_ni)
let y_inp = -i(vl_inp)
set wr_singlescale
set wr_vecnames
wrdata model_lpf.txt y_ni y_inp
quit 0
.endc
.end
"""


def lpf_run(folder, header, netlist, cells, vin):
    """Admittances into the low-pass's ni and inp against frequency, with ni driven."""
    cell = cells.get(LPF)
    if cell is None:
        raise ExtractError(f"the netlist has no .subckt {LPF}")
    if [port.lower() for port in cell["ports"]] != LPF_PORTS:
        raise ExtractError(f"{LPF} has the ports {' '.join(cell['ports'])}, expected "
                           f"{' '.join(LPF_PORTS)}")
    deck = LPF_DECK.format(header=header, netlist=netlist, vin=vin, points=POINTS,
                           start=SWEEP[0], stop=SWEEP[1],
                           instance=f"xl {' '.join(f'l_{port}' for port in LPF_PORTS)} {LPF}")
    (folder / "model_lpf.txt").unlink(missing_ok=True)
    run_ngspice(folder, "model_lpf", deck)
    try:
        return read_table(folder / "model_lpf.txt", "frequency", complex_=["y_ni", "y_inp"],
                          min_rows=POINTS)
    except SpiceError as error:
        raise ExtractError(str(error))


def lpf_elements(table, wire=0.0):
    """The low-pass's resistance and its capacitance on ni, with the wire capacitance there."""
    frequency, y_ni, y_inp = table["frequency"], table["y_ni"], table["y_inp"]
    conductance = float(-y_inp[0].real)
    if not conductance > 0:
        raise ExtractError(f"the input low-pass passes {conductance:.4g} S from ni to inp at "
                           f"{frequency[0]:.3g} Hz")
    if abs(y_ni[0].real / conductance - 1) > 0.01:
        raise ExtractError(f"ni takes {y_ni[0].real:.4g} S at {frequency[0]:.3g} Hz, not the "
                           f"{conductance:.4g} S that it passes to inp: it has another path")
    capacitance = y_ni.imag / (2 * math.pi * frequency)
    low = float(np.interp(math.log(1e3), np.log(frequency), capacitance))
    if not low > 0:
        raise ExtractError(f"ni carries {low:.4g} F at 1 kHz")
    pole = conductance / (2 * math.pi * low)
    at = float(np.interp(math.log(pole), np.log(frequency), capacitance))
    return {"r_lpf": 1 / conductance, "c_lpf": at + wire}


def node_wire(capacitors, node):
    """Wire capacitance from a node to every other net."""
    return sum(value for first, second, value in capacitors if node in (first, second)
               and first != second)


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


# CROSSING

def log_crossing(frequency, magnitude, level, label):
    """First frequency at which magnitude falls through level, interpolated in log-log."""
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ExtractError(f"{label}: |T| does not fall through {level:.4g} inside the sweep")
    k = below[0]
    x = np.log10(frequency[k - 1:k + 1])
    y = np.log10(magnitude[k - 1:k + 1])
    return float(10 ** (x[0] + (math.log10(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def crossing(frequency, gain, label):
    """Unity-gain frequency of T and its phase margin, in Hz and degrees."""
    if abs(np.angle(gain[0], deg=True)) > 5:
        raise ExtractError(f"{label}: T at {frequency[0]:.3g} Hz has a phase of "
                           f"{np.angle(gain[0], deg=True):.1f} deg, so the main path's sign is "
                           "swapped or the sweep starts above DC")
    unity = log_crossing(frequency, np.abs(gain), 1.0, label)
    phase = np.interp(math.log(unity), np.log(frequency), np.unwrap(np.angle(gain)))
    return unity, 180 + math.degrees(phase)


# SIGNS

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


# NAMED ELEMENTS
# Each stage's admittances reduce to conductances at DC and capacitances read near
# 1 kHz, below every internal pole. A transadmittance that lags is gm (1 - s tau)
# there, so its capacitive part beyond the coupling capacitor gives tau.
#
# Stage 1 is read over the band of the loop instead, because each input reaches v1
# half through a diode and its copy and half through the other diode and the
# turnaround, and the copies' bypassed degeneration lifts the gain as the diode
# nodes lag. Up to a few MHz this follows one pole and one zero in the right
# half-plane, gm1 (1 - s theta) / (1 + s tau), fitted to each input's column by
# least squares on H (1 + s tau) = 1 - s theta, reweighted by the fit's own
# denominator (Sanathanan and Koerner).
# The band ends where the measured loop falls to a tenth at its lightest load, above
# which a stage-1 error reaches the loop ten times smaller. The turnaround's node nt
# adds a second pole near 9 MHz on the heavy range's half tail, which took the path
# from inn 8.8% off one pole at 2.5 MHz (tt), so a column that one pole does not follow
# is fitted with a second, gm1 (1 - s theta) / ((1 + s tau) (1 + s lag)).
STAGE1_LOW = 1e3  # Hz
STAGE1_REACH = 0.1  # of unity, the loop gain at the band's end
STAGE1_FIT = 0.04  # of |H|, the fit's largest departure in the band
STAGE1_PASSES = 5


def stage1(s, tau, theta, lag=0.0):
    """Stage 1's transadmittance to v1 as a share of gm1."""
    return (1 - s * theta) / ((1 + s * tau) * (1 + s * lag))


def loop_reach(frequency, stages, capacitors, loads=LOADS):
    """The highest frequency at which the measured loop falls through STAGE1_REACH over the
    loads, Hz."""
    return max(log_crossing(frequency, np.abs(responses(network(frequency, stages, capacitors,
                                                                cload))[0]),
                            STAGE1_REACH, f"network at {cload:.3g} F") for cload in loads)


def stage1_poles(s, part, second):
    """The fit's tau, theta and lag, with lag 0 unless second."""
    weight = 1 / np.abs(part)
    for _ in range(STAGE1_PASSES):
        terms = [part * s, s] + ([part * s * s] if second else [])
        columns = np.stack(terms, axis=1) * weight[:, None]
        target = (1 - part) * weight
        solution = np.linalg.lstsq(np.vstack([columns.real, columns.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        total, theta = float(solution[0]), float(solution[1])
        product = float(solution[2]) if second else 0.0
        weight = 1 / np.abs(part * (1 + s * total + s * s * product))
    # Poles of 1 + s total + s^2 product, the slower as tau
    if product == 0.0:
        return total, theta, 0.0
    if not (total > 0 and product > 0 and total * total >= 4 * product):
        return None
    tau = 0.5 * (total + math.sqrt(total * total - 4 * product))
    return tau, theta, product / tau


def stage1_fit(frequency, h, label, top):
    """tau, theta and lag of stage 1's column h, normalised to 1 at DC, fitted up to top, Hz,
    and the largest departure."""
    band = (frequency >= STAGE1_LOW) & (frequency <= top)
    if np.count_nonzero(band) < 4:
        raise ExtractError(f"{label}: the sweep has too few points between "
                           f"{STAGE1_LOW:g} and {top:g} Hz")
    s, part = 2j * math.pi * frequency[band], h[band]
    tau, theta, lag = stage1_poles(s, part, False)
    if tau < 0:
        raise ExtractError(f"{label} fits a pole in the right half-plane, tau = {tau:.3g} s")
    departure = np.abs(stage1(s, tau, theta) / part - 1)
    worst = int(np.argmax(departure))
    if departure[worst] <= STAGE1_FIT:
        return tau, theta, 0.0, float(departure[worst])
    reason = (f"{label} departs from one pole and one zero by {100 * departure[worst]:.1f}% at "
              f"{frequency[band][worst] / 1e3:.4g} kHz (tau {tau * 1e9:.4g} ns, "
              f"theta {theta * 1e9:.4g} ns)")
    second = stage1_poles(s, part, True)
    if second is None:
        raise ExtractError(f"{reason}, and a second pole fits no real pair in the left half-plane")
    departure = np.abs(stage1(s, *second) / part - 1)
    worst = int(np.argmax(departure))
    if departure[worst] > STAGE1_FIT:
        raise ExtractError(f"{reason}, and from two poles by {100 * departure[worst]:.1f}% at "
                           f"{frequency[band][worst] / 1e3:.4g} kHz")
    return (*second, float(departure[worst]))


COUPLINGS = {"cc": ("v1", "vf"), "cgd2": ("v1", "v2"), "cgd3": ("v2", "out")}


def elements(measured, capacitors):
    """The model's network, named, from the stages' admittances and the wire capacitors."""
    frequency, stages = measured["frequency"], measured["stages"]
    check_signs(stages)
    c = int(np.argmin(np.abs(np.log(frequency / 1e3))))
    omega = 2 * math.pi * frequency[c]

    def g(cell, row, column):
        return float(stages[cell]["y"][(row, column)][0].real)

    def cap(cell, row, column):
        return float(stages[cell]["y"][(row, column)][c].imag / omega)

    # Wire capacitors: between two coupled nodes, or else to AC ground at each node
    wire = {name: 0.0 for name in COUPLINGS}
    grounded = {node: 0.0 for node in NODES}
    for first, second, value in capacitors:
        pair = {first, second}
        coupled = [name for name, nodes in COUPLINGS.items() if pair == set(nodes)]
        if coupled:
            wire[coupled[0]] += value
            continue
        for node in pair & set(NODES):
            grounded[node] += value

    e = {}
    y1 = stages["adfbamp_stage1"]["y"]
    e["gm1"] = g("adfbamp_stage1", "v1", "inn")
    top = loop_reach(frequency, stages, capacitors)
    e["tau1p"], e["theta1p"], e["lag1p"], from_inp = stage1_fit(
        frequency, -y1[("v1", "inp")] / e["gm1"], "stage 1 from inp to v1", top)
    e["tau1n"], e["theta1n"], e["lag1n"], from_inn = stage1_fit(
        frequency, y1[("v1", "inn")] / e["gm1"], "stage 1 from inn to v1", top)
    e["stage1_departures"] = (from_inp, from_inn, top)
    e["cc"] = -cap("adfbamp_fb", "vf", "v1") + wire["cc"]
    e["cgd2"] = -cap("adfbamp_stage2", "v1", "v2") + wire["cgd2"]
    e["gm2"] = g("adfbamp_stage2", "v2", "v1")
    e["tau2"] = (-cap("adfbamp_stage2", "v2", "v1") - e["cgd2"] + wire["cgd2"]) / e["gm2"]
    e["cgd3"] = -cap("adfbamp_stage3", "v2", "out") + wire["cgd3"]
    # M8's gm and the class-AB sink's together, with the lag of the sink's control
    e["gm3"] = g("adfbamp_stage3", "out", "v2")
    e["tau3"] = (-cap("adfbamp_stage3", "out", "v2") - e["cgd3"] + wire["cgd3"]) / e["gm3"]
    e["ga_p"] = g("adfbamp_fb", "nr", "inp")
    e["ga_n"] = -g("adfbamp_fb", "nr", "out")
    e["gb"] = g("adfbamp_fb", "nr", "v2")
    e["gf"] = g("adfbamp_fb", "vf", "nr")

    # Each node's own conductance and capacitance to AC ground, its couplings aside
    for node in NODES:
        total_g = sum(g(cell, node, node) for cell, stage in stages.items()
                      if (node, node) in stage["y"])
        total_c = sum(cap(cell, node, node) for cell, stage in stages.items()
                      if (node, node) in stage["y"])
        total_c += grounded[node] + sum(wire[name] for name, nodes in COUPLINGS.items()
                                        if node in nodes)
        total_c -= sum(e[name] for name, nodes in COUPLINGS.items() if node in nodes)
        e[f"g_{node}"] = total_g
        e[f"c_{node}"] = total_c

    # The block's pair is the input pair's device in weak inversion, so it
    # switches at the same differential voltage, vsf.
    e.update(slew_limits(measured["slew"], e["gm1"]))
    for key in ("irep_up", "irep_down"):
        e[key] = float(measured["drive"][key])
    return e


def sink_lag(e):
    """The class-AB sink's pole, s, from stage 3's lag: gm3 tau3 = (gm3 - gm8) tau_sink."""
    return e["gm3"] * e["tau3"] / (e["gm3"] - e["gm8"])


def named_network(e, frequency, cload):
    """Admittance matrices over NODES of the named network, and its input columns."""
    index = {node: k for k, node in enumerate(NODES)}
    s = 2j * math.pi * np.asarray(frequency)
    matrix = np.zeros((s.size, len(NODES), len(NODES)), dtype=complex)
    inputs = {name: np.zeros((s.size, len(NODES)), dtype=complex) for name in INPUTS}

    def add(row, column, value):
        if column in index:
            matrix[:, index[row], index[column]] += value
        else:
            inputs[column][:, index[row]] += value

    for node in NODES:
        add(node, node, e[f"g_{node}"] + s * e[f"c_{node}"])
    for name, (first, second) in COUPLINGS.items():
        add(first, first, s * e[name])
        add(second, second, s * e[name])
        add(first, second, -s * e[name])
        add(second, first, -s * e[name])
    add("out", "out", s * cload)
    add("v1", "inp", -e["gm1"] * stage1(s, e["tau1p"], e["theta1p"], e["lag1p"]))
    add("v1", "inn", e["gm1"] * stage1(s, e["tau1n"], e["theta1n"], e["lag1n"]))
    add("v2", "v1", e["gm2"] * (1 - s * e["tau2"]))
    add("out", "v2", e["gm8"] + (e["gm3"] - e["gm8"]) / (1 + s * sink_lag(e)))
    add("nr", "inp", e["ga_p"])
    add("nr", "out", -e["ga_n"])
    add("nr", "v2", e["gb"])
    add("vf", "nr", e["gf"])
    return matrix, inputs


def agreement(measured, capacitors, e, loads=LOADS):
    """Crossing and margin of the measured and the named network at each load."""
    frequency = measured["frequency"]
    rows = []
    for cload in loads:
        full = crossing(frequency, responses(network(frequency, measured["stages"], capacitors,
                                                     cload))[0], f"network at {cload:.3g} F")
        named = crossing(frequency, responses(named_network(e, frequency, cload))[0],
                         f"named network at {cload:.3g} F")
        rows.append((cload, *full, *named))
        if abs(named[0] / full[0] - 1) > AGREEMENT:
            raise ExtractError(f"the named network crosses at {named[0] / 1e3:.4g} kHz against "
                               f"the measured {full[0] / 1e3:.4g} kHz at {cload * 1e12:.0f} pF")
    return rows


# PARAMETERS

def class_ab(measured, e, op):
    """The class-AB law's constants, with the timer's levels as the times that its leak takes to
    empty it from them."""
    laws = class_ab_laws(measured["classab"], op["v2"], e["gm3"], e["ilim_up"])
    times = timer_times(measured["timer"], laws.pop("timer_levels"))
    laws.update(zip(("timer_on", "timer_full", "timer_top"), times))
    if not laws["ipeak"] > measured["drive"]["isink"]:
        raise ExtractError(f"the peak sink of {laws['ipeak'] * 1e6:.4g} uA is no larger than the "
                           f"power-up state's {measured['drive']['isink'] * 1e6:.4g} uA")
    if not 0 <= sink_lag(dict(e, **laws)) < LAG[1]:
        raise ExtractError(f"the class-AB sink's lag of {sink_lag(dict(e, **laws)):.4g} s lies "
                           "outside 0 to 1 us")
    return laws


def parameters(measured, capacitors, op, vdd, heavy):
    e = elements(measured, capacitors)
    stage1_departures = e.pop("stage1_departures")
    laws = class_ab(measured, e, op)
    departures = laws.pop("departures")
    e.update(laws)
    e.update(lpf_elements(measured["lpf"], node_wire(capacitors, LPF_NODE)))
    track = track_laws(measured["track"], e["ilim_up"])
    fast = track.pop("track_fast")
    e.update(track)
    rows = agreement(measured, capacitors, e)
    values = dict(e, heavy=heavy, vdd=vdd, vin=op["inp"],
                  **{f"op_{node}": op[node] for node in NODES})
    check_ranges(values)
    notes = {"agreement": rows,
             "a": e["ga_n"] * e["gf"] / (e["g_nr"] * e["g_vf"]),
             "b": e["gb"] * e["gf"] / (e["g_nr"] * e["g_vf"]),
             "departures": departures, "stage1_departures": stage1_departures,
             "track_fast": fast}
    return values, notes


def check_ranges(values):
    for key in KEYS:
        if key not in values:
            raise ExtractError(f"no value for {key}")
        low, high = RANGES[key]
        value = values[key]
        if not math.isfinite(value) or not low <= value <= high:
            raise ExtractError(f"{key} = {value:.4g} lies outside its physical range "
                               f"{low:g} to {high:g}")
    if values["heavy"] not in (0, 1):
        raise ExtractError(f"heavy = {values['heavy']} must be 0 or 1")


RANGE_NAMES = ("light", "heavy")


def write_parameters(path, values, notes, corner, source):
    lines = ["# adfbamp model parameters, written by model/extract.py; do not edit",
             f"# corner {corner}, {RANGE_NAMES[int(values['heavy'])]} range, {source}",
             "# the raised ceiling and its timer act in the heavy range only",
             "# tracking ceiling's average: a first-order low-pass fitted from 2 us after a step "
             f"of M8, which moved it by {100 * notes['track_fast']:.0f}% of its way within "
             f"{TRACK_FAST * 1e6:g} us",
             f"# block gains a {notes['a']:.4g} and b {notes['b']:.4g}",
             "# onset laws against their curves, largest departure as a share of the value "
             f"with M8 off: knee boost {100 * notes['departures'][0]:.1f}%, falling clamp's feed "
             f"{100 * notes['departures'][1]:.1f}%, knee's pull "
             f"{100 * notes['departures'][2]:.1f}%",
             "# stage 1 against its poles and zero up to "
             f"{notes['stage1_departures'][2] / 1e6:.3g} MHz, where the loop falls to "
             f"{STAGE1_REACH:g}, largest departure: from inp "
             f"{100 * notes['stage1_departures'][0]:.1f}%, from inn "
             f"{100 * notes['stage1_departures'][1]:.1f}%",
             *(["# no deep boost: ideep is 0, and ideep_on and deep_power are the soft onset's "
                "knee and 1"] if values["ideep"] == 0 else []),
             "# load, measured network against named network: unity gain (kHz), phase margin (deg)"]
    lines += [f"#   {cload * 1e12:.0f} pF: {full / 1e3:.4g} {full_pm:.1f} against "
              f"{named / 1e3:.4g} {named_pm:.1f}"
              for cload, full, full_pm, named, named_pm in notes["agreement"]]
    lines += [f"{key} {values[key]:.9g}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


# COMMAND LINE

def extract(folder, header, netlist, corner, vdd, vin, heavy):
    if not corner:
        raise ExtractError("no corner given")
    if heavy not in (0, 1):
        raise ExtractError(f"heavy = {heavy} must be 0 or 1")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for label, path in (("corner header", header), ("netlist", netlist)):
        if not path.is_file():
            raise ExtractError(f"the {label} {path} does not exist")
    try:
        cells = subcircuits(netlist.read_text())
    except OSError as error:
        raise ExtractError(f"cannot read {netlist}: {error.strerror}")
    for cell in (*STAGES, LPF):
        if cell not in cells:
            raise ExtractError(f"the netlist has no .subckt {cell}")
    capacitors = wire_capacitors(cells[CORE]) if CORE in cells else []
    source = (f"extracted core, {len(capacitors)} wire capacitors" if capacitors
              else "schematic core, no wire capacitors")

    # The operating point does not depend on the load, so any load of the range serves.
    op = buffer_op(folder, header, netlist, cells, vdd, vin, 330e-12, heavy)
    measured = stage_admittances(folder, header, netlist, op, vdd)
    measured["slew"] = slew_run(folder, header, netlist, op, vdd)
    gm1 = float(measured["stages"]["adfbamp_stage1"]["y"][("v1", "inn")][0].real)
    limits = slew_limits(measured["slew"], gm1)
    measured["drive"] = drive_limits(folder, header, netlist, op, vdd, limits["ilim_up"],
                                     limits["ilim_down"],
                                     measured["stages"]["adfbamp_fb"]["dc"]["nr"])
    measured["classab"] = classab_sweep(folder, header, netlist, cells, op, vdd)
    measured["lpf"] = lpf_run(folder, header, netlist, cells, op["inp"])
    measured["track"] = track_runs(folder, header, netlist, cells, op, vdd)
    e = elements(measured, capacitors)
    measured["timer"] = timer_run(folder, header, netlist, op, vdd, e["ilim_up"],
                                  e["ilim_down"], e["c_v1"] + e["cc"])
    values, notes = parameters(measured, capacitors, op, vdd, heavy)
    return values, notes, source


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the adfbamp model's parameters for a corner.")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--heavy", type=int, choices=(0, 1), default=0, help="load range")
    parser.add_argument("--vin", type=float, default=0.9, help="input level, V")
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        values, notes, source = extract(folder, environment("SIGNOFF_HEADER"),
                                        environment("SIGNOFF_NETLIST"), corner, vdd,
                                        args.vin, args.heavy)
        write_parameters(args.out, values, notes, corner, source)
    except (SpiceError, ValueError) as error:
        print(f"extract.py: {error}", file=sys.stderr)
        return 1
    for key in KEYS:
        print(f"{key} = {values[key]:.6g}", file=sys.stderr)
    return 0
