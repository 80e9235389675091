# ==============================================================================
# rf/feed.py  --  base feed against the division capacitor's reactance
# ==============================================================================

import argparse
import math
import os

from rf.common import MeasurementError, report, run
from rf.model import ROOT, TAPS, combined, devices, joining, kit_key, passive_values
from rf.spice import flatten, signoff_environment

AT = 1e9


def reactance(capacitance, freq=AT):
    if not capacitance > 0:
        raise MeasurementError(f"the division capacitor comes out at {capacitance:g} F")
    return 1 / (2 * math.pi * freq * capacitance)


def feed_ratio(resistance, capacitance, freq=AT):
    """The feed's resistance over the division capacitor's reactance at freq."""
    if not resistance > 0:
        raise MeasurementError(f"the base feed comes out at {resistance:g} ohm")
    return resistance / reactance(capacitance, freq)


def row_parts(lines):
    """Each tap's base feed (rppd from bias to x) and division capacitor (cap_cmim from b to x)."""
    row = devices(lines, "gain_row")
    parts = {}
    for tap in range(1, TAPS + 1):
        parts[tap] = {"feed": joining(row, f"x{tap}", "bias", "rppd"),
                      "cdiv": joining(row, f"b{tap}", f"x{tap}", "cap_cmim")}
    return parts


def least_ratio(values):
    """(tap, ratio, feed, reactance) of the tap with the least ratio; values maps tap -> (feed, cdiv)."""
    if not values:
        raise MeasurementError("no tap to judge")
    found = [(tap, feed_ratio(feed, cdiv), feed, reactance(cdiv)) for tap, (feed, cdiv) in values.items()]
    return min(found, key=lambda item: item[1])


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m rf.feed",
                                     description="Each cell's base feed over its division capacitor's "
                                                 "reactance at 1 GHz, the kit's devices simulated alone.")
    parser.parse_args(arguments)
    environment = signoff_environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    folder = environment["SIGNOFF_DIR"]
    header = os.path.abspath(environment["SIGNOFF_HEADER"])
    lines = flatten(os.path.abspath(environment["SIGNOFF_NETLIST"])) + flatten(os.path.join(ROOT, "hw", "cdtwa.spice"))

    parts = row_parts(lines)
    simulated = passive_values(folder, header, [kit_key(device) for tap in parts.values()
                                                for matches in tap.values() for device in matches])
    values = {tap: (combined(found["feed"], simulated), combined(found["cdiv"], simulated))
              for tap, found in parts.items()}
    tap, ratio, feed, x_div = least_ratio(values)
    report([("feed_ratio", ratio), ("feed_ohm", feed), ("xdiv_ohm", x_div), ("feed_tap", tap)],
           [f"feed: the least of the {len(values)} taps, each device simulated alone at {AT / 1e9:g} GHz"])


if __name__ == "__main__":
    run("rf.feed", main)
