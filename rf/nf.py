# ==============================================================================
# rf/nf.py  --  noise figure from ngspice input-referred noise
# ==============================================================================

import argparse

import numpy as np

from rf.common import MeasurementError, check_increasing, read_table, report, run

BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0                # K, the IEEE reference temperature


def noise_figure_db(inoise, source_resistance):
    """NF = 10 log10(1 + inoise^2 / (4 k T0 Rs)).

    The bench's source resistor is noiseless, so inoise (referred to the source voltage) is the amplifier's own
    noise; the source's 4 k T0 Rs at 290 K is added here. ngspice's resistor temp= does not set the noise
    temperature as written (it adds the nominal 27 C), so the source is not heated or cooled in the deck.
    """
    return 10 * np.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * source_resistance))


def figure_name(at):
    """nf_20g_db for 20e9; a fractional GHz keeps its digits with p for the point."""
    return "nf_" + f"{at / 1e9:g}".replace(".", "p") + "g_db"


def inoise_at(path, at):
    """inoise at one frequency from a wrdata file of inoise_spectrum (x y pairs)."""
    table = read_table(path)
    if table.shape[1] != 2:
        raise MeasurementError(f"{path} has {table.shape[1]} columns; wrdata of inoise_spectrum alone writes 2")
    freq, inoise = table[:, 0], table[:, 1]
    check_increasing(freq, f"{path} frequency")
    if np.any(inoise <= 0):
        raise MeasurementError(f"{path} holds a zero or negative noise density")

    # between grid points the noise power, not the amplitude, is interpolated
    slack = 1e-9 * at
    if at < freq[0] - slack or at > freq[-1] + slack:
        raise MeasurementError(f"{at / 1e9:g} GHz lies outside the noise sweep "
                               f"({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz)")
    return float(np.sqrt(np.interp(at, freq, inoise ** 2)))


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m rf.nf", description="Noise figure from ngspice .noise.")
    parser.add_argument("file", help="wrdata file of inoise_spectrum")
    parser.add_argument("--at", type=float, required=True, help="frequency in Hz, such as 20e9")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm (default 50)")
    options = parser.parse_args(arguments)
    if not options.at > 0 or not options.rs > 0:
        raise MeasurementError("--at and --rs must be positive")

    inoise = inoise_at(options.file, options.at)
    report([(figure_name(options.at), float(noise_figure_db(inoise, options.rs)))],
           ["noise figure from ngspice .noise: source noise taken at 290 K, load noiseless"])


if __name__ == "__main__":
    run("rf.nf", main)
