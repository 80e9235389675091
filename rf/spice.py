# ==============================================================================
# rf/spice.py  --  netlist reading and ngspice runs for command benches
# ==============================================================================

import os
import re
import subprocess

from rf.common import MeasurementError, read_text

# ngspice keeps running its .control block after a failed analysis, so its log is read too.
FAILURE = re.compile(r"^\s*error|simulation\(s\) aborted|operating point failed|no such vector", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines of SPICE text with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def keyword(line):
    words = line.split()
    return words[0].lower() if words else ""


def flatten(path, depth=0):
    """The lines of a netlist with its .include files written in place, .end lines dropped."""
    if depth > 10:
        raise MeasurementError(f"{path}: includes nest more than 10 deep")
    lines = []
    for line in logical_lines(read_text(path)):
        if keyword(line) in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("\"'")
            places = [name] if os.path.isabs(name) else [os.path.join(os.path.dirname(path), name), name]
            found = [place for place in places if os.path.isfile(place)]
            if not found:
                raise MeasurementError(f"{path} includes {name}, which is not found")
            lines += flatten(found[0], depth + 1)
        elif keyword(line) != ".end":
            lines.append(line)
    return lines


def signoff_environment(*names):
    """The SIGNOFF_ variables a command bench runs with; any missing one is an error."""
    values = {}
    for name in names:
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set; this runs as a signoff bench command")
        values[name] = os.environ[name]
    return values


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_deck(folder, name, deck, outputs=()):
    """Write deck as NAME.spice in folder, run it and return its log's text.

    Files named in outputs are removed first, so a stale one can't stand in for a
    failed run. Any failure raises, with the log's first error line.
    """
    deck_path = os.path.join(folder, f"{name}.spice")
    log_path = os.path.join(folder, f"{name}.log")
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    with open(deck_path, "w") as stream:
        stream.write(deck)

    with open(log_path, "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise MeasurementError(f"cannot start ngspice: {error.strerror}") from None
    text = read_text(log_path)
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if status != 0 or failures:
        # '=' is masked so that no line of ngspice's reads as a figure
        first = failures[0].replace("=", ":") if failures else f"exit status {status}"
        hint = ""
        if "singular matrix" in text:
            hint = "; a singular matrix can mean a subckt placed twice or a floating node"
        raise MeasurementError(f"ngspice failed on {name} ({first}){hint}; see {log_path}")
    missing = [output for output in outputs if not os.path.isfile(os.path.join(folder, output))]
    if missing:
        raise MeasurementError(f"ngspice wrote no {missing[0]} on {name}; see {log_path}")
    return text
