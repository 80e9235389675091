# ==============================================================================
# rf/sp.py  --  gain, match, stability and delay from a Touchstone file
# ==============================================================================

import argparse

import numpy as np
import skrf

from rf.common import MeasurementError, check_increasing, report, run

# band edges (Hz)
GAIN_AT = 1e9
LOW_REFERENCE = 10e9
MATCH_BAND = (1e9, 30e9)
STABILITY_BAND = (0.1e9, 100e9)
FLATNESS_BAND = (50e6, 35e9)
DELAY_BAND = (1e9, 30e9)

UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}

# Ideal networks give exact zeros; they read as -300 dB rather than -inf.
FLOOR = 1e-15


# ------------------------------------------------------------------------------
# Touchstone reading
# ------------------------------------------------------------------------------

def parse_touchstone(path):
    """Frequencies (Hz) and S-matrices, parsed here line by line and checked."""
    if not str(path).lower().endswith(".s2p"):
        raise MeasurementError(f"{path} is not named .s2p, so its port count is unknown")
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    option = None
    rows = []
    for number, line in enumerate(lines, 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option is not None or rows:
                raise MeasurementError(f"{path} line {number}: a second or late option line")
            option = line[1:].upper().split()
            continue
        if option is None:
            raise MeasurementError(f"{path} line {number}: data before the option line")
        fields = line.split()
        if len(fields) != 9:
            raise MeasurementError(f"{path} line {number}: {len(fields)} columns, a two-port row has 9")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not all numbers: {line[:60]!r}") from None

    if option is None:
        raise MeasurementError(f"{path} has no option line (# Hz S RI R 50)")
    if (len(option) != 5 or option[0] not in UNITS or option[1] != "S"
            or option[2] not in ("RI", "MA", "DB") or option[3] != "R"):
        raise MeasurementError(f"{path}: option line '# {' '.join(option)}' is not '# <unit> S RI|MA|DB R 50'")
    try:
        reference = float(option[4])
    except ValueError:
        reference = None
    if reference != 50.0:
        raise MeasurementError(f"{path}: reference impedance {option[4]}, not 50 ohm")
    if len(rows) < 3:
        raise MeasurementError(f"{path} has {len(rows)} frequency points, too few to measure")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds nan or inf values")
    freq = data[:, 0] * UNITS[option[0]]
    check_increasing(freq, f"{path} frequency")

    # columns S11 S21 S12 S22, each a pair
    first, second = data[:, 1::2], data[:, 2::2]
    if option[2] == "RI":
        pairs = first + 1j * second
    else:
        magnitude = first if option[2] == "MA" else 10 ** (first / 20)
        pairs = magnitude * np.exp(1j * np.radians(second))
    s = np.empty((len(freq), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs.T
    return freq, s


def read_touchstone(path):
    """Read with scikit-rf, trusted only where it agrees with the own parse."""
    freq, s = parse_touchstone(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"scikit-rf cannot read {path}: {error}") from None
    if (network.nports != 2 or network.s.shape != s.shape
            or not np.allclose(network.f, freq, rtol=1e-9, atol=0)
            or not np.allclose(network.s, s, rtol=1e-9, atol=1e-12)):
        raise MeasurementError(f"scikit-rf reads {path} differently from its columns")
    return network.f, network.s


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), FLOOR))


def check_inside(freq, low, high, what):
    # ngspice writes six digits, so the sweep ends may sit a rounding away from the band edge
    slack = 1e-6 * high
    if low < freq[0] - slack or high > freq[-1] + slack:
        span = f"{low / 1e9:g} GHz" if low == high else f"{low / 1e9:g} to {high / 1e9:g} GHz"
        raise MeasurementError(f"{what} needs {span}, but the sweep runs from "
                               f"{freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")


def value_at(freq, values, at, what):
    """A real quantity interpolated at one frequency inside the sweep."""
    check_inside(freq, at, at, what)
    return float(np.interp(at, freq, values))


def in_band(freq, values, band, what):
    """Grid points inside the band, with the values at the edges interpolated."""
    low, high = band
    check_inside(freq, low, high, what)
    inside = (freq > low) & (freq < high)
    band_freq = np.concatenate(([low], freq[inside], [high]))
    band_values = np.concatenate(([np.interp(low, freq, values)], values[inside], [np.interp(high, freq, values)]))
    return band_freq, band_values


def bandwidth_3db(freq, s21_db):
    """First frequency above 1 GHz where |S21| is 3 dB below its 1 GHz value.

    Returns (frequency, found); when it never falls that far, the sweep end and False.
    """
    reference = value_at(freq, s21_db, GAIN_AT, "s21_1g_db")
    above = freq > GAIN_AT
    points = np.concatenate(([GAIN_AT], freq[above]))
    levels = np.concatenate(([reference], s21_db[above]))
    target = reference - 3.0
    below = np.nonzero(levels <= target)[0]
    if below.size == 0:
        return float(freq[-1]), False
    k = below[0]
    crossing = points[k - 1] + (target - levels[k - 1]) * (points[k] - points[k - 1]) / (levels[k] - levels[k - 1])
    return float(crossing), True


def low_corner(freq, s21_db):
    """First frequency below 10 GHz, searching downward, where |S21| is 3 dB below its 10 GHz value.

    Returns (frequency, found); when it never falls that far, the sweep's lowest frequency and False.
    The crossing is interpolated in log frequency, as the low end is swept by decades.
    """
    reference = value_at(freq, s21_db, LOW_REFERENCE, "f_low_mhz")
    below = freq < LOW_REFERENCE
    points = np.concatenate(([LOW_REFERENCE], freq[below][::-1]))
    levels = np.concatenate(([reference], s21_db[below][::-1]))
    target = reference - 3.0
    fallen = np.nonzero(levels <= target)[0]
    if fallen.size == 0:
        return float(freq[0]), False
    k = fallen[0]
    upper, lower = np.log(points[k - 1]), np.log(points[k])
    crossing = upper + (target - levels[k - 1]) * (lower - upper) / (levels[k] - levels[k - 1])
    return float(np.exp(crossing)), True


def edwards_sinsky_mu(s):
    """mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def group_delay(freq, s21):
    """tau = -d(phase of S21)/d(omega), phase unwrapped from the first point."""
    phase = np.unwrap(np.angle(s21))
    return -np.gradient(phase, 2 * np.pi * freq)


def delay_statistics(freq, delay):
    """Mean group delay over the band and the largest deviation from it."""
    band_freq, band_delay = in_band(freq, delay, DELAY_BAND, "gd_mean_ps")
    area = np.sum(np.diff(band_freq) * (band_delay[1:] + band_delay[:-1]) / 2)
    mean = area / (band_freq[-1] - band_freq[0])
    return float(mean), float(np.max(np.abs(band_delay - mean)))


def measure(freq, s):
    """Every figure of the sp bench, as (name, value) pairs, and the notes."""
    s21_db = db(s[:, 1, 0])
    mu = edwards_sinsky_mu(s)
    gain = value_at(freq, s21_db, GAIN_AT, "s21_1g_db")
    bandwidth, found = bandwidth_3db(freq, s21_db)
    low, low_found = low_corner(freq, s21_db)
    delay_mean, delay_deviation = delay_statistics(freq, group_delay(freq, s[:, 1, 0]))

    figures = [
        ("s21_1g_db", gain),
        ("bw3db_ghz", bandwidth / 1e9),
        ("s11_max_db", float(np.max(in_band(freq, db(s[:, 0, 0]), MATCH_BAND, "s11_max_db")[1]))),
        ("s22_max_db", float(np.max(in_band(freq, db(s[:, 1, 1]), MATCH_BAND, "s22_max_db")[1]))),
        ("mu_min", float(np.min(in_band(freq, mu, STABILITY_BAND, "mu_min")[1]))),
        ("mu_0g1", value_at(freq, mu, STABILITY_BAND[0], "mu_0g1")),
        ("mu_100g", value_at(freq, mu, STABILITY_BAND[1], "mu_100g")),
        ("s21_flat_db", float(np.ptp(in_band(freq, s21_db, FLATNESS_BAND, "s21_flat_db")[1]))),
        ("s21_band_min_db", float(np.min(in_band(freq, s21_db, FLATNESS_BAND, "s21_band_min_db")[1]))),
        ("s21_band_max_db", float(np.max(in_band(freq, s21_db, FLATNESS_BAND, "s21_band_max_db")[1]))),
        ("f_low_mhz", low / 1e6),
        ("gd_mean_ps", delay_mean * 1e12),
        ("gd_dev_ps", delay_deviation * 1e12),
    ]
    notes = []
    if not found:
        notes.append(f"bw3db_ghz is a lower bound: |S21| stays within 3 dB of its 1 GHz value "
                     f"up to the sweep end at {bandwidth / 1e9:g} GHz")
    if not low_found:
        notes.append(f"f_low_mhz is an upper bound: |S21| stays within 3 dB of its 10 GHz value "
                     f"down to the sweep start at {low / 1e6:g} MHz")
    return figures, notes


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(freq, s, path):
    try:
        import matplotlib
    except ImportError:
        raise MeasurementError("--plot needs matplotlib, which is not installed") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for (row, column), label in (((1, 0), "|S21|"), ((0, 0), "|S11|"), ((1, 1), "|S22|")):
        axes.plot(freq / 1e9, db(s[:, row, column]), label=label)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m rf.sp", description="Figures of a two-port Touchstone file.")
    parser.add_argument("file", help="Touchstone file written by ngspice wrs2p")
    parser.add_argument("--plot", metavar="FILE.png", help="write |S21|, |S11| and |S22| in dB")
    options = parser.parse_args(arguments)

    freq, s = read_touchstone(options.file)
    figures, notes = measure(freq, s)
    if options.plot:
        plot(freq, s, options.plot)
    report(figures, notes)


if __name__ == "__main__":
    run("rf.sp", main)
