import math
import os
import re
import subprocess

import numpy as np


class SpiceError(Exception):
    pass


# ENVIRONMENT

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set")
    return value


# NGSPICE

def run_ngspice(folder, name, deck, timeout=600):
    """Write deck to folder/name.sp, run it in batch mode and return its log."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice timed out on {path.name}")
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise SpiceError(f"ngspice failed on {path.name}, see {log}")
    return text


# NETLISTS

def logical_lines(text):
    """Join SPICE continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SpiceError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(lines, outside=None):
    """Map each subcircuit name to its ports and body lines; other lines go to outside."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SpiceError(f"nested .subckt {words[1]} inside {current}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = {"ports": ports, "body": []}
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current]["body"].append(line)
        elif outside is not None:
            outside.append(line)
    if current is not None:
        raise SpiceError(f"subcircuit {current} has no .ends")
    return found


def instance_master(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower(), [node.lower() for node in names[:-1]]


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise SpiceError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# DATA FILES

def read_table(path, scale, real=(), complex_=(), min_rows=2):
    """Read one ngspice wrdata table and return its columns by vector name."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}")

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SpiceError(f"{path} is empty")

    header = lines[0].split()
    if not header or header[0] != scale:
        raise SpiceError(f"{path}: header must start with '{scale}', found '{lines[0].strip()[:40]}'")

    columns = {}
    for name in real:
        where = [i for i, field in enumerate(header) if field == name]
        if len(where) != 1:
            raise SpiceError(f"{path}: expected one real column '{name}', found {len(where)}")
        columns[name] = where
    for name in complex_:
        where = [i for i, field in enumerate(header) if field == name]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise SpiceError(f"{path}: expected a complex vector '{name}' (two adjacent columns), "
                               f"found {len(where)} column(s)")
        columns[name] = where

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: non-numeric field in '{line.strip()[:60]}'")
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if len(rows) < min_rows:
        raise SpiceError(f"{path}: {len(rows)} data rows, need at least {min_rows}")

    table = np.array(rows)
    data = {scale: table[:, 0]}
    for name in real:
        data[name] = table[:, columns[name][0]]
    for name in complex_:
        first, second = columns[name]
        data[name] = table[:, first] + 1j * table[:, second]

    steps = np.diff(data[scale])
    if scale == "frequency":
        if data[scale][0] <= 0 or np.any(steps <= 0):
            raise SpiceError(f"{path}: frequency must be positive and strictly increasing")
    elif len(rows) > 1 and (np.any(steps < 0) or data[scale][-1] <= data[scale][0]):
        raise SpiceError(f"{path}: {scale} must be increasing")
    return data
