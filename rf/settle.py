# ==============================================================================
# rf/settle.py  --  settling time of transient signals to a band
# ==============================================================================

import argparse
import re

import numpy as np

from rf.common import MeasurementError, check_increasing, read_table, report, run

# A run must last this many times the settling time found, or the tail proves nothing.
MARGIN = 1.2

# Over the last quarter of the run a signal may move by at most this share of the band;
# a slow creep would otherwise pass as settled, its last value being no final value.
TAIL_SHARE = 0.25


def split_columns(table, names, path):
    """Time and one column per signal from wrdata's layout, a time column before each
    vector (t a t b ...). wr_singlescale must stay unset, or the count would be ambiguous."""
    count = len(names)
    if table.shape[1] != 2 * count:
        raise MeasurementError(f"{path} has {table.shape[1]} columns; {count} signals need {2 * count} (t,value pairs)")
    time = table[:, 0]
    if not np.array_equal(table[:, 0::2], np.repeat(time[:, None], count, axis=1)):
        raise MeasurementError(f"{path}: the repeated time columns differ, so the columns are not t,value pairs")
    if len(time) < 3:
        raise MeasurementError(f"{path} has {len(time)} time points, too few to judge settling")
    check_increasing(time, f"{path} time")
    if time[0] < 0:
        raise MeasurementError(f"{path} starts at negative time")
    return time, table[:, 1::2]


def check_tail(time, signal, band):
    """Fail if the signal still creeps over the last quarter of the run."""
    tail = signal[time >= time[0] + 0.75 * (time[-1] - time[0])]
    moved = (np.max(tail) - np.min(tail)) / abs(signal[-1])
    if moved > TAIL_SHARE * band:
        raise MeasurementError(f"it still moves by {100 * moved:.3g} % of its last value over the last quarter "
                               f"of the run, more than {100 * TAIL_SHARE * band:.3g} %: the run is too short "
                               "to know its final value")


def settle_time(time, signal, band):
    """Last time the signal is outside final*(1 +- band), final being its last value.

    Between the last sample outside and the next one inside, the edge of the band is
    crossed at a linearly interpolated time.
    """
    final = signal[-1]
    if final == 0 or abs(final) < 1e-9 * np.max(np.abs(signal)):
        raise MeasurementError("a final value of zero leaves no band to settle into")
    error = np.abs(signal - final)
    limit = band * abs(final)
    outside = np.nonzero(error > limit)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    return float(time[k] + (error[k] - limit) * (time[k + 1] - time[k]) / (error[k] - error[k + 1]))


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m rf.settle", description="Settling time of transient signals.")
    parser.add_argument("file", help="wrdata file of a transient")
    parser.add_argument("--names", required=True, help="signal names in the order written, such as vb,vcas")
    parser.add_argument("--band", type=float, required=True, help="band relative to the final value, such as 0.02")
    options = parser.parse_args(arguments)

    names = options.names.split(",")
    if not all(re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name) for name in names):
        raise MeasurementError(f"--names must be words separated by commas, not {options.names!r}")
    if len(set(names)) != len(names):
        raise MeasurementError("--names repeats a name")
    if not 0 < options.band < 1:
        raise MeasurementError("--band must lie between 0 and 1")

    time, signals = split_columns(read_table(options.file), names, options.file)
    figures = []
    for name, signal in zip(names, signals.T):
        try:
            figures.append((f"settle_{name}_us", settle_time(time, signal, options.band) * 1e6))
            check_tail(time, signal, options.band)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None

    slowest = max(value for _, value in figures)
    if time[-1] < MARGIN * slowest * 1e-6:
        raise MeasurementError(f"the run ends at {time[-1] * 1e6:g} us, short of {MARGIN:g} times "
                               f"the settling time found ({slowest:g} us); it is too short to judge")
    report(figures + [("settle_us", slowest)])


if __name__ == "__main__":
    run("rf.settle", main)
