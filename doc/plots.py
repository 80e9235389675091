# ==============================================================================
# doc/plots.py  --  datasheet figures from the corner runs
# ==============================================================================
"""Writes the datasheet's PNG files from the runs of `make plots` and `make large-signal`."""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rf.common import MeasurementError, read_table  # noqa: E402
from rf.compression import compression_point, read_sweep  # noqa: E402
from rf.nf import BOLTZMANN, T0  # noqa: E402
from rf.sp import DELAY_BAND, db, delay_statistics, group_delay, read_touchstone  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LARGE_SIGNAL_CORNERS = ["tt", "ss_hot"]
SOURCE_OHMS = 50.0

# runs of `make plots` and `make large-signal`
RUNS = {
    "corners": (ROOT / "build/signoff/cdtwa.sim.sp+noise+model/spec", "make plots",
                f"signoff sim signoff/cdtwa.toml sp noise model --corner {','.join(CORNERS)} --samples 0"),
    "large-signal": (ROOT / "build/signoff/large_signal.sim.p1db+sp+model/spec", "make large-signal",
                     f"signoff sim studies/large_signal.toml p1db sp model --corner {','.join(LARGE_SIGNAL_CORNERS)} "
                     "--samples 0"),
}
DELAY_PLOT_BAND = (1e9, 40e9)
CAPTION_SIZE = 7
CAPTION_CHARS_PER_INCH = 19


def run_file(run, bench, corner, name):
    path = RUNS[run][0] / bench / corner / name
    if not path.is_file():
        sys.exit(f"doc/plots.py: {path} is missing; run `{RUNS[run][1]}`")
    return path


def caption(figure, run):
    """The command of the run, under the plot, wrapped to the figure's width."""
    text = textwrap.fill(f"{RUNS[run][2]}, gain_row extracted ({RUNS[run][1]})",
                         width=int(CAPTION_CHARS_PER_INCH * figure.get_figwidth()))
    figure.text(0.01, 0.01, text, fontsize=CAPTION_SIZE, color="0.35", ha="left", va="bottom")
    return text.count("\n") + 1


def finish(figure, target, caption_lines):
    figure.tight_layout(rect=(0, 0.015 + 0.03 * caption_lines, 1, 1))
    figure.savefig(target)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Corner runs: S-parameters, noise figure, group delay
# ------------------------------------------------------------------------------

def sparams(target):
    figure, (gain, match) = pyplot.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    gain.fill_between([0.05, 35], 9, 12, color="0.9", zorder=0, label="9-12 dB, 50 MHz-35 GHz")
    match.plot([1, 30], [-7, -7], color="0.4", linewidth=1.0, label="-7 dB, 1-30 GHz")
    for corner in CORNERS:
        freq, s = read_touchstone(run_file("corners", "sp", corner, "dut.s2p"))
        line, = gain.semilogx(freq / 1e9, db(s[:, 1, 0]), label=corner)
        match.semilogx(freq / 1e9, db(s[:, 0, 0]), color=line.get_color())
        match.semilogx(freq / 1e9, db(s[:, 1, 1]), color=line.get_color(), linestyle="--")
    gain.set(xlabel="frequency (GHz)", ylabel="|S21| (dB)", xlim=(1e-3, 100), ylim=(0, 15), title="gain")
    match.set(xlabel="frequency (GHz)", ylabel="dB", xlim=(1e-3, 100), ylim=(-40, 0),
              title="|S11| solid, |S22| dashed")
    gain.legend(fontsize=7, loc="lower right")
    match.legend(fontsize=7, loc="lower left")
    for axes in (gain, match):
        axes.grid(True, alpha=0.3)
    finish(figure, target, caption(figure, "corners"))


def noise(target):
    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=100)
    for corner in CORNERS:
        table = read_table(run_file("corners", "noise", corner, "noise.txt"))
        freq, inoise = table[:, 0], table[:, 1]
        axes.plot(freq / 1e9, 10 * np.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * SOURCE_OHMS)), label=corner)
    axes.axhline(9, color="0.5", linewidth=0.8)
    axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", ylim=(0, 10), title="noise figure from .noise")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, target, caption(figure, "corners"))


def delay(target):
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.axvspan(DELAY_BAND[0] / 1e9, DELAY_BAND[1] / 1e9, color="0.93", zorder=0)
    for corner in CORNERS:
        freq, s = read_touchstone(run_file("corners", "sp", corner, "dut.s2p"))
        tau = group_delay(freq, s[:, 1, 0])
        mean, deviation = delay_statistics(freq, tau)
        shown = (freq >= DELAY_PLOT_BAND[0]) & (freq <= DELAY_PLOT_BAND[1])
        axes.plot(freq[shown] / 1e9, tau[shown] * 1e12,
                  label=f"{corner}: mean {mean * 1e12:.1f} ps, ±{deviation * 1e12:.1f} ps")
    axes.set(xlabel="frequency (GHz)", ylabel="group delay (ps)", xlim=(0, DELAY_PLOT_BAND[1] / 1e9),
             title="group delay of S21, transistors (mean and deviation over 1-30 GHz, shaded)")
    axes.title.set_fontsize(9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, target, caption(figure, "corners"))


def model_against_transistors(target):
    """|S21| and group delay of the model beside the transistors' at each corner (bench model)."""
    figure, (gain, tau_axes) = pyplot.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for corner in CORNERS:
        freq, s = read_touchstone(run_file("corners", "model", corner, "amplifier.s2p"))
        model_freq, model_s = read_touchstone(run_file("corners", "model", corner, "model.s2p"))
        line, = gain.semilogx(freq / 1e9, db(s[:, 1, 0]), label=corner)
        color = line.get_color()
        gain.semilogx(model_freq / 1e9, db(model_s[:, 1, 0]), color=color, linestyle="--")
        for values, frequencies, style in ((s, freq, "-"), (model_s, model_freq, "--")):
            shown = (frequencies >= DELAY_PLOT_BAND[0]) & (frequencies <= DELAY_PLOT_BAND[1])
            tau = group_delay(frequencies, values[:, 1, 0])
            tau_axes.plot(frequencies[shown] / 1e9, tau[shown] * 1e12, color=color, linestyle=style)
    gain.set(xlabel="frequency (GHz)", ylabel="|S21| (dB)", xlim=(1e-3, 100), ylim=(0, 15),
             title="|S21|: transistors solid, model dashed")
    tau_axes.set(xlabel="frequency (GHz)", ylabel="group delay (ps)", xlim=(0, DELAY_PLOT_BAND[1] / 1e9),
                 ylim=(0, 30), title="group delay: transistors solid, model dashed")
    gain.legend(fontsize=7, loc="lower right")
    for axes in (gain, tau_axes):
        axes.grid(True, alpha=0.3)
    finish(figure, target, caption(figure, "corners"))


# ------------------------------------------------------------------------------
# Large-signal run: output power and gain at 20 GHz
# ------------------------------------------------------------------------------

def p1db(target, model=True):
    """Output power and gain against available input power at 20 GHz.

    With model, the model's sweep of the same run (bench model) is drawn dashed beside
    the transistors' curve of the same corner.
    """
    figure, (power, gain) = pyplot.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for corner in LARGE_SIGNAL_CORNERS:
        input_dbm, output_dbm = read_sweep(run_file("large-signal", "p1db", corner, "p1db.txt"))
        p1db_in, p1db_out = compression_point(input_dbm, output_dbm)
        small_signal = p1db_out - p1db_in + 1
        line, = power.plot(input_dbm, output_dbm, marker=".", label=f"{corner}: P1dB {p1db_out:.1f} dBm out")
        color = line.get_color()
        power.plot(input_dbm, input_dbm + small_signal, color=color, linestyle=":", linewidth=0.8)
        power.plot(p1db_in, p1db_out, "o", color=color, fillstyle="none")
        gain.plot(input_dbm, output_dbm - input_dbm, marker=".", color=color, label=corner)
        gain.axhline(small_signal - 1, color=color, linestyle=":", linewidth=0.8)
        gain.plot(p1db_in, small_signal - 1, "o", color=color, fillstyle="none")
        if model:
            model_in, model_out = read_sweep(run_file("large-signal", "model", corner, "model_p1db.txt"))
            power.plot(model_in, model_out, color=color, linestyle="--", label=f"{corner}, model")
            gain.plot(model_in, model_out - model_in, color=color, linestyle="--", label=f"{corner}, model")
    power.set(xlabel="available input power (dBm)", ylabel="output power (dBm)",
              title="output fundamental at 20 GHz (dashed: model)")
    gain.set(xlabel="available input power (dBm)", ylabel="gain (dB)",
             title="gain at 20 GHz (dotted: 1 dB compressed)")
    for axes in (power, gain):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    finish(figure, target, caption(figure, "large-signal"))


def main(arguments):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="Datasheet figures.")
    parser.add_argument("run", nargs="?", choices=sorted(RUNS), default="corners",
                        help="corners: sparams, noise, group_delay and model (make plots); "
                             "large-signal: p1db (make large-signal)")
    options = parser.parse_args(arguments)

    try:
        if options.run == "corners":
            sparams(ROOT / "doc/sparams.png")
            noise(ROOT / "doc/noise.png")
            delay(ROOT / "doc/group_delay.png")
            model_against_transistors(ROOT / "doc/model.png")
        else:
            p1db(ROOT / "doc/p1db.png")
    except MeasurementError as error:
        sys.exit(f"doc/plots.py: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
