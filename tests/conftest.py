# ==============================================================================
# tests/conftest.py  --  shared helpers for the rf measurement tests
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


# ------------------------------------------------------------------------------
# Running the modules
# ------------------------------------------------------------------------------

def run_module(module, *arguments, env=None):
    """python3 -m rf.MODULE from the project root; returns the finished process."""
    return subprocess.run([sys.executable, "-m", f"rf.{module}", *map(str, arguments)], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def figures(process):
    """The 'name = number' lines of a successful run, as (name, value) pairs."""
    assert process.returncode == 0, process.stderr
    return [(match[1], float(match[2])) for match in map(FIGURE.match, process.stdout.splitlines()) if match]


def figure(process, name):
    values = [value for key, value in figures(process) if key == name]
    assert len(values) == 1, f"{name} printed {len(values)} times:\n{process.stdout}"
    return values[0]


def assert_fails(process, words):
    """A clear failure: non-zero exit, the message on stderr, no figure on stdout."""
    assert process.returncode != 0, process.stdout
    assert words.lower() in process.stderr.lower(), process.stderr
    assert not any(FIGURE.match(line) for line in process.stdout.splitlines()), process.stdout


# ------------------------------------------------------------------------------
# Touchstone files in the layout of ngspice's wrs2p
# ------------------------------------------------------------------------------

def write_s2p(path, freq, s11, s21, s12, s22, option="# Hz S RI R 50"):
    """S11 S21 S12 S22 as real and imaginary pairs, six digits, as wrs2p writes them."""
    parts = [np.broadcast_to(np.asarray(value, complex), freq.shape) for value in (s11, s21, s12, s22)]
    table = np.column_stack([freq] + [half for value in parts for half in (value.real, value.imag)])
    lines = ["!2-port S-parameter file", "!Title: rf test case", option,
             "!freq           ReS11          ImS11          ReS21          ImS21          "
             "ReS12          ImS12          ReS22          ImS22"]
    lines += [" ".join(f"{value: .6e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# ngspice with the kit
# ------------------------------------------------------------------------------

def spice_environment(folder):
    """Environment for ngspice: a start-up file in folder with the kit's OSDI models.

    A missing ngspice or kit fails the test; nothing is skipped.
    """
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    osdi = sorted((Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI models under {pdk_root}"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def ngspice(deck, folder, environment):
    """Run a deck in folder and return its log; any ngspice error fails the test."""
    process = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                             capture_output=True, text=True)
    log = process.stdout + process.stderr
    assert process.returncode == 0, log
    assert not re.search(r"^\s*error|aborted", log, re.IGNORECASE | re.MULTILINE), log
    return log
