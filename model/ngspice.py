import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
MEASURE_TAIL = re.compile(r"(\s+\w+=\s*\S+)*\s*")


def is_number(word):
    return NUMBER.fullmatch(word) is not None


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return path.read_text(errors="replace")


def read_table(path, names):
    """Named columns of a wrdata table (wr_vecnames header, then one row of numbers per point).

    Extra columns, such as the sweep scale of a DC run, are read and dropped.
    """
    lines = [(number, line.split()) for number, line in enumerate(read_text(path).splitlines(), 1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header_line, header = lines[0]
    if any(is_number(word) for word in header):
        raise ValueError(f"{path}: line {header_line} is not a header of names: {' '.join(header)!r}")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column names in {' '.join(header)!r}")
    for name in names:
        if name not in header:
            raise ValueError(f"{path}: no column {name!r} in {' '.join(header)!r}")
    if len(lines) < 3:
        raise ValueError(f"{path}: {len(lines) - 1} rows of numbers, at least 2 needed")

    data = np.empty((len(lines) - 1, len(header)))
    for row, (number, words) in enumerate(lines[1:]):
        if len(words) != len(header):
            raise ValueError(f"{path}: line {number} has {len(words)} values, not {len(header)}")
        for column, word in enumerate(words):
            if not is_number(word):
                raise ValueError(f"{path}: line {number}: {word!r} is not a number")
            data[row, column] = float(word)
    return {name: data[:, header.index(name)] for name in names}


def read_figures(path, names):
    """Values of 'name = number' lines in an ngspice log, for each of names.

    A name that is missing, printed with something other than a number, or printed twice
    with different values is an error. Pairs such as trig= and targ= that .meas prints after
    the number are dropped.
    """
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, word, tail = match.groups()
        if not is_number(word) or not MEASURE_TAIL.fullmatch(tail):
            raise ValueError(f"{path}: line {number}: {name} = {(word + tail).strip()!r} is not a number")
        value = float(word)
        if name in found and found[name] != value:
            raise ValueError(f"{path}: {name} printed twice, {found[name]!r} and {value!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no line for {', '.join(missing)}")
    return found
