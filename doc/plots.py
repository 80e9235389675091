# ==============================================================================
# doc/plots.py  --  datasheet figures from the corner runs
# ==============================================================================
"""Writes doc/sparams.png and doc/noise.png from the runs of `make plots`."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rf.common import read_table  # noqa: E402
from rf.nf import BOLTZMANN, T0  # noqa: E402
from rf.sp import db, read_touchstone  # noqa: E402

RUNS = ROOT / "build/signoff/cdtwa.sim.sp+noise/spec"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SOURCE_OHMS = 50.0


def run_file(bench, corner, name):
    path = RUNS / bench / corner / name
    if not path.is_file():
        sys.exit(f"doc/plots.py: {path} is missing; run `make plots`")
    return path


def sparams(target):
    figure, (gain, match) = pyplot.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    for corner in CORNERS:
        freq, s = read_touchstone(run_file("sp", corner, "dut.s2p"))
        gain.semilogx(freq / 1e9, db(s[:, 1, 0]), label=corner)
        match.semilogx(freq / 1e9, db(s[:, 0, 0]), color=gain.lines[-1].get_color(), label=f"S11 {corner}")
        match.semilogx(freq / 1e9, db(s[:, 1, 1]), color=gain.lines[-1].get_color(), linestyle="--")
    gain.axhspan(9, 12, color="0.9", zorder=0)
    gain.axvspan(0.05, 35, color="0.95", zorder=0)
    gain.set(xlabel="frequency (GHz)", ylabel="|S21| (dB)", xlim=(1e-3, 100), ylim=(0, 15), title="gain")
    match.axhline(-7, color="0.5", linewidth=0.8)
    match.set(xlabel="frequency (GHz)", ylabel="dB", xlim=(1e-3, 100), ylim=(-40, 0),
              title="|S11| solid, |S22| dashed")
    gain.legend(fontsize=7)
    for axes in (gain, match):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    pyplot.close(figure)


def noise(target):
    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        table = read_table(run_file("noise", corner, "noise.txt"))
        freq, inoise = table[:, 0], table[:, 1]
        axes.plot(freq / 1e9, 10 * np.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * SOURCE_OHMS)), label=corner)
    axes.axhline(9, color="0.5", linewidth=0.8)
    axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", ylim=(0, 10), title="noise figure from .noise")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    pyplot.close(figure)


if __name__ == "__main__":
    sparams(ROOT / "doc/sparams.png")
    noise(ROOT / "doc/noise.png")
