import argparse
import sys
from pathlib import Path

from adfbamp_sim import ROOT, extract, verilator
from adfbamp_sim.measure import loop_figures, step_edges
from adfbamp_sim.spice_io import SpiceError, environment, read_table, run_ngspice

LOOP_DECK = ROOT / "benches" / "loop.sp"
STEP_DECK = ROOT / "benches" / "step.sp"

# The step bench's input: 0.8 to 1.0 to 0.8 V with 1 us edges
STEP_POINTS = [(0, 0.8), (40e-6, 0.8), (41e-6, 1.0), (80e-6, 1.0), (81e-6, 0.8)]
STEP_EDGES = [40e-6, 80e-6]
STEP_STOP = 120e-6
STEP_SIZE = 0.2
STEP_BAND = 1e-3


class BenchError(Exception):
    pass


# TRANSISTORS

def bench_deck(path, header, netlist, cells):
    """A bench deck of the project with its cell includes replaced by this run's netlist."""
    lines = Path(path).read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include $root/cells/")]
    if len(kept) == len(lines):
        raise BenchError(f"{path.name} includes no project cell")
    includes = [f".include {header}", f".include {netlist}", extract.parent_includes(cells)]
    return "\n".join(kept[:1] + includes + kept[1:]) + "\n"


def run_deck(folder, name, deck, table):
    (folder / table).unlink(missing_ok=True)
    try:
        text = run_ngspice(folder, name, deck)
    except SpiceError as error:
        raise BenchError(str(error))
    for line in text.splitlines():
        if line.startswith("out_dc_mv = "):
            print(f"transistor_out_dc_mv = {line.split('=')[1].strip()}")
    return folder / table


def transistor_loop(folder, header, netlist, cells):
    table = run_deck(folder, "model_loop", bench_deck(LOOP_DECK, header, netlist, cells), "loop.txt")
    data = read_table(table, "frequency", complex_=["t"])
    figures = dict(loop_figures(data["frequency"], data["t"]))
    return figures["ugb_khz"] * 1e3, figures["pm_deg"]


def transistor_settling(folder, header, netlist, cells):
    table = run_deck(folder, "model_step", bench_deck(STEP_DECK, header, netlist, cells), "step.txt")
    data = read_table(table, "time", real=["vin", "out"])
    edges = step_edges(data["time"], data["vin"], data["out"], STEP_EDGES, STEP_STOP, STEP_SIZE,
                       STEP_BAND)
    return max(edge["settle"] for edge in edges)


# MODEL

def model_figures(folder, params, values):
    binary = verilator.build(folder / "verilator")
    guess = values["a0"] * values["fp1"]
    unity, margin = verilator.crossing(binary, params, guess / 4, guess * 4, folder=folder / "runs")
    time, inp, out = verilator.pwl_run(binary, params, STEP_POINTS, STEP_STOP, every=10,
                                       folder=folder / "runs")
    edges = step_edges(time, inp, out, STEP_EDGES, STEP_STOP, STEP_SIZE, STEP_BAND)
    return unity, margin, max(edge["settle"] for edge in edges)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="The real-number model against the transistors.")
    parser.add_argument("--cload", type=float, default=100e-12, help="load, F")
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))

        values, notes, source, _ = extract.extract(folder, header, netlist, corner, vdd, 0.9,
                                                   args.cload)
        params = folder / "adfbamp_params.txt"
        extract.write_parameters(params, values, notes, corner, source)
        cells = extract.subcircuits(netlist.read_text())

        transistor_ugb, transistor_pm = transistor_loop(folder, header, netlist, cells)
        transistor_settle = transistor_settling(folder, header, netlist, cells)
        model_ugb, model_pm, model_settle = model_figures(folder, params, values)
    except (BenchError, SpiceError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    figures = [("ugb_error_pct", 100 * abs(model_ugb - transistor_ugb) / transistor_ugb),
               ("ugb_model_khz", model_ugb / 1e3),
               ("ugb_transistor_khz", transistor_ugb / 1e3),
               ("ugb_network_khz", notes["ugb"] / 1e3),
               ("pm_error_deg", abs(model_pm - transistor_pm)),
               ("pm_model_deg", model_pm),
               ("pm_transistor_deg", transistor_pm),
               ("settle_error_pct", 100 * abs(model_settle - transistor_settle) / transistor_settle),
               ("settle_model_us", model_settle * 1e6),
               ("settle_transistor_us", transistor_settle * 1e6)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
