# ==============================================================================
# rf/compression.py  --  1 dB compression point from a power sweep
# ==============================================================================

import argparse
import math

import numpy as np

from rf.common import MeasurementError, check_increasing, read_text, report, run

INPUT_COLUMN = "pin_dbm"
OUTPUT_COLUMN = "pout_dbm"

COMPRESSION_DB = 1.0
LEAST_ROWS = 6

# Rows this far below the input compression point set the small-signal gain, and the
# two lowest rows must agree within SETTLED_DB, or the sweep starts too high.
SMALL_SIGNAL_BELOW_DB = 15.0
SETTLED_DB = 0.1
FIT_PASSES = 5

# Below this compression the logarithm of a few thousandths of a dB of numerical noise
# would steer the interpolation, so it falls back to a straight line.
LOG_INTERPOLATION_FROM_DB = 0.1


# ------------------------------------------------------------------------------
# Table reading
# ------------------------------------------------------------------------------

def read_sweep(path):
    """Input and output power columns of a sweep table with a header line."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: the header line repeats a column name: {' '.join(header)}")
    for name in (INPUT_COLUMN, OUTPUT_COLUMN):
        if name not in header:
            raise MeasurementError(f"{path}: the header line names no column {name} "
                                   f"(it reads '{' '.join(header)[:60]}')")

    values = []
    for number, fields in enumerate(rows, 2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(fields)} columns, the header {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not all numbers: {' '.join(fields)[:60]!r}") from None
    if not values:
        raise MeasurementError(f"{path} has a header line and no rows")
    table = np.array(values)
    return table[:, header.index(INPUT_COLUMN)], table[:, header.index(OUTPUT_COLUMN)]


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------

def small_signal_gain(input_dbm, gain_db):
    """Gain extrapolated to zero drive from g = g0 - k P.

    Third-order compression lowers the gain in proportion to the input power in mW, so
    a straight line in P removes what the lowest rows have already lost.
    """
    power = 10 ** ((input_dbm - input_dbm.max()) / 10)
    design = np.column_stack([np.ones_like(power), power])
    (intercept, _), *_ = np.linalg.lstsq(design, gain_db, rcond=None)
    return float(intercept)


def crossing(input_dbm, gain_db, reference_db):
    """Input power at which the gain first lies COMPRESSION_DB below reference_db."""
    compression = reference_db - gain_db
    past = np.nonzero(compression >= COMPRESSION_DB)[0]
    if past.size == 0:
        worst = int(np.argmax(compression))
        raise MeasurementError(f"the gain never falls {COMPRESSION_DB:g} dB below its small-signal "
                               f"{reference_db:.3f} dB within the sweep (at most {compression[worst]:.3f} dB "
                               f"at {input_dbm[worst]:g} dBm in)")
    k = past[0]
    if k == 0:
        raise MeasurementError(f"the lowest row already lies {compression[0]:.3f} dB below the small-signal gain")

    # Compression grows near exponentially with input dB, so its logarithm is interpolated.
    before, after = compression[k - 1], compression[k]
    if before >= LOG_INTERPOLATION_FROM_DB:
        share = (math.log(COMPRESSION_DB) - math.log(before)) / (math.log(after) - math.log(before))
    else:
        share = (COMPRESSION_DB - before) / (after - before)
    return float(input_dbm[k - 1] + share * (input_dbm[k] - input_dbm[k - 1]))


def compression_point(input_dbm, output_dbm):
    """Input and output 1 dB compression points (dBm) of a sweep at one frequency.

    input_dbm is the available input power, increasing; output_dbm the output fundamental.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.ndim != 1 or input_dbm.shape != output_dbm.shape:
        raise MeasurementError(f"input and output powers must be two equal rows of numbers, "
                               f"not shapes {input_dbm.shape} and {output_dbm.shape}")
    if input_dbm.size < LEAST_ROWS:
        raise MeasurementError(f"the sweep has {input_dbm.size} rows, fewer than {LEAST_ROWS}")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(output_dbm))):
        raise MeasurementError("the sweep holds nan or inf values")
    check_increasing(input_dbm, "the input power")

    gain_db = output_dbm - input_dbm
    if abs(gain_db[1] - gain_db[0]) > SETTLED_DB:
        raise MeasurementError(f"the small-signal gain is not settled: the lowest two rows differ by "
                               f"{gain_db[1] - gain_db[0]:+.3f} dB, more than {SETTLED_DB:g} dB")

    # Fit on the rows far enough below the crossing, until that set stops changing.
    reference_db = gain_db[0]
    selection = None
    for _ in range(FIT_PASSES):
        p1db_in = crossing(input_dbm, gain_db, reference_db)
        rows = input_dbm <= p1db_in - SMALL_SIGNAL_BELOW_DB
        if np.count_nonzero(rows) < 2:
            raise MeasurementError(f"fewer than two rows lie {SMALL_SIGNAL_BELOW_DB:g} dB or more below the "
                                   f"input compression point at {p1db_in:.2f} dBm: start the sweep lower")
        if selection is not None and np.array_equal(rows, selection):
            return p1db_in, p1db_in + reference_db - COMPRESSION_DB
        selection = rows
        reference_db = small_signal_gain(input_dbm[rows], gain_db[rows])
    raise MeasurementError(f"the small-signal rows change on every one of {FIT_PASSES} fits")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m rf.compression",
                                     description="1 dB compression point of a power sweep.")
    parser.add_argument("file", help=f"table with a header line naming {INPUT_COLUMN} and {OUTPUT_COLUMN}")
    options = parser.parse_args(arguments)

    input_dbm, output_dbm = read_sweep(options.file)
    p1db_in, p1db_out = compression_point(input_dbm, output_dbm)
    report([("p1db_out_dbm", p1db_out), ("p1db_in_dbm", p1db_in),
            ("gain_ss_db", p1db_out - p1db_in + COMPRESSION_DB)])


if __name__ == "__main__":
    run("rf.compression", main)
