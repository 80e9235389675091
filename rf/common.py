# ==============================================================================
# rf/common.py  --  figure output, failures and wrdata files
# ==============================================================================

import math
import sys

import numpy as np


class MeasurementError(Exception):
    """An input from which the measurement cannot be made."""


def plain(value):
    """A number in plain positional form, six significant digits."""
    return np.format_float_positional(value + 0.0, precision=6, unique=False, fractional=False, trim="-")


def report(figures, notes=()):
    """Print figures as 'name = number' lines, after checking every one of them."""
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")

    # Signoff reads each 'name = number' line as a figure, so notes never take that form.
    for name, value in figures:
        print(f"{name} = {plain(value)}")
    for note in notes:
        print(note)


def run(program, main):
    """Run a measurement; any failure goes to stderr with a non-zero exit."""
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)


def read_text(path):
    """A file's text, or a MeasurementError that names it."""
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


def read_table(path):
    """The numbers of an ngspice wrdata file, one row a line, all finite."""
    text = read_text(path)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not all numbers: {line.strip()[:60]!r}") from None

    if not rows:
        raise MeasurementError(f"{path} holds no data")
    if len({len(row) for row in rows}) != 1:
        raise MeasurementError(f"{path} has rows of unequal length (a cut or merged file)")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds nan or inf values")
    return table


def check_increasing(values, what):
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{what} does not increase from row to row")
