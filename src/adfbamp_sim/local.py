import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from adfbamp_sim import ROOT
from adfbamp_sim.measure import MeasureError, RangeNotShown, along, level_crossings, range_proof
from adfbamp_sim.spice_io import (environment, instance_master, logical_lines, read_table,
                      run_ngspice, subcircuits)

PARENTS = [ROOT / "cells" / "adfbamp.spice", ROOT / "cells" / "adfbamp_core.spice"]
# Starting guesses for the operating point, shared with the benches
NODESET = ROOT / "benches" / "nodeset.spice"
TOP = "adfbamp"
CUT_NET = "v1"
CUT_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
LOAD_NET = "v1_cut"


# NETLIST

def cut_gates(body):
    """Move the lvt gates on v1 to the load side of the cut; return the new body and the count."""
    edited, moved = [], 0
    for line in body:
        words = line.split()
        if words[0][0].lower() in "xm":
            master, nodes = instance_master(words)
            if master == CUT_MODEL and len(nodes) == 4 and nodes[1] == CUT_NET:
                words[2] = LOAD_NET
                line = " ".join(words)
                moved += 1
        edited.append(line)
    return edited, moved


def find_path(cells, top, target):
    """Instance path from top to the one instance of target, such as ['xcore', 'x2']."""
    paths = []

    def walk(name, path):
        for line in cells[name]["body"]:
            words = line.split()
            if words[0][0].lower() != "x":
                continue
            master, _ = instance_master(words)
            if master == target:
                paths.append(path + [words[0].lower()])
            elif master in cells:
                walk(master, path + [words[0].lower()])

    walk(top, [])
    if len(paths) != 1:
        raise MeasureError(f"expected one instance of {target} below {top}, found {len(paths)}")
    return paths[0]


def cut_netlist(netlist_text, parent_texts):
    """Return the edited netlist, the subcircuit that holds the cut and its instance path."""
    outside = []
    cells = subcircuits(logical_lines(netlist_text), outside)
    for text in parent_texts:
        for name, cell in subcircuits(logical_lines(text)).items():
            cells.setdefault(name, cell)
    if TOP not in cells:
        raise MeasureError(f"no subcircuit {TOP} in the netlist or its parents")

    holders = []
    for name, cell in cells.items():
        body, moved = cut_gates(cell["body"])
        if moved:
            holders.append((name, body, moved))
    if not holders:
        raise MeasureError(f"no {CUT_MODEL} gate on net {CUT_NET} found to move")
    if len(holders) > 1:
        raise MeasureError("lvt gates on v1 in more than one subcircuit: "
                           + ", ".join(name for name, _, _ in holders))
    name, body, moved = holders[0]
    if LOAD_NET in {node for line in cells[name]["body"] for node in line.lower().split()}:
        raise MeasureError(f"net {LOAD_NET} already exists in {name}")
    cells[name]["body"] = body + [f"vcut {LOAD_NET} {CUT_NET} dc 0 ac {{acv}}",
                                  f"icut 0 {CUT_NET} dc 0 ac {{aci}}"]

    text = list(outside)
    for cell_name, cell in cells.items():
        text.append(f".subckt {cell_name} {' '.join(cell['ports'])}")
        text += cell["body"]
        text.append(f".ends {cell_name}")
    return "\n".join(text) + "\n", name, moved, find_path(cells, TOP, name) if name != TOP else []


# DECK

DECK = """adfbamp loop cut at the stage-2 gate, {kind} injection
.options num_threads=1
.include {header}
.include {netlist}
.param acv={acv} aci={aci} heavy={heavy}

vdd vdd 0 {{vdd}}
vsrc src 0 0.9
rsrc src inp 10k
eheavy hdrive 0 vdd 0 {{heavy}}
rheavy hdrive heavy 1k
vinj inn out dc 0 ac 0
xdut vdd 0 inp inn out heavy adfbamp
.include {nodeset}
cl out 0 {cload}

.control
op
let out_dc_mv = 1000*(v(out) - v(inp))
echo "out_dc_mv = $&out_dc_mv"
if abs(out_dc_mv) > 20
  echo "error: operating point is not the buffer's"
  quit 1
end
ac dec {points} 10m 1G
let vy = v({y})
let vx = vy - {acv}
let iy = -i({source})
set wr_singlescale
set wr_vecnames
wrdata {table} vx vy iy
{proof}quit 0
.endc
.end
"""


# The range proof: the main loop through vinj, with the cut's source off, with heavy
# as given and then with heavy low
PROOF = """alter @{source}[acmag] = 0
alter @vinj[acmag] = 1
ac dec 20 10m 100Meg
let t = -v(out)/v(inn)
wrdata local_loop.txt t
alter @eheavy[gain] = 0
ac dec 20 10m 100Meg
let t = -v(out)/v(inn)
wrdata local_loop_low.txt t
"""


def simulate(folder, header, netlist, path, cload, points, heavy="0", proof=False):
    hierarchy = ".".join(["xdut"] + path)
    # The driver side is found from the load side less the injected voltage, because v1 is
    # a port of the subcircuit and its node name belongs to the level above.
    names = {"y": f"{hierarchy}.{LOAD_NET}",
             "source": f"v.{hierarchy}.vcut"}
    tables = {}
    for kind, acv, aci in (("voltage", 1, 0), ("current", 0, 1)):
        table = folder / f"local_{kind}.txt"
        if table.exists():
            table.unlink()
        extra = PROOF.format(source=names["source"]) if proof and kind == "voltage" else ""
        deck = DECK.format(kind=kind, header=header, netlist=netlist, nodeset=NODESET, acv=acv, aci=aci,
                           cload=cload, points=points, heavy=heavy, table=table.name,
                           proof=extra, **names)
        text = run_ngspice(folder, f"local_{kind}", deck)
        for line in text.splitlines():
            if line.startswith("out_dc_mv = "):
                print(f"out_dc_mv_{kind} = {line.split('=')[1].strip()}")
        tables[kind] = read_table(table, "frequency", complex_=["vx", "vy", "iy"])
    return tables


# LOOP GAIN

def combine(voltage, current):
    """Return ratio of the whole loop from a voltage and a current injection (Middlebrook)."""
    if voltage["frequency"].shape != current["frequency"].shape or \
            not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-9):
        raise MeasureError("local: the two injections have different frequencies")
    # Voltage run: vcut sits between the driver side x and the load side y.
    tv = -voltage["vx"] / voltage["vy"]
    # Current run: 1 A into x, so the driver delivers iy - 1 and the load takes iy.
    ti = -(current["iy"] - 1) / current["iy"]
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, gain):
    """Phase margins at every unity crossing, gain margins and gain-reduction margins."""
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("local: |T| is exactly zero at some frequency")
    db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"local: phase at {frequency[0]:.3g} Hz is {phase[0]:.1f} deg, not near 0")
    log_frequency = np.log10(frequency)

    segments, fractions = level_crossings(db, 0.0)
    if segments.size == 0:
        raise MeasureError("local: |T| never crosses 1 in the sweep")
    unity = [(10 ** f, (p + 360) % 360 - 180) for f, p in
             zip(along(log_frequency, segments, fractions), along(phase, segments, fractions))]

    lowest = math.floor((phase.min() + 180) / 360)
    highest = math.ceil((phase.max() + 180) / 360)
    below, above = [], []
    for level in -180 + 360 * np.arange(lowest, highest + 1):
        at, part = level_crossings(phase, level)
        for f, d in zip(along(log_frequency, at, part), along(db, at, part)):
            (below if d < 0 else above).append((10 ** f, d))
    if not below:
        raise MeasureError("local: the phase never reaches -180 deg where |T| is below 1, "
                           "so the gain margin is not decided by this sweep")
    return unity, sorted(below), sorted(above)


def figures(frequency, gain):
    unity, below, above = margins(frequency, gain)
    worst_pm = min(unity, key=lambda item: item[1])
    worst_gm = min(below, key=lambda item: -item[1])
    result = [("pm_deg", worst_pm[1]),
              ("pm_at_khz", worst_pm[0] / 1e3),
              ("gain_margin_db", -worst_gm[1]),
              ("gm_at_khz", worst_gm[0] / 1e3),
              ("crossings", len(unity))]
    for number, (f, pm) in enumerate(unity, start=1):
        result += [(f"crossing_{number}_khz", f / 1e3), (f"crossing_{number}_pm_deg", pm)]
    if above:
        dip = min(above, key=lambda item: item[1])
        result += [("dips", len(above)), ("gain_reduction_db", dip[1]),
                   ("gain_reduction_at_khz", dip[0] / 1e3)]
    else:
        result.append(("dips", 0))
    return result


def write_loop(path, frequency, gain):
    lines = [f" {'frequency':<24}{'t':<24}{'t':<24}"]
    lines += [f" {f:<24.15e}{g.real:<24.15e}{g.imag:<24.15e}" for f, g in zip(frequency, gain)]
    Path(path).write_text("\n".join(lines) + "\n")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain with every loop cut at the stage-2 gate.")
    parser.add_argument("--points", type=int, default=40, help="AC points a decade")
    parser.add_argument("--proof", type=float,
                        help="refuse unless the main loop's UGB is at most this share of its UGB "
                             "with heavy low")
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = Path(environment("SIGNOFF_NETLIST"))
        cload = environment("SIGNOFF_CLOAD")
        heavy = os.environ.get("SIGNOFF_HEAVY", "0")
        try:
            parents = [path.read_text() for path in PARENTS]
            source = netlist.read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {error.filename}: {error.strerror}")
        text, holder, moved, path = cut_netlist(source, parents)
        edited = folder / "local_cells.spice"
        edited.write_text(text)
        print(f"moved_gates = {moved}")
        print(f"cut in {holder} at xdut.{'.'.join(path)}", file=sys.stderr)

        for name in ("local_loop.txt", "local_loop_low.txt"):
            (folder / name).unlink(missing_ok=True)
        tables = simulate(folder, header, edited.name, path, cload, args.points, heavy,
                          args.proof is not None)
        frequency = tables["voltage"]["frequency"]
        gain = combine(tables["voltage"], tables["current"])
        write_loop(folder / "local.txt", frequency, gain)
        values = figures(frequency, gain)
        if args.proof is not None:
            values += range_proof(str(folder / "local_loop.txt"), str(folder / "local_loop_low.txt"),
                                  args.proof, "local")
    except RangeNotShown as refusal:
        print(f"local.py: {refusal}", file=sys.stderr)
        values = refusal.figures
    except MeasureError as error:
        print(f"local.py: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {float(value):.6g}")
    return 0
