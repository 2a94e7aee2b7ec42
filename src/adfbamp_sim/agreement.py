import argparse
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LOADS = {"light": ["80p", "120p", "330p"], "heavy": ["330p", "1n"]}
BENCHES = {"light": "model", "heavy": "model_heavy"}


class AgreementError(Exception):
    pass


def printed(path):
    """The 'name = number' lines of a bench's log."""
    if not path.is_file():
        raise AgreementError(f"no log {path}; run 'make model-params'")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise AgreementError(f"{path}: {match.group(1)} is not a number: {match.group(2)}")
    return values


def run_log(runs, name, corner):
    """The log of one corner's run; a row's settings may extend the folder's name."""
    bench = BENCHES[name]
    folders = sorted((Path(runs) / name / "spec" / bench).glob(f"{corner}*"))
    folders = [folder for folder in folders if re.fullmatch(rf"{corner}(_cload_.*)?", folder.name)]
    if len(folders) != 1:
        raise AgreementError(f"{len(folders)} run folders of {bench} at {corner} under {runs}")
    return folders[0] / "command.log"


def rows(runs):
    table = []
    for name, loads in LOADS.items():
        for corner in CORNERS:
            values = printed(run_log(runs, name, corner))
            for load in loads:
                keys = [f"{kind}_{load}" for kind in ("ugb_model_khz", "ugb_transistor_khz",
                                                     "pm_model_deg", "pm_transistor_deg")]
                missing = [key for key in keys if key not in values]
                if missing:
                    raise AgreementError(f"{name} at {corner}: no {', '.join(missing)}")
                model, transistor, model_pm, transistor_pm = (values[key] for key in keys)
                table.append((name, corner, load, model, transistor,
                              100 * (model - transistor) / transistor, model_pm, transistor_pm))
    return table


def settling(runs):
    """Each range and corner's settling of the 200 mV step at its row's load, model
    against transistors: (range, corner, model us, transistor us, difference %)."""
    table = []
    for name in LOADS:
        for corner in CORNERS:
            values = printed(run_log(runs, name, corner))
            keys = ["settle_model_us", "settle_transistor_us"]
            missing = [key for key in keys if key not in values]
            if missing:
                raise AgreementError(f"{name} at {corner}: no {', '.join(missing)}")
            model, transistor = (values[key] for key in keys)
            if transistor <= 0:
                raise AgreementError(f"{name} at {corner}: the transistors settle in {transistor} us")
            table.append((name, corner, model, transistor, 100 * (model - transistor) / transistor))
    return table


def write(path, table, source, settle=None):
    lines = [f".. Written by model/agreement.py from {source}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = ["Range", "Corner", "Load", "Model UGB", "Transistors UGB", "Difference",
              "Model PM", "Transistors PM"]
    lines.append("   * - " + "\n     - ".join(header))
    for name, corner, load, model, transistor, error, model_pm, transistor_pm in table:
        cells = [name, corner, load.replace("p", " pF").replace("1n", "1 nF"),
                 f"{model:.1f} kHz", f"{transistor:.1f} kHz", f"{error:+.2f}%",
                 f"{model_pm:.1f} deg", f"{transistor_pm:.1f} deg"]
        lines.append("   * - " + "\n     - ".join(cells))
    if settle is not None:
        lines += ["", "Settling of the 200 mV step to 0.1% at the row's load (100 pF light, 1 nF heavy):",
                  "", ".. list-table::", "   :header-rows: 1", ""]
        lines.append("   * - " + "\n     - ".join(["Range", "Corner", "Model", "Transistors",
                                                    "Difference"]))
        for name, corner, model, transistor, error in settle:
            cells = [name, corner, f"{model:.2f} us", f"{transistor:.2f} us", f"{error:+.1f}%"]
            lines.append("   * - " + "\n     - ".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model against the transistors at every "
                                                 "corner and load, as a table for the datasheet.")
    parser.add_argument("--runs", required=True,
                        help="folder holding the model runs in light/ and heavy/")
    parser.add_argument("--out", required=True, help="reStructuredText table to write")
    parser.add_argument("--source", default="the runs of make model-params",
                        help="what made the runs, for the table's comment")
    args = parser.parse_args(argv)
    try:
        table = rows(args.runs)
        settle = settling(args.runs)
    except AgreementError as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1
    write(args.out, table, args.source, settle)
    worst = max(table, key=lambda row: abs(row[5]))
    print(f"agreement.py: {len(table)} rows; the largest difference is {worst[5]:+.2f}% "
          f"({worst[0]}, {worst[1]}, {worst[2]})")
    for name, corner, model, transistor, error in settle:
        if corner == "tt":
            print(f"agreement.py: {name} range settles in {model:.2f} us in the model and "
                  f"{transistor:.2f} us in the transistors at tt ({error:+.1f}%)")
    return 0
