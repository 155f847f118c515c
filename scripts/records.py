# Readers of ngspice records
import argparse
import math
import os
import re

import numpy

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NON_FINITE = ("nan", "-nan", "+nan", "inf", "-inf", "+inf", "infinity", "-infinity")


class RecordError(Exception):
    """A record that is missing, garbled or not the one asked for."""


def lines_of(path):
    """Non-blank lines of a file as (line number, fields)."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing file")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty file")
    return lines


# a SPICE number with its scale suffix, as netlists write sizes: 0.38p, 4.38u, 2meg
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(text):
    """A SPICE number with its scale suffix, as a float."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise RecordError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)


# the blocks that may run from their drawings, in the order a view names them
DRAWN = ("tia_out", "tia_fb", "tia_inp")


def cells_view(folder):
    """Which drawn blocks one run simulated from their extraction and which from their
    schematics, read from the comments that signoff writes above each subcircuit in the run's
    cells.spice; tia_out must be there."""
    path = os.path.join(folder, "cells.spice")
    lines = [" ".join(fields) for _, fields in lines_of(path)]
    extracted, schematic = [], []
    for name in DRAWN:
        start = next((index for index, line in enumerate(lines)
                      if line.lower().startswith(f".subckt {name} ")), None)
        if start is None:
            if name == "tia_out":
                raise RecordError(f"{path}: no subcircuit tia_out")
            continue
        # the comment lines right above the subcircuit
        above, index = [], start - 1
        while index >= 0 and lines[index].startswith("*"):
            above.append(lines[index].lower())
            index -= 1
        drawn = any(line.startswith(f"* {name}, extracted") for line in above)
        (extracted if drawn else schematic).append(name)
    parts = [f"{', '.join(extracted)} extracted"] if extracted else []
    parts += [f"{', '.join(schematic)} schematic"] if schematic else []
    return "; ".join(parts)


def number(path, line_number, text):
    """One finite number as ngspice prints it."""
    if text.lower() in NON_FINITE:
        raise RecordError(f"{path}:{line_number}: non-finite number {text!r}")
    if not NUMBER.fullmatch(text):
        raise RecordError(f"{path}:{line_number}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise RecordError(f"{path}:{line_number}: non-finite number {text!r}")
    return value


def read_table(path, names):
    """Columns of a wrdata record (wr_singlescale, wr_vecnames) whose header is exactly names."""
    (_, header), *rows = lines_of(path)
    # check header
    if header != list(names):
        raise RecordError(f"{path}: columns {' '.join(header)!r}, expected {' '.join(names)!r}")
    if not rows:
        raise RecordError(f"{path}: empty record, header only")
    # parse rows
    table = []
    for line_number, fields in rows:
        if len(fields) != len(names):
            raise RecordError(f"{path}:{line_number}: {len(fields)} columns, expected {len(names)}")
        table.append([number(path, line_number, field) for field in fields])
    return numpy.array(table).T


def read_prints(path, names):
    """Values of a 'print a b > FILE' record holding exactly the names asked for."""
    values = {}
    for line_number, fields in lines_of(path):
        # parse name = number
        if len(fields) != 3 or fields[1] != "=":
            raise RecordError(f"{path}:{line_number}: not a 'name = number' line: {' '.join(fields)!r}")
        name, _, text = fields
        if name in values:
            raise RecordError(f"{path}:{line_number}: {name} given twice")
        values[name] = number(path, line_number, text)
    # check names
    if sorted(values) != sorted(names):
        raise RecordError(f"{path}: holds {' '.join(values)!r}, expected {' '.join(names)!r}")
    return values


def complex_columns(path, names):
    """Frequency and complex columns of an ac wrdata record, a real and an imaginary column per vector."""
    header = ["frequency"] + [name for name in names for _ in range(2)]
    table = read_table(path, header)
    return table[0], [table[1 + 2 * k] + 1j * table[2 + 2 * k] for k in range(len(names))]


def run_folder(description):
    """The folder of a post script's records: --dir, or $SIGNOFF_DIR where signoff runs it."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the records (default $SIGNOFF_DIR)")
    folder = parser.parse_args().dir
    if not folder:
        parser.error("no --dir given and SIGNOFF_DIR is not set")
    return folder


def print_figures(figures):
    """Each figure as signoff reads it, name = number."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
