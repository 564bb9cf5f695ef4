"""Readers for ngspice wrdata files and printed figures."""

import math
import re
from pathlib import Path

import numpy as np

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()#:@-]*)\s*=\s*(\S+)\s*$")


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"{path}: file is empty")
    return path, text


def number(token, where):
    """A finite float from one printed token, or a ValueError that says where it was."""
    try:
        value = float(token)
    except ValueError:
        raise ValueError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: value is {token}")
    return value


def read_wrdata(path, names=None, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by lowercase vector name, the
    scale column included. When names is given, the vectors after the
    scale must be exactly those, in that order (case-insensitive, as in
    ngspice).
    """
    path, text = _read_text(path)
    lines = [line for line in text.splitlines() if line.strip()]

    header = [name.lower() for name in lines[0].split()]
    if header[0] != scale.lower():
        raise ValueError(
            f"{path}: header starts with '{lines[0].split()[0]}', expected "
            f"'{scale}' (write with wr_vecnames and wr_singlescale set)")
    if header.count(header[0]) > 1:
        raise ValueError(
            f"{path}: several '{header[0]}' columns (set wr_singlescale)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated vector names in the header")
    if names is not None:
        wanted = [name.lower() for name in names]
        if header[1:] != wanted:
            raise ValueError(
                f"{path}: header vectors {header[1:]} do not match {wanted}")
    table = _data_rows(path, lines, len(header))
    return {name: table[:, column].copy() for column, name in enumerate(header)}


def _data_rows(path, lines, width):
    """The numbers of every line after the header, width columns each."""
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data rows")
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        where = f"{path} line {line_number}"
        if len(tokens) != width:
            raise ValueError(f"{where}: {len(tokens)} columns, header has {width}")
        rows.append([number(token, where) for token in tokens])
    return np.array(rows)


def read_figures(path, names=None):
    """Collect 'name = number' lines of an ngspice log or stdout.

    Lines with anything else after the '=' (such as ngspice's own
    'TEMP = 27 and TNOM = 27') are skipped. A single token that is not
    a finite number, a name printed twice, or one of names missing is
    an error.
    """
    path, text = _read_text(path)
    return parse_figures(text, names, source=str(path))


def parse_figures(text, names=None, source="text"):
    figures = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, token = match.groups()
        where = f"{source} line {line_number}"
        value = number(token, where)
        if name in figures:
            raise ValueError(f"{where}: '{name}' printed twice")
        figures[name] = value

    missing = [name for name in names or [] if name not in figures]
    if missing:
        raise ValueError(f"{source}: no figure for {', '.join(missing)}")
    return figures


def defined_subcircuits(path):
    """Names of the subcircuits that a netlist file defines, lower-cased."""
    _, text = _read_text(path)
    names = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def schematic_includes(netlist, cells, folder):
    """.include lines for the cells whose subcircuit the netlist does not define.

    signoff's netlist holds only the blocks that a configuration lists, so a
    bench adds the schematics of the rest from folder/CELL.sp.
    """
    defined = defined_subcircuits(netlist)
    return "".join(f".include {Path(folder) / cell}.sp\n" for cell in cells
                   if cell.lower() not in defined)


def read_ac_wrdata(path, names):
    """Read an AC wrdata file (wr_singlescale, wr_vecnames) of complex vectors.

    ngspice writes each vector as a real and an imaginary column under the same name.
    Returns the frequencies and a dict of complex arrays keyed by lower-case name.
    """
    path, text = _read_text(path)
    lines = [line for line in text.splitlines() if line.strip()]
    header = [name.lower() for name in lines[0].split()]
    wanted = [name.lower() for name in names]
    expected = ["frequency"] + [name for name in wanted for _ in range(2)]
    if header != expected:
        raise ValueError(f"{path}: header {header} does not match {expected}")
    table = _data_rows(path, lines, len(header))
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and increasing")
    vectors = {name: table[:, 1 + 2 * i] + 1j * table[:, 2 + 2 * i]
               for i, name in enumerate(wanted)}
    return frequency, vectors
