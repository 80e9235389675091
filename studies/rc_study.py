# ==============================================================================
# rc_study.py  --  what the drawn row's wiring resistance costs
# ==============================================================================
"""Run the drawn core extracted with capacitance only and with resistance too, and compare.

studies/gain_row_rc.toml is signoff/gain_row.toml with the benches sp, power and cells and
with gain_row's parasitics taken from its variable `parasitics`. This script runs
`signoff sim` on it twice at the given corners, once with parasitics = "c" (what sign-off
extracts) and once with "rc", reads the figures that signoff prints for each bench and
corner, and judges the targets of architecture.md (Layout, resistance check):

- S21 at 1 GHz, the least and the largest |S21| from 50 MHz to 35 GHz: within 0.3 dB;
- each cell's collector current (ic1..ic4): within 2 %.

The supply current and power are printed beside them, without a target. The table goes to
--out (Markdown) and to the standard output. Exit 0 when every target is met, 1 when one is
missed, 2 when a figure is missing or a run did not complete.
"""

import argparse
import re
import subprocess
import sys

CONFIG = "studies/gain_row_rc.toml"
BENCHES = ("sp", "power", "cells")
CORNERS = "tt,ss_cold,ss_hot,ff_cold,ff_hot"

# figure, bench, kind of target ("db": absolute difference in dB, "pct": relative in %), bound
TARGETS = [
    ("s21_1g_db", "sp", "db", 0.3),
    ("s21_band_min_db", "sp", "db", 0.3),
    ("s21_band_max_db", "sp", "db", 0.3),
    ("ic1_ma", "cells", "pct", 2.0),
    ("ic2_ma", "cells", "pct", 2.0),
    ("ic3_ma", "cells", "pct", 2.0),
    ("ic4_ma", "cells", "pct", 2.0),
    ("iref_ma", "cells", "pct", None),
    ("idd_ma", "cells", "pct", None),
    ("power_mw", "power", "pct", None),
]

# signoff sim prints one line a bench and corner: "BENCH CORNER: name=value, name=value"
LINE = re.compile(r"^(\w+) (\w+): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


class StudyError(Exception):
    pass


def parse(text, corners):
    """{(bench, corner): {figure: value}} from signoff sim's output."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in BENCHES or match.group(2) not in corners:
            continue
        values = {}
        for item in match.group(3).split(", "):
            pair = PAIR.match(item.strip())
            if pair:
                try:
                    values[pair.group(1)] = float(pair.group(2))
                except ValueError:
                    pass
        figures[(match.group(1), match.group(2))] = values
    return figures


def run(parasitics, corners, jobs):
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(corners),
               "-j", str(jobs), "-D", f"parasitics={parasitics}"]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(result.stdout, flush=True)
    if result.returncode not in (0, 1):
        raise StudyError(f"{' '.join(command)} exited with {result.returncode}")
    return parse(result.stdout, corners)


def value(figures, parasitics, bench, corner, name):
    try:
        return figures[(bench, corner)][name]
    except KeyError:
        raise StudyError(f"no {name} from bench {bench} at {corner} with parasitics = "
                         f"\"{parasitics}\": the run did not complete (see its log)") from None


def compare(c_figures, rc_figures, corners):
    """Table rows and the number of missed targets."""
    rows = ["| corner | figure | c | rc | rc - c | target | status |",
            "|---|---|---|---|---|---|---|"]
    missed = 0
    for corner in corners:
        for name, bench, kind, bound in TARGETS:
            c = value(c_figures, "c", bench, corner, name)
            rc = value(rc_figures, "rc", bench, corner, name)
            if kind == "db":
                delta, text = rc - c, f"{rc - c:+.3f} dB"
            else:
                if c == 0:
                    raise StudyError(f"{name} at {corner} is 0 with capacitance only")
                delta, text = 100 * (rc / c - 1), f"{100 * (rc / c - 1):+.2f} %"
            if bound is None:
                target, status = "-", "figure"
            else:
                target = f"within {bound:g} {'dB' if kind == 'db' else '%'}"
                status = "met" if abs(delta) <= bound else "missed"
                missed += status == "missed"
            rows.append(f"| {corner} | {name} | {c:.4g} | {rc:.4g} | {text} | {target} | {status} |")
    return rows, missed


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 studies/rc_study.py")
    parser.add_argument("--corner", default=CORNERS)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/rc-study.md")
    options = parser.parse_args(arguments)
    corners = options.corner.split(",")

    c_figures = run("c", corners, options.jobs)
    rc_figures = run("rc", corners, options.jobs)
    rows, missed = compare(c_figures, rc_figures, corners)
    head = [f"Resistance study of the drawn gain_row: `python3 studies/rc_study.py --corner "
            f"{options.corner}` ({CONFIG}, benches {', '.join(BENCHES)}), capacitance-only (c) "
            f"against resistance and capacitance (rc) extraction", ""]
    verdict = "every target met" if not missed else f"{missed} targets missed"
    text = "\n".join(head + rows + ["", verdict]) + "\n"
    with open(options.out, "w") as stream:
        stream.write(text)
    print(text)
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except StudyError as error:
        sys.exit(f"rc_study: {error}")
