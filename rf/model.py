# ==============================================================================
# rf/model.py  --  tap characterisation, model run and model figures
# ==============================================================================

import argparse
import math
import os
import re

import numpy as np

from rf.common import MeasurementError, read_table, read_text, report, run
from rf.compression import compression_point
from rf.sp import db, delay_statistics, group_delay, read_touchstone, value_at
from rf.spice import flatten, keyword, run_deck, signoff_environment
from rf.taps import compression_amplitude, fit_tap, fundamental, tanh_vx

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TAPS = 4
COMPARE_AT = 20e9
Y_SWEEP = (1e9, 30e9, 30)
SP_SWEEP = "dec 100 1e6 100e9"

# drive sweep at the taps: amplitude (V peak at b) and periods held at each step
TAP_DRIVE = np.geomspace(0.004, 0.5, 15)
TAP_PERIODS = 6
TAP_SETTLE = 2

# tone sweep of the model: available power (dBm), then periods run and measured
TONE_DBM = np.concatenate([np.arange(-30.0, -8.0, 2.0), np.arange(-8.0, 12.5, 1.0)])
TONE_PERIODS = 20
TONE_WINDOW = 5

KIT_PASSIVES = ("rppd", "rsil", "rhigh", "cap_cmim")
UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Netlist devices
# ------------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    return float(match[1]) * UNITS.get((match[2] or "").lower(), 1.0)


def devices(lines, subckt):
    """Instances and capacitors of one subckt: (name, nodes, model, parameters) each."""
    starts = [k for k, line in enumerate(lines)
              if keyword(line) == ".subckt" and line.split()[1].lower() == subckt.lower()]
    if len(starts) != 1:
        raise MeasurementError(f"subckt {subckt} is defined {len(starts)} times in the netlist")
    found = []
    for line in lines[starts[0] + 1:]:
        word = keyword(line)
        if word.startswith(".ends"):
            return found
        tokens = re.sub(r"\s*=\s*", "=", line.split("$")[0]).split()
        if not tokens or word[0] not in "xc":
            continue
        parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        positional = [token for token in tokens[1:] if "=" not in token]
        if word[0] == "c":
            found.append((tokens[0], positional[:2], "c", {"c": positional[2]}))
        else:
            found.append((tokens[0], positional[:-1], positional[-1].lower(), parameters))
    raise MeasurementError(f"subckt {subckt} has no .ends")


def joining(found, a, b, model):
    """The devices of one model whose first two nodes are nets a and b, in either order."""
    pair = {a.lower(), b.lower()}
    matches = [device for device in found if device[2] == model and {node.lower() for node in device[1][:2]} == pair]
    if not matches:
        raise MeasurementError(f"no {model} joins {a} and {b}")
    return matches


def kit_key(device):
    """A kit passive by model and size, which is all its value depends on at a corner."""
    return device[2], device[3]["w"], device[3]["l"]


def spiral(found, a, b):
    matches = joining(found, a, b, "spiral")
    if len(matches) != 1:
        raise MeasurementError(f"{len(matches)} spirals join {a} and {b}")
    return {name: spice_number(matches[0][3][name]) for name in ("l", "q", "fq", "cp")}


# ------------------------------------------------------------------------------
# Kit passives at the corner
# ------------------------------------------------------------------------------

def passive_values(folder, header, keys):
    """Each kit resistor's resistance and capacitor's capacitance at the corner, at 1 GHz."""
    keys = sorted(set(keys))
    lines = ["* kit passives at the corner", f'.include "{header}"']
    for k, (model, width, length) in enumerate(keys):
        lines.append(f"vp{k} p{k} 0 dc 0 ac 1")
        if model == "cap_cmim":
            lines.append(f"xp{k} p{k} 0 cap_cmim w={width} l={length} m=1")
        else:
            lines.append(f"xp{k} p{k} 0 0 {model} w={width} l={length} m=1 b=0")
    lines += [".control", "ac lin 1 1e9 1e9"]
    lines += [f"let a{k} = -i(vp{k})" for k in range(len(keys))]
    lines += ["wrdata passives.txt " + " ".join(f"a{k}" for k in range(len(keys))), ".endc", ".end", ""]
    run_deck(folder, "passives", "\n".join(lines), ["passives.txt"])

    table = read_table(os.path.join(folder, "passives.txt"))
    if table.shape != (1, 3 * len(keys)):
        raise MeasurementError(f"passives.txt has shape {table.shape}, not (1, {3 * len(keys)})")
    values = {}
    for k, key in enumerate(keys):
        impedance = 1 / complex(table[0, 3 * k + 1], table[0, 3 * k + 2])
        values[key] = -1 / (2 * np.pi * 1e9 * impedance.imag) if key[0] == "cap_cmim" else impedance.real
    return values


def combined(matches, values):
    """Parallel devices: capacitances add, resistances combine."""
    parts = [values[kit_key(device)] for device in matches]
    return sum(parts) if matches[0][2] == "cap_cmim" else 1 / sum(1 / part for part in parts)


def line_parameters(lines, keep):
    """The model's line, termination, feed and return parameters from the leaves as netlisted."""
    base = devices(lines, "base_line")
    collector = devices(lines, "collector_line")
    row = devices(lines, "gain_row")
    parameters = {}

    for prefix, found, first, second, ends in (("b", base, "b1", "b2", ("in", "b1")),
                                               ("c", collector, "c1", "c2", ("c0", "c1"))):
        section = spiral(found, first, second)
        half = spiral(found, *ends)
        if not math.isclose(half["l"], section["l"] / 2, rel_tol=1e-3):
            raise MeasurementError(f"the line's end spiral is {half['l']:g} H, not half of {section['l']:g} H")
        parameters.update({f"l{prefix}": section["l"], f"q{prefix}": section["q"], f"fq{prefix}": section["fq"],
                           f"cp{prefix}": section["cp"]})

    # terminations, feed and return: (parameter, devices, net, net, model)
    places = [("rt", base, "far", "ret", "rppd"), ("rt_damp", base, "ret", "damp", "rppd"),
              ("ct_damp", base, "damp", "gnd", "cap_cmim"), ("rt_pin", base, "ret", "term", "rppd"),
              ("r_back", collector, "c0", "ret", "rppd"), ("r_back_damp", collector, "ret", "damp", "rppd"),
              ("c_back_damp", collector, "damp", "gnd", "cap_cmim"), ("r_back_pin", collector, "ret", "back", "rppd"),
              ("r_feed", collector, "vcol", "feed", "rppd"), ("r_dc", collector, "feed", "choke", "rppd"),
              ("r_iso", collector, "choke", "c0", "rppd"),
              ("r_ret", row, "vb", "bias", "rppd"), ("r_ret_damp", row, "bias", "damp", "rppd"),
              ("c_ret", row, "damp", "gnd", "cap_cmim")]
    for name, found, a, b, model in places:
        keep[name] = joining(found, a, b, model)
    for name, a, b in (("feed", "vcol", "feed"), ("iso", "choke", "c0")):
        coil = spiral(collector, a, b)
        parameters.update({f"l_{name}": coil["l"], f"q_{name}": coil["q"], f"fq_{name}": coil["fq"],
                           f"cp_{name}": coil["cp"]})

    for tap in range(1, TAPS + 1):
        keep[f"cct_{tap}"] = joining(collector, f"c{tap}", "gnd", "cap_cmim")
    return parameters


def tap_parameters(lines, keep):
    """Each cell's divider and the wiring at its tap, from the row and the top cell.

    The row must be flat, as extracted: the schematic row holds only gain_cell instances.
    """
    row = devices(lines, "gain_row")
    top = devices(lines, "cdtwa")
    wiring = {}
    for tap in range(1, TAPS + 1):
        b, x = f"b{tap}", f"x{tap}"
        keep[f"cdiv_{tap}"] = joining(row, b, x, "cap_cmim")
        keep[f"r1_{tap}"] = joining(row, b, x, "rsil")
        keep[f"r3_{tap}"] = joining(row, x, "bias", "rppd")
        keep[f"cpad_{tap}"] = joining(row, x, "gnd", "cap_cmim")

        # extracted wiring: b to x across the divider, b to anything else as to gnd
        across = to_ground = 0.0
        for _, nodes, model, values in row:
            if model == "c" and b in [node.lower() for node in nodes]:
                other = [node.lower() for node in nodes if node.lower() != b]
                if other == [x]:
                    across += spice_number(values["c"])
                else:
                    to_ground += spice_number(values["c"])
        line_wire = sum(spice_number(device[3]["c"]) for device in joining(top, b, "gnd", "c"))
        wire_c = sum(spice_number(device[3]["c"]) for device in joining(top, f"c{tap}", "gnd", "c"))
        wiring[tap] = {"cdiv_extra": across, "cb_extracted": to_ground, "cbt": to_ground + line_wire,
                       "cct_extra": wire_c}
    return wiring


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def amplifier_deck(header, netlist, dut, ending):
    """Header, cells, the top and board parts, dut and the amplifier's surroundings."""
    return "\n".join([
        "* cdtwa bench model",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/hw/cdtwa.spice"',
        f'.include "{ROOT}/hw/application.spice"',
        *dut,
        read_text(os.path.join(ROOT, "bench", "model_amp.spice")),
        *ending,
        ".end",
        "",
    ])


TRANSISTORS = [".subckt dut in out vcc gnd term back vcol",
               "xamp in out vcc gnd term back vcol cdtwa",
               ".ends dut"]

LEVEL_NETS = [f"b{tap}" for tap in range(1, TAPS + 1)] + [f"c{tap}" for tap in range(1, TAPS + 1)] + ["c0"]

PORTS = ["v1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
         "v2 outx 0 dc 0 ac 0 portnum 2 z0 50"]


def sp_control(name, levels):
    lines = [".control", "op"]
    if levels:
        lines += [f"print v(xdut.xamp.{net})" for net in LEVEL_NETS]
    return lines + [f"sp {SP_SWEEP}", "let Rbase = 50", f"wrs2p {name}.s2p", ".endc"]


def operating_levels(text):
    levels = {}
    for net in LEVEL_NETS:
        found = re.findall(rf"^v\(xdut\.xamp\.{net}\)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise MeasurementError(f"the operating point printed v({net}) {len(found)} times")
        levels[net] = float(found[0])
    if not levels["c1"] > levels["b1"] + 0.5:
        raise MeasurementError(f"c1 sits at {levels['c1']:.3g} V against b1 at {levels['b1']:.3g} V: the bias is off")
    return levels


def fixture_deck(header, netlist, levels):
    """The tap fixture: each tap source driven alone in turn, then the drive sweep at every tap."""
    sources = [f"vb{tap}" for tap in range(1, TAPS + 1)] + [f"vc{tap}" for tap in range(1, TAPS + 1)]
    start, stop, points = Y_SWEEP
    control = [".control", "op"]
    for source in sources:
        control += [f"alter @{source}[acmag] = 1", f"ac lin {points} {start} {stop}"]
        control += [f"let i_{other} = -i({other})" for other in sources]
        control += [f"wrdata y_{source}.txt " + " ".join(f"i_{other}" for other in sources),
                    f"alter @{source}[acmag] = 0"]

    period = 1 / COMPARE_AT
    steps = []
    for k, amplitude in enumerate(TAP_DRIVE):
        steps += [f"{k * TAP_PERIODS * period + 1e-13:.6e} {amplitude:.6g}", f"{(k + 1) * TAP_PERIODS * period:.6e} {amplitude:.6g}"]
    stop = len(TAP_DRIVE) * TAP_PERIODS * period
    control += [f"tran {period / 100:.4g} {stop:.6e} 0 {period / 100:.4g}"]
    control += [f"let i_{source} = -i({source})" for source in sources[TAPS:]]
    control += ["wrdata drive.txt " + " ".join(f"i_{source}" for source in sources[TAPS:]), ".endc"]

    return "\n".join([
        "* cdtwa tap fixture",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".param " + " ".join(f"level_{net}={value:.9g}" for net, value in levels.items()),
        read_text(os.path.join(ROOT, "bench", "tap_fixture.spice")),
        "* drive sweep: a staircase of tone amplitudes",
        "vamp amp 0 pwl(" + " ".join(steps) + ")",
        f"bswing swing 0 v = v(amp)*sin(2*pi*{COMPARE_AT:g}*time)",
        *control,
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def y_matrices(folder):
    """Per tap, frequency and the 2x2 Y-matrix from b to c, with the other taps' sources shorted."""
    currents = {}
    for source in [f"vb{tap}" for tap in range(1, TAPS + 1)] + [f"vc{tap}" for tap in range(1, TAPS + 1)]:
        table = read_table(os.path.join(folder, f"y_{source}.txt"))
        if table.shape != (Y_SWEEP[2], 6 * TAPS):
            raise MeasurementError(f"y_{source}.txt has shape {table.shape}, not ({Y_SWEEP[2]}, {6 * TAPS})")
        freq = table[:, 0]
        currents[source] = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(2 * TAPS)]
    matrices = {}
    for tap in range(1, TAPS + 1):
        y = np.zeros((len(freq), 2, 2), complex)
        for column, source in enumerate((f"vb{tap}", f"vc{tap}")):
            y[:, 0, column] = currents[source][tap - 1]
            y[:, 1, column] = currents[source][TAPS + tap - 1]
        matrices[tap] = y
    return freq, matrices


def drive_gains(folder):
    """Per tap, the fundamental transconductance from b to c at each step of the drive sweep."""
    table = read_table(os.path.join(folder, "drive.txt"))
    time = table[:, 0]
    period = 1 / COMPARE_AT
    gains = {tap: [] for tap in range(1, TAPS + 1)}
    for k, amplitude in enumerate(TAP_DRIVE):
        start = (k * TAP_PERIODS + TAP_SETTLE) * period
        stop = (k + 1) * TAP_PERIODS * period
        for tap in range(1, TAPS + 1):
            current = fundamental(time, table[:, 2 * tap - 1], COMPARE_AT, start, stop)
            gains[tap].append(abs(current) / amplitude)
    return gains


def model_card(values, wiring, taps, line):
    """The .model card of cdtwa_model with every parameter, one per line."""
    entries = [("n", TAPS)] + sorted(line.items())
    for tap in range(1, TAPS + 1):
        cell = taps[tap]
        entries += [(f"cbt_{tap}", wiring[tap]["cbt"]),
                    (f"cct_{tap}", values[f"cct_{tap}"] + wiring[tap]["cct_extra"]),
                    (f"cdiv_{tap}", values[f"cdiv_{tap}"] + wiring[tap]["cdiv_extra"]),
                    (f"r1_{tap}", values[f"r1_{tap}"]), (f"r3_{tap}", values[f"r3_{tap}"]),
                    (f"cpad_{tap}", values[f"cpad_{tap}"])]
        entries += [(f"{name}_{tap}", cell[name]) for name in ("rb", "cin", "gin", "tz", "tp", "tau", "gm", "vx", "go", "co")]
    return [".model cdtwa_taps cdtwa_model"] + [f"+ {name}={value:.6g}" for name, value in entries]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def tone_control():
    """The model's tone sweep at 20 GHz: one transient a power, the output written each time."""
    period = 1 / COMPARE_AT
    lines = [".control", "op"]
    for k, power in enumerate(TONE_DBM):
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        lines += [f"alter @vtone[sin] = [ 0 {amplitude:.6g} {COMPARE_AT:g} ]",
                  f"tran {period / 50:.4g} {TONE_PERIODS * period:.6e} 0 {period / 50:.4g}",
                  f"wrdata tone_{k}.txt v(outx)"]
    return lines + [".endc"]


TONE = ["vtone src 0 dc 0 sin(0 0 20e9)",
        "rsrc src rfin 50",
        "rload outx 0 50"]


def tone_powers(folder):
    """Output power of the fundamental (dBm) in the last periods of each tone run."""
    period = 1 / COMPARE_AT
    powers = []
    for k in range(len(TONE_DBM)):
        table = read_table(os.path.join(folder, f"tone_{k}.txt"))
        amplitude = abs(fundamental(table[:, 0], table[:, 1], COMPARE_AT, (TONE_PERIODS - TONE_WINDOW) * period,
                                    TONE_PERIODS * period))
        powers.append(10 * np.log10(amplitude ** 2 / (2 * 50) / 1e-3))
    return np.array(powers)


def s21_at(path, at):
    freq, s = read_touchstone(path)
    return freq, s, value_at(freq, db(s[:, 1, 0]), at, "s21")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m rf.model",
                                     description="Characterise gain_row's taps, run the model and print its figures.")
    parser.parse_args(arguments)
    environment = signoff_environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    folder = environment["SIGNOFF_DIR"]
    header = os.path.abspath(environment["SIGNOFF_HEADER"])
    netlist = os.path.abspath(environment["SIGNOFF_NETLIST"])
    lines = flatten(netlist) + flatten(os.path.join(ROOT, "hw", "cdtwa.spice"))

    # transistors: operating levels and S-parameters
    text = run_deck(folder, "amplifier", amplifier_deck(header, netlist, TRANSISTORS, PORTS + sp_control("amplifier", True)),
                    ["amplifier.s2p"])
    levels = operating_levels(text)

    # passives of the leaves and the row, at the corner
    keep = {}
    line = line_parameters(lines, keep)
    wiring = tap_parameters(lines, keep)
    values = passive_values(folder, header, [kit_key(device) for matches in keep.values() for device in matches])
    found = {name: combined(matches, values) for name, matches in keep.items()}
    line.update({name: found[name] for name in found if not re.search(r"_\d+$", name)})

    # taps: Y-matrices and drive sweep
    run_deck(folder, "fixture", fixture_deck(header, netlist, levels),
             [f"y_v{kind}{tap}.txt" for kind in "bc" for tap in range(1, TAPS + 1)] + ["drive.txt"])
    freq, matrices = y_matrices(folder)
    gains = drive_gains(folder)
    taps = {}
    for tap in range(1, TAPS + 1):
        divider = {"r1": found[f"r1_{tap}"], "cdiv": found[f"cdiv_{tap}"] + wiring[tap]["cdiv_extra"],
                   "r3": found[f"r3_{tap}"], "cpad": found[f"cpad_{tap}"]}
        # the row's own wiring at b is part of y11, and goes to cbt in the model
        y = matrices[tap].copy()
        y[:, 0, 0] -= 2j * np.pi * freq * wiring[tap]["cb_extracted"]
        try:
            taps[tap] = fit_tap(freq, y, divider, at=COMPARE_AT)
            taps[tap]["vx"] = tanh_vx(compression_amplitude(TAP_DRIVE, gains[tap]), taps[tap]["drive"])
        except MeasurementError as error:
            raise MeasurementError(f"tap {tap}: {error}") from None
    card = model_card(found, wiring, taps, line)
    with open(os.path.join(folder, "cdtwa_taps.spice"), "w") as stream:
        stream.write("* cdtwa model parameters, written by rf/model.py from this run's characterisation\n")
        stream.write("\n".join(card) + "\n")

    # model: S-parameters and the tone sweep
    model = [".subckt dut in out vcc gnd term back vcol",
             "nmodel in out vcc gnd term back vcol cdtwa_taps",
             ".ends dut", *card]
    run_deck(folder, "model_sp", amplifier_deck(header, netlist, model, PORTS + sp_control("model", False)), ["model.s2p"])
    run_deck(folder, "model_tone", amplifier_deck(header, netlist, model, TONE + tone_control()),
             [f"tone_{k}.txt" for k in range(len(TONE_DBM))])
    output = tone_powers(folder)
    with open(os.path.join(folder, "model_p1db.txt"), "w") as stream:
        stream.write("pin_dbm pout_dbm\n")
        stream.writelines(f"{power:.3f} {out:.4f}\n" for power, out in zip(TONE_DBM, output))
    _, p1db_out = compression_point(TONE_DBM, output)

    _, _, s21_transistors = s21_at(os.path.join(folder, "amplifier.s2p"), COMPARE_AT)
    model_freq, model_s, s21_model = s21_at(os.path.join(folder, "model.s2p"), COMPARE_AT)
    _, deviation = delay_statistics(model_freq, group_delay(model_freq, model_s[:, 1, 0]))

    figures = [("s21_err_db", abs(s21_model - s21_transistors)),
               ("s21_model_20g_db", s21_model), ("s21_transistors_20g_db", s21_transistors),
               ("gd_dev_ps", deviation * 1e12), ("p1db_out_dbm", p1db_out)]
    for tap in range(1, TAPS + 1):
        figures += [(f"gm_{tap}_ms", taps[tap]["gm"] * 1e3), (f"vx_{tap}_mv", taps[tap]["vx"] * 1e3)]
    notes = ["model figures: s21_model_20g_db, gd_dev_ps and p1db_out_dbm are the model's; "
             "s21_transistors_20g_db is that of the transistors as netlisted for this corner"]
    for tap in range(1, TAPS + 1):
        if taps[tap]["floored"]:
            notes.append(f"tap {tap}: the input's real part falls with frequency (emitter capacitor), "
                         f"so {' and '.join(taps[tap]['floored'])} {'are' if len(taps[tap]['floored']) > 1 else 'is'} floored at 0")
    report(figures, notes)


if __name__ == "__main__":
    run("rf.model", main)
