import argparse
import re
import sys
import tomllib
from pathlib import Path

from adfbamp_sim import ROOT

MARKERS = {"md": ("<!-- results: written by doc/results.py, do not edit by hand -->", "<!-- end of results -->"),
           "rst": (".. results: written by doc/results.py, do not edit by hand", ".. end of results")}
START, END = MARKERS["md"]
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
GROUPS = [("light", "Light range, heavy low:"), ("heavy", "Heavy range, heavy high:"),
          ("project", "Rows of the project, both ranges:")]


class ResultsError(Exception):
    pass


def spec_rows(config):
    """Each [[spec]] row of a configuration and its includes, with the file that holds it."""
    config = Path(config)
    if not config.is_file():
        raise ResultsError(f"no configuration {config}")
    rows = []
    seen = set()

    def read(path, own):
        if path in seen:
            return
        seen.add(path)
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read((config.parent.parent / name).resolve(), False)
        for row in data.get("spec", []):
            rows.append({"name": row["name"], "about": row.get("about", row["name"]),
                         "stretch": bool(row.get("stretch", False)), "own": own})

    read(config.resolve(), True)
    return rows


def read_table(path):
    """The rows of a spec/table.md that signoff writes, keyed by their words."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")] if lines else []
    if header != COLUMNS:
        raise ResultsError(f"{path}: header is {header}, not {COLUMNS}")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(COLUMNS) or not line.startswith("|"):
            raise ResultsError(f"{path}: cannot read line '{line}'")
        entry = dict(zip(COLUMNS, cells))
        if entry["Row"] in table:
            raise ResultsError(f"{path}: two rows read '{entry['Row']}'")
        table[entry["Row"]] = entry
    return table


def group(row):
    if row["own"]:
        return "project"
    return "heavy" if row["name"].startswith("heavy_") else "light"


def tables(config, table_path):
    rows = spec_rows(config)
    table = read_table(table_path)
    known = {row["about"] for row in rows}
    unknown = sorted(set(table) - known)
    if unknown:
        raise ResultsError(f"{table_path}: rows that the configuration does not hold: {unknown}")
    missing = [row["name"] for row in rows if row["about"] not in table]
    if missing:
        raise ResultsError(f"{table_path}: the run judged no figure for {missing}")
    return {key: [(row, table[row["about"]]) for row in rows if group(row) == key] for key, _ in GROUPS}


def markdown(groups, run):
    start, end = MARKERS["md"]
    text = [start, "", f"Every figure below comes from {run}.", ""]
    for key, title in GROUPS:
        text += [title, "", "| Row | Name | Limit | Worst | Where | Status |", "|---|---|---|---|---|---|"]
        text += ["| " + " | ".join(cells(row, entry)) + " |" for row, entry in groups[key]]
        text.append("")
    return "\n".join(text + [end])


def restructured(groups, run):
    start, end = MARKERS["rst"]
    text = [start, "", f"Every figure below comes from {run}.", ""]
    for key, title in GROUPS:
        text += [title, "", ".. list-table::", "   :header-rows: 1", ""]
        for index, line in enumerate([["Row", "Name", "Limit", "Worst", "Where", "Status"]] +
                                     [cells(row, entry) for row, entry in groups[key]]):
            text += [f"   * - {line[0]}"] + [f"     - {cell}" for cell in line[1:]]
        text.append("")
    return "\n".join(text + [end])


def cells(row, entry):
    worst = f"{entry['Worst']} {entry['Unit']}".strip()
    status = entry["Status"]
    if row["stretch"] and "stretch" not in status:
        status += " (stretch)"
    return [row["about"], row["name"], entry["Limit"], worst, entry["Where"], status]


def replace(document, block, style="md"):
    start, end = MARKERS[style]
    text = Path(document).read_text()
    pattern = re.compile(re.escape(start) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise ResultsError(f"{document} must hold the results markers exactly once")
    Path(document).write_text(pattern.sub(lambda _: block, text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the run's results tables into the README")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "adfbamp.toml"))
    parser.add_argument("--table", default=str(ROOT / "build" / "signoff" / "adfbamp" / "spec" / "table.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--run", required=True, help="the words that name the run, e.g. 'run A, ... at commit X'")
    args = parser.parse_args(argv)
    try:
        groups = tables(args.config, args.table)
        replace(args.readme, markdown(groups, args.run), "md")
        replace(args.datasheet, restructured(groups, args.run), "rst")
    except (ResultsError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    return 0
