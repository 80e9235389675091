# ==============================================================================
# netcap.py  --  wiring capacitance of named nets in an extracted netlist
# ==============================================================================
# Sums the coupling capacitors (C lines) of each named net: in total, to gnd,
# and to its three largest neighbours. A net that is absent is an error.

import sys
from collections import defaultdict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    text = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    try:
        return float(text)
    except ValueError:
        return float(text[:-1]) * UNITS[text[-1]]


def read_caps(path, ground):
    caps = defaultdict(lambda: defaultdict(float))
    with open(path) as netlist:
        for line in netlist:
            parts = line.split()
            if len(parts) < 4 or not parts[0].upper().startswith("C"):
                continue
            a, b, c = parts[1], parts[2], value(parts[3])
            caps[a][b] += c
            caps[b][a] += c
    if ground not in caps:
        sys.exit(f"{path}: no capacitor on {ground}")
    return caps


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: netcap.py EXTRACTED.spice NET [NET ...]   (gnd is the ground net)")
    caps = read_caps(argv[1], "gnd")
    print(f"{'net':<10} {'total fF':>9} {'to gnd fF':>10}  largest others (fF)")
    missing = []
    for net in argv[2:]:
        if net not in caps:
            missing.append(net)
            continue
        total = sum(caps[net].values()) * 1e15
        gnd = caps[net].get("gnd", 0.0) * 1e15
        others = sorted(((c, n) for n, c in caps[net].items() if n != "gnd"), reverse=True)[:3]
        listed = ", ".join(f"{n} {c * 1e15:.2f}" for c, n in others)
        print(f"{net:<10} {total:9.2f} {gnd:10.2f}  {listed}")
    if missing:
        sys.exit(f"no capacitor on: {' '.join(missing)}")


if __name__ == "__main__":
    main(sys.argv)
