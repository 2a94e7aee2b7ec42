import argparse
import os
import re
import sys
from pathlib import Path

from adfbamp_sim import ROOT, extract, verilator
from adfbamp_sim.measure import loop_figures, step_edges
from adfbamp_sim.spice_io import SpiceError, environment, read_table, run_ngspice, spice_number

LOOP_DECK = ROOT / "benches" / "loop.sp"
STEP_DECK = ROOT / "benches" / "step.sp"

# Loads at which the model and the transistors are set side by side, a range each
LOADS = {0: (80e-12, 120e-12, 330e-12), 1: (330e-12, 1e-9)}
ROW_LOAD = {0: 100e-12, 1: 1e-9}
NAMES = ("light", "heavy")

# The model's two ranges must differ at the row's load as the transistors' do
PROOF = 0.75

# The step bench's input: 0.8 to 1.0 to 0.8 V with 1 us edges
STEP_POINTS = [(0, 0.8), (40e-6, 0.8), (41e-6, 1.0), (80e-6, 1.0), (81e-6, 0.8)]
STEP_EDGES = [40e-6, 80e-6]
STEP_STOP = 120e-6
STEP_SIZE = 0.2
STEP_BAND = 1e-3

# The model's crossing is searched about the transistors' own
BRACKET = 3


class BenchError(Exception):
    pass


# TRANSISTORS

def bench_deck(path, header, netlist, cells, heavy, cload):
    """A bench deck of the project with this run's netlist, range and load."""
    lines = Path(path).read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include $root/cells/")]
    if len(kept) == len(lines):
        raise BenchError(f"{path.name} includes no project cell")
    settings = [k for k, line in enumerate(kept) if re.match(r"\.param\s+heavy=\S+\s+cload=\S+", line)]
    if len(settings) != 1:
        raise BenchError(f"{path.name} has no single '.param heavy=... cload=...' line")
    # The deck's other parameters on the line (a DC load) keep their values.
    kept[settings[0]] = re.sub(r"^\.param\s+heavy=\S+\s+cload=\S+",
                               f".param heavy={heavy} cload={cload!r}", kept[settings[0]])
    # signoff fills in $ROOT in the decks it runs; here the project's other
    # includes (the operating point's starting guesses) take the checkout's path.
    kept = [re.sub(r"^(\.include\s+)\$ROOT/", rf"\g<1>{ROOT.as_posix()}/", line, flags=re.I) for line in kept]
    unknown = [line for line in kept if "$ROOT" in line.upper()]
    if unknown:
        raise BenchError(f"{path.name} uses $ROOT outside an include: '{unknown[0]}'")
    includes = [f".include {header}", f".include {netlist}", extract.parent_includes(cells)]
    return "\n".join(kept[:1] + includes + kept[1:]) + "\n"


def source_resistance(path):
    """The resistance of the deck's source into inp, Ohm."""
    found = [line.split() for line in Path(path).read_text().splitlines()
             if re.match(r"r\w*\s+src\s+inp\s+\S+\s*$", line, flags=re.I)]
    if len(found) != 1:
        raise BenchError(f"{Path(path).name} has {len(found)} resistors from src to inp, expected one")
    value = spice_number(found[0][3])
    if not value > 0:
        raise BenchError(f"{Path(path).name}: the source resistance {found[0][3]} must be positive")
    return value


def run_deck(folder, name, deck, table):
    (folder / table).unlink(missing_ok=True)
    try:
        run_ngspice(folder, name, deck)
    except SpiceError as error:
        raise BenchError(str(error))
    return folder / table


def transistor_loop(folder, header, netlist, cells, heavy, cload):
    label = f"model_loop_{NAMES[heavy]}_{cload * 1e12:.0f}p"
    deck = bench_deck(LOOP_DECK, header, netlist, cells, heavy, cload)
    data = read_table(run_deck(folder, label, deck, "loop.txt"), "frequency", complex_=["t"])
    figures = dict(loop_figures(data["frequency"], data["t"]))
    return figures["ugb_khz"] * 1e3, figures["pm_deg"]


def transistor_settling(folder, header, netlist, cells, heavy, cload):
    label = f"model_step_{NAMES[heavy]}_{cload * 1e12:.0f}p"
    deck = bench_deck(STEP_DECK, header, netlist, cells, heavy, cload)
    data = read_table(run_deck(folder, label, deck, "step.txt"), "time", real=["vin", "out"])
    edges = step_edges(data["time"], data["vin"], data["out"], STEP_EDGES, STEP_STOP, STEP_SIZE,
                       STEP_BAND)
    return max(edge["settle"] for edge in edges)


# MODEL

def model_loop(binary, files, heavy, cload, near, folder):
    model = dict(files, cload=cload)
    return verilator.crossing(binary, model, near / BRACKET, near * BRACKET, heavy=heavy,
                              folder=folder)


def model_settling(binary, files, heavy, cload, folder):
    time, inp, out = verilator.pwl_run(binary, dict(files, cload=cload), STEP_POINTS, STEP_STOP,
                                       every=10, heavy=heavy, folder=folder)
    edges = step_edges(time, inp, out, STEP_EDGES, STEP_STOP, STEP_SIZE, STEP_BAND)
    return max(edge["settle"] for edge in edges)


def tag(cload):
    return "1n" if cload == 1e-9 else f"{cload * 1e12:.0f}p"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="The real-number model against the transistors.")
    parser.add_argument("--heavy", action="store_true",
                        help="judge the heavy range (default: the light range)")
    args = parser.parse_args(argv)
    heavy = int(args.heavy)
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        row_load = ROW_LOAD[heavy]
        if "SIGNOFF_CLOAD" in os.environ:
            row_load = spice_number(environment("SIGNOFF_CLOAD"))
        if "SIGNOFF_HEAVY" in os.environ and \
                int(float(environment("SIGNOFF_HEAVY"))) != heavy:
            raise BenchError(f"the row sets heavy = {environment('SIGNOFF_HEAVY')}, but this "
                             f"bench judges the {NAMES[heavy]} range")

        # One parameter file a range; the model needs both
        files = {}
        for level, name in enumerate(NAMES):
            (folder / name).mkdir(exist_ok=True)
            values, notes, source = extract.extract(folder / name, header, netlist, corner, vdd,
                                                    0.9, level)
            files[name] = folder / f"adfbamp_params_{name}.txt"
            extract.write_parameters(files[name], values, notes, corner, source)
        # The model stands for the transistors behind the step deck's own source.
        files["rsource"] = source_resistance(STEP_DECK)
        cells = extract.subcircuits(netlist.read_text())
        binary = verilator.build(folder / "verilator")
        runs = folder / "runs"

        figures = []
        loads = sorted(set(LOADS[heavy]) | {row_load})
        for cload in loads:
            transistor = transistor_loop(folder, header, netlist, cells, heavy, cload)
            model = model_loop(binary, files, heavy, cload, transistor[0], runs)
            if cload == row_load:
                unity = model[0]
                figures = [("ugb_error_pct", 100 * abs(model[0] - transistor[0]) / transistor[0]),
                           ("ugb_model_khz", model[0] / 1e3),
                           ("ugb_transistor_khz", transistor[0] / 1e3),
                           ("pm_error_deg", abs(model[1] - transistor[1])),
                           ("pm_model_deg", model[1]), ("pm_transistor_deg", transistor[1])] \
                    + figures
            if cload in LOADS[heavy]:
                figures += [(f"ugb_model_khz_{tag(cload)}", model[0] / 1e3),
                            (f"ugb_transistor_khz_{tag(cload)}", transistor[0] / 1e3),
                            (f"pm_model_deg_{tag(cload)}", model[1]),
                            (f"pm_transistor_deg_{tag(cload)}", transistor[1])]

        # The range change must show in the model at the row's load
        if heavy:
            other = model_loop(binary, files, 0, row_load, unity / PROOF, runs)[0]
            ratio = unity / other
            print(f"proof: the heavy range crosses at {unity / 1e3:.4g} kHz and the light range "
                  f"at {other / 1e3:.4g} kHz into {tag(row_load)}, a ratio of {ratio:.3f}")
            if ratio > PROOF:
                raise BenchError(f"the model's two ranges cross at {ratio:.3f} of each other "
                                 f"into {tag(row_load)}, above {PROOF}: the range change does "
                                 "not show, so no figure is given")
            figures.append(("range_ratio", ratio))

        transistor_settle = transistor_settling(folder, header, netlist, cells, heavy, row_load)
        model_settle = model_settling(binary, files, heavy, row_load, runs)
        figures += [("settle_error_pct",
                     100 * abs(model_settle - transistor_settle) / transistor_settle),
                    ("settle_model_us", model_settle * 1e6),
                    ("settle_transistor_us", transistor_settle * 1e6)]
    except (BenchError, SpiceError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
