# ==============================================================================
# rf/loop.py  --  loop gain and phase margin by Tian's probe
# ==============================================================================

import argparse
import os
import re

import numpy as np

from rf.common import MeasurementError, check_increasing, read_table, report, run
from rf.spice import flatten, keyword, logical_lines, run_deck, signoff_environment

MOS_MODEL = re.compile(r"sg13_(hv|lv)_(n|p)mos", re.IGNORECASE)
PLACE = r"[^:|\s]+:[^:|\s]+"
PROBE = re.compile(rf"([A-Za-z][A-Za-z0-9_]*)=({PLACE}(?:\|{PLACE})*)")
SWEEP = "dec 20 1 10g"
LEAST_POINTS = 100


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def mos_gate(line):
    """Tokens of a MOS instance line (name d g s b model ...) or None for any other line."""
    if keyword(line)[:1] not in ("x", "m"):
        return None
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    for k, token in enumerate(tokens):
        if token[0] in "$;":
            tokens = tokens[:k]
            break
    parameters = [k for k, token in enumerate(tokens) if "=" in token]
    model = (parameters[0] if parameters else len(tokens)) - 1
    if model == 5 and MOS_MODEL.fullmatch(tokens[model]):
        return tokens
    return None


def probe_lines(label, net):
    """Tian's probe at net and its read-out onto two global nets."""
    return [
        f"* loop probe {label}",
        f"Vloop_{label} {net} {net}_loopgate dc 0 ac {{loop_{label}_voltage}}",
        f"Iloop_{label} 0 {net} dc 0 ac {{loop_{label}_current}}",
        f"Eloop_{label} loop_{label}_node 0 {net} 0 1",
        f"Floop_{label} 0 loop_{label}_branch Vloop_{label} 1",
    ]


def defined_subckts(lines):
    """Names of the subckts that the lines define, in lower case."""
    return {line.split()[1].lower() for line in lines if keyword(line) == ".subckt" and len(line.split()) > 1}


def choose_place(lines, places):
    """The first (subckt, net) of the alternatives whose subckt the netlist defines.

    A drawn block arrives flat, its children's nets renamed (xmirror/amp_out becomes
    xmirror_amp_out in gain_row), so a probe names its place in both forms.
    """
    defined = defined_subckts(lines)
    for subckt, net in places:
        if subckt.lower() in defined:
            return subckt, net
    names = ", ".join(subckt for subckt, _ in places)
    raise MeasurementError(f"subckt {names} is not in the netlist")


def split_net(lines, subckt, net, label):
    """Move every MOS gate on net inside subckt to net_loopgate and insert the probe.

    Only the subckt's own lines change; the netlist's other lines are kept as they are.
    """
    starts = [k for k, line in enumerate(lines)
              if keyword(line) == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == subckt.lower()]
    if not starts:
        raise MeasurementError(f"subckt {subckt} is not in the netlist")
    if len(starts) > 1:
        raise MeasurementError(f"subckt {subckt} is defined {len(starts)} times in the netlist")

    gate = f"{net}_loopgate"
    result = list(lines)
    moved = 0
    depth = 0
    for k in range(starts[0] + 1, len(lines)):
        word = keyword(lines[k])
        if word == ".subckt":
            depth += 1
        elif word == ".ends" and depth:
            depth -= 1
        elif word == ".ends":
            break
        elif depth == 0:
            if gate.lower() in lines[k].lower().split():
                raise MeasurementError(f"{subckt} already has a net named {gate}")
            tokens = mos_gate(lines[k])
            if tokens and tokens[2].lower() == net.lower():
                tokens[2] = gate
                result[k] = " ".join(tokens)
                moved += 1
    else:
        raise MeasurementError(f"subckt {subckt} has no .ends")

    if moved == 0:
        raise MeasurementError(f"no MOS gate lies on net {net} inside {subckt}")
    return result[:k] + probe_lines(label, net) + result[k:]


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(v1, i1, v2, i2):
    """Return ratio T from the two injections of Tian's probe.

    Run 1 drives the probe's voltage source, run 2 its current source; V is the voltage
    of the probed net and I the current through the voltage source from that net into
    the moved gates. T is the return ratio with a positive sign for negative feedback,
    so its phase starts near 0 deg in a stable loop.
    """
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def margin(freq, gain):
    """DC gain (dB), unity-gain frequency (Hz) and phase margin (deg) of a return ratio.

    The phase is unwrapped from the lowest frequency and placed there in [-270, 90), so
    a loop with positive feedback (phase near +-180 deg) starts at -180 deg and shows a
    margin near or below 0.
    The margin is 180 + phase(T) at the first crossing of |T| = 1 going down, which a
    single pole puts at 90 deg. Magnitude and phase are interpolated in log f.
    """
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasurementError(f"|T| is {magnitude[0]:.3g} at {freq[0]:g} Hz, below 1, so the loop has no loop gain")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError(f"|T| stays above 1 up to {freq[-1]:g} Hz, so no crossing lies in the sweep")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.floor((phase[0] + 270) / 360)

    k = below[0]
    log_freq, log_magnitude = np.log10(freq), np.log10(magnitude)
    share = log_magnitude[k - 1] / (log_magnitude[k - 1] - log_magnitude[k])
    crossing = 10 ** (log_freq[k - 1] + share * (log_freq[k] - log_freq[k - 1]))
    phase_there = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 20 * np.log10(magnitude[0]), float(crossing), float(180 + phase_there)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def deck_text(label, subckt, net, header, lines, fixture):
    run_lines = [
        f"ac {SWEEP}",
        f"wrdata loop_{label}_voltage.txt v(loop_{label}_node) v(loop_{label}_branch)",
        f"alterparam loop_{label}_voltage=0",
        f"alterparam loop_{label}_current=1",
        "reset",
        f"ac {SWEEP}",
        f"wrdata loop_{label}_current.txt v(loop_{label}_node) v(loop_{label}_branch)",
    ]
    return "\n".join([
        f"* loop gain {label}: net {net} of {subckt}, Tian's probe",
        f".global loop_{label}_node loop_{label}_branch",
        f".param loop_{label}_voltage=1 loop_{label}_current=0",
        f'.include "{header}"',
        *lines,
        f'.include "{fixture}"',
        "",
        "* probe current read-out",
        f"Rloop_{label} loop_{label}_branch 0 1",
        "",
        ".control",
        "unset wr_singlescale",
        "unset wr_vecnames",
        *run_lines,
        ".endc",
        ".end",
        "",
    ])


def read_run(path):
    """Frequency and the complex probe voltage and current of one run (wrdata: f re im f re im)."""
    table = read_table(path)
    if table.shape[1] != 6:
        raise MeasurementError(f"{path} has {table.shape[1]} columns, not the 6 of two complex vectors")
    if len(table) < LEAST_POINTS:
        raise MeasurementError(f"{path} has {len(table)} points, fewer than the {LEAST_POINTS} of the sweep")
    freq = table[:, 0]
    check_increasing(freq, f"{path} frequency")
    return freq, table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def simulate(folder, label, deck):
    """Run one probe deck in ngspice; returns frequency, T and whether the operating
    point came from ngspice's transient fallback."""
    outputs = [f"loop_{label}_voltage.txt", f"loop_{label}_current.txt"]
    text = run_deck(folder, f"loop_{label}", deck, outputs)

    freq, v1, i1 = read_run(os.path.join(folder, f"loop_{label}_voltage.txt"))
    freq_2, v2, i2 = read_run(os.path.join(folder, f"loop_{label}_current.txt"))
    if not np.array_equal(freq, freq_2):
        raise MeasurementError(f"the two runs of loop {label} have different frequencies")
    return freq, loop_gain(v1, i1, v2, i2), "transient op started" in text.lower()


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m rf.loop", description="Phase margin of bias loops.")
    parser.add_argument("fixture", help="deck body that instantiates the circuit and its supply")
    parser.add_argument("probes", nargs="+", metavar="LABEL=SUBCKT:NET[|SUBCKT:NET]",
                        help="a loop, probed at the MOS gates on NET; the first SUBCKT the netlist defines is used")
    options = parser.parse_args(arguments)

    environment = signoff_environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    folder = environment["SIGNOFF_DIR"]

    try:
        with open(environment["SIGNOFF_HEADER"]) as stream:
            if not stream.read().strip():
                raise MeasurementError(f"{environment['SIGNOFF_HEADER']} is empty")
        with open(options.fixture) as stream:
            stream.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {error.filename}: {error.strerror}") from None
    netlist = flatten(environment["SIGNOFF_NETLIST"])

    probes = []
    for text in options.probes:
        match = PROBE.fullmatch(text)
        if not match:
            raise MeasurementError(f"{text!r} is not LABEL=SUBCKT:NET[|SUBCKT:NET]")
        places = [tuple(place.split(":")) for place in match[2].split("|")]
        probes.append((match[1], *choose_place(netlist, places)))
    labels = [label.lower() for label, _, _ in probes]
    if len(set(labels)) != len(labels):
        raise MeasurementError("two loops share a label")

    figures = []
    notes = []
    for label, subckt, net in probes:
        lines = split_net(netlist, subckt, net, label)
        deck = deck_text(label, subckt, net, os.path.abspath(environment["SIGNOFF_HEADER"]), lines,
                         os.path.abspath(options.fixture))
        freq, gain, fallback = simulate(folder, label, deck)
        try:
            dc_gain, crossing, phase_margin = margin(freq, gain)
        except MeasurementError as error:
            raise MeasurementError(f"loop {label}: {error}") from None
        if fallback:
            notes.append(f"loop {label}: the operating point came from ngspice's transient fallback; check the bias")
        if gain[0].real < 0:
            notes.append(f"loop {label}: T is negative at {freq[0]:g} Hz, so its feedback is positive")
        figures += [(f"pm_{label}_deg", phase_margin), (f"ugf_{label}_hz", crossing),
                    (f"dc_gain_{label}_db", dc_gain), ("pm_deg", phase_margin)]
    report(figures, notes)


if __name__ == "__main__":
    run("rf.loop", main)
