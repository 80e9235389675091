# ==============================================================================
# mismatch_groups.py  --  cell-current spread, one device group at a time
# ==============================================================================
"""Sample one device group's mismatch at a time and tabulate the cell current's spread.

For each group the leaves in build/ are copied to build/mmgroups/GROUP/ with mm_ok=0 on
every kit device outside the group (the kit's models draw no mismatch for an instance with
mm_ok=0), then studies/mismatch_groups.toml runs studies/cell_current.spice over the
fixed-seed samples. The spread is the standard deviation over the samples of each CE's
current relative to the run without mismatch ('none'): 'mean' is that of the four cells'
average (what a common cause such as the reference moves), 'cell' that of single cells.
"""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys

LEAVES = ("gain_cell", "bias_mirror", "ptat_bias", "cascode_bias")
KIT_MODELS = re.compile(r"\s(npn13G2|rppd|rhigh|rsil|sg13_hv_nmos|sg13_hv_pmos|cap_cmim)(\s|$)")
CONFIG = "studies/mismatch_groups.toml"
RUNS = "build/signoff/mismatch_groups.sim.cells/spec/cells"
CELLS = ("ic1_ma", "ic2_ma", "ic3_ma", "ic4_ma")

# group -> {leaf: instance names whose mismatch stays on}
GROUPS = {
    "none": {},
    "reference": {"bias_mirror": ["XQ1"]},
    "ptat_core": {"ptat_bias": ["XQ%d" % k for k in range(1, 10)] + ["XR1", "XM1", "XM2"]},
    "ptat_outputs": {"ptat_bias": ["XM3", "XM4", "XM14", "XR4", "XR5", "XR6", "XR7"]},
    "ptat_opamp": {"ptat_bias": ["XM5", "XM6", "XM7", "XM8", "XM9", "XM10", "XR2", "XR3"]},
    "feeds": {"bias_mirror": ["XR1", "XR2", "XR3", "XR4"], "gain_cell": ["XR1"]},
    "mirror_opamp": {"bias_mirror": ["XM%d" % k for k in range(1, 11)]
                     + ["XR7", "XR8", "XR9", "XR10", "XR11", "XR12", "XR13", "XR14"]},
    "cells_ce": {"gain_cell": ["XQ1"]},
    "cells_cb": {"gain_cell": ["XQ2", "XR2"]},
    "cascode_bias": {"cascode_bias": ["*"]},
    "all": {leaf: ["*"] for leaf in LEAVES},
}


class StudyError(Exception):
    pass


def masked(text, keep):
    """The netlist text with mm_ok=0 on every kit device not named in keep."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and KIT_MODELS.search(line):
            if "*" not in keep and words[0] not in keep:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_leaves(group):
    folder = os.path.join("build", "mmgroups", group)
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    for leaf in LEAVES:
        source = os.path.join("build", leaf + ".spice")
        if not os.path.isfile(source):
            raise StudyError(f"{source} is missing: run make netlists first")
        keep = GROUPS[group].get(leaf, [])
        with open(source) as stream:
            text = stream.read()
        names = {line.split()[0] for line in text.splitlines() if line.split()}
        unknown = [name for name in keep if name != "*" and name not in names]
        if unknown:
            raise StudyError(f"group {group}: {leaf} has no instance {', '.join(unknown)}")
        with open(os.path.join(folder, leaf + ".spice"), "w") as stream:
            stream.write(masked(text, keep))
    return folder


def read_runs(corner, samples):
    """Cell currents of every sample: a list of four-value lists."""
    result = []
    for sample in range(1, samples + 1):
        path = os.path.join(RUNS, f"{corner}_sample_{sample}", "run.log")
        try:
            with open(path) as stream:
                text = stream.read()
        except OSError:
            raise StudyError(f"{path} is missing: the sample did not run") from None
        values = {}
        for name in CELLS:
            match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
            if not match:
                raise StudyError(f"{path} prints no {name}: the operating point failed")
            values[name] = float(match.group(1))
        result.append([values[name] for name in CELLS])
    return result


def run_group(group, corner, samples, jobs):
    folder = write_leaves(group)
    command = ["signoff", "sim", CONFIG, "cells", "-D", f"nets={folder}", "--corner", corner,
               "--samples", str(samples), "-j", str(jobs)]
    status = subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT).returncode
    if status not in (0, 1):
        raise StudyError(f"{' '.join(command)} exited with {status}")
    return read_runs(corner, samples)


def spread(runs, nominal):
    """Sigma (%) of the four cells' mean and of single cells, relative to nominal."""
    means = [100 * (sum(cells) / 4 / nominal - 1) for cells in runs]
    singles = [100 * (value / nominal - 1) for cells in runs for value in cells]
    return statistics.pstdev(means), statistics.pstdev(singles), max(abs(x) for x in singles)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 studies/mismatch_groups.py")
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/mismatch_groups.md")
    options = parser.parse_args(arguments)
    if options.samples < 2:
        raise StudyError("--samples must be 2 or more to give a spread")

    # with every device's mismatch off, each sample is the nominal circuit
    nominal_runs = run_group("none", options.corner, 2, options.jobs)
    nominal = sum(nominal_runs[0]) / 4
    rows = [f"Cell-current spread by device group at {options.corner}, {options.samples} samples, "
            f"nominal cell current {nominal:.3f} mA",
            "", "| group | sigma of the mean (%) | sigma of one cell (%) | largest deviation (%) |",
            "|---|---|---|---|"]
    for group in GROUPS:
        if group == "none":
            continue
        mean_sigma, cell_sigma, worst = spread(run_group(group, options.corner, options.samples,
                                                         options.jobs), nominal)
        rows.append(f"| {group} | {mean_sigma:.2f} | {cell_sigma:.2f} | {worst:.2f} |")
        print(rows[-1], flush=True)
    with open(options.out, "w") as stream:
        stream.write("\n".join(rows) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except StudyError as error:
        sys.exit(f"mismatch_groups: {error}")
