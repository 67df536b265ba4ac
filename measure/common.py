import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, real=(), complex_=(), minimum_points=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector has two columns (real, imaginary) under the same name.
    Names are matched without regard to case.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = [name.lower() for name in lines[0][1]]

    # group repeated names into vectors
    vectors = {}
    index = 0
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if name in vectors:
            raise MeasureError(f"{path}: column {name!r} appears twice")
        vectors[name] = (index, width)
        index += width

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header names {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < minimum_points:
        raise MeasureError(f"{path}: {len(rows)} points, at least {minimum_points} needed")
    table = np.array(rows)

    columns = {}
    for name, wanted_width in [(name, 1) for name in real] + [(name, 2) for name in complex_]:
        if name not in vectors:
            raise MeasureError(f"{path}: no column {name!r} (header: {' '.join(header)})")
        index, width = vectors[name]
        if width != wanted_width:
            kind = "real" if wanted_width == 1 else "complex"
            raise MeasureError(f"{path}: column {name!r} must be {kind}")
        columns[name] = table[:, index] if width == 1 else table[:, index] + 1j * table[:, index + 1]
    return columns


def distinct(path, values, name):
    """Mask that drops repeated points of a rising scale, keeping the last."""
    steps = np.diff(values)
    if np.any(steps < 0.0):
        raise MeasureError(f"{path}: {name} goes backwards")
    return np.append(steps > 0.0, True)


def run_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: not a folder")
    return folder


def parser(name, description):
    result = argparse.ArgumentParser(prog=f"python3 -m measure.{name}", description=description)
    result.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    return result


def run(name, argument_parser, measure, arguments=None):
    """Parse, measure and print name = number lines, or fail with one error line."""
    try:
        options = argument_parser.parse_args(arguments)
    except SystemExit as exit:
        return exit.code
    try:
        figures = measure(run_folder(options.dir), options)
        for figure, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{figure} is not finite")
    except MeasureError as error:
        print(f"measure.{name}: error: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
