# ==============================================================================
# feed_rule.py  --  edited rows for the base-feed attempts
# ==============================================================================
"""Write the extracted row and ptat_bias as edited for one attempt at the feed rule.

Each attempt of doc/failures.md 16.1 is an edit of the capacitance-extracted row,
build/extracted/gain_row.spice (`signoff extract signoff/gain_row.toml gain_row`), and of
the schematic netlist build/ptat_bias.spice; the layout is not redrawn. The edited pair goes
to OUT/gain_row.spice and OUT/ptat_bias.spice, which studies/feed_rule.toml simulates in
place of the drawn row (`-D attempt=OUT`). Attempt 0 is the row as drawn. Devices are found
by their nets and sizes, so an edit that finds nothing, or more than it expects, stops.
"""

import argparse
import os
import re
import sys

ROW = "build/extracted/gain_row.spice"
PTAT = "build/ptat_bias.spice"

# feed (w, l in um), lower arm length (um, 1 um wide), reference feed: fourth resistor and the
# three upper ones (um, 0.5 um wide), its source, xrs kept, integrator copies, ioff scale
ATTEMPTS = {
    0: {},
    1: {"feed": (1.0, 26.0), "arm": 1.81, "r4": 52.0},
    2: {"feed": (1.0, 26.0), "arm": 1.81, "r4": 1.0, "sense": "ret"},
    3: {"feed": (1.0, 26.0), "arm": 1.81, "r4": 1.0, "sense": "ret", "no_xrs": True, "integrator": 4},
    4: {"feed": (0.5, 13.2), "arm": 1.81, "r4": 1.0, "sense": "ret", "no_xrs": True, "integrator": 4,
        "chain": 5.0, "ioff": 1.25},
}


class EditError(Exception):
    pass


def fields(line):
    words = line.split()
    if not words or words[0][0].upper() not in "XC":
        return None
    return words


def rename(line, old, new):
    return re.sub(rf"(?<![\w]){re.escape(old)}(?![\w])", new, line)


def one(found, what):
    if len(found) != 1:
        raise EditError(f"{what}: {len(found)} devices found, 1 expected")
    return found[0]


def rppd_between(lines, a, b, size=None):
    """Indices of the rppd devices whose two terminals are nets a and b (and of the given size)."""
    found = []
    for index, line in enumerate(lines):
        words = fields(line)
        if words and "rppd" in words and set(words[1:3]) == {a, b} and (size is None or size in line):
            found.append(index)
    return found


def edit_row(lines, attempt):
    lines = list(lines)

    # the old bias net becomes the return: the lower arms, its 5 ohm and 40 pF, its wiring
    arms = [index for k in range(1, 5) for index in rppd_between(lines, f"x{k}", "bias", "l=1.66u w=1u")]
    if len(arms) != 4:
        raise EditError(f"R3: {len(arms)} of the 4 cells' feeds found")
    xrs = one(rppd_between(lines, "vb", "bias", "l=2.04u w=2u"), "xrs")
    out = []
    for index, line in enumerate(lines):
        words = fields(line)
        if index in arms:
            tap = next(net for net in words[1:3] if net.startswith("x"))
            w, l = attempt["feed"]
            out.append(f"{words[0]} {tap} ret gnd rppd l={attempt['arm']}u w=1u")
            out.append(f"{words[0]}f {tap} bias gnd rppd l={l}u w={w}u")
        elif index == xrs:
            # no_xrs: xrs shorted by a 40 um wide, 0.5 um long rppd (about 3 ohm), keeping the nets
            out.append(re.sub(r"l=2.04u w=2u", "l=0.5u w=40u", line) if attempt.get("no_xrs") else line)
        elif words and "bias" in words[1:3]:
            out.append(rename(line, "bias", "ret"))
        else:
            out.append(line)
    lines = out

    # the reference's feed chain: vb - R1 - R2 - R3 - ioff - R4 - base
    chain = []
    net = "vb"
    for _ in range(3):
        index = one([i for i in range(len(lines)) if fields(lines[i]) and "rppd" in fields(lines[i])
                     and net in fields(lines[i])[1:3] and "l=8u w=0.5u" in lines[i] and i not in chain],
                    f"feed chain from {net}")
        chain.append(index)
        words = fields(lines[index])
        net = words[2] if words[1] == net else words[1]
    if net != "ioff":
        raise EditError(f"the feed chain ends at {net}, not ioff")
    r4 = one(rppd_between(lines, "ioff", "xmirror_base", "l=8u w=0.5u"), "the reference's fourth feed resistor")
    lines[r4] = lines[r4].replace("l=8u", f"l={attempt['r4']}u")
    if "chain" in attempt:
        for index in chain:
            lines[index] = lines[index].replace("l=8u", f"l={attempt['chain']}u")
    if "sense" in attempt:
        lines[chain[0]] = rename(lines[chain[0]], "vb", attempt["sense"])

    # the mirror's integrator: copies of its strips in parallel
    strips = [index for index, line in enumerate(lines)
              if fields(line) and "cap_cmim" in line and set(fields(line)[1:3]) == {"iref", "xmirror_czero"}]
    if not strips:
        raise EditError("the mirror's integrator has no strip")
    copies = [rename(lines[index], fields(lines[index])[0], f"{fields(lines[index])[0]}i{copy}")
              for copy in range(attempt.get("integrator", 1) - 1) for index in strips]
    ends = one([index for index, line in enumerate(lines) if line.lower().startswith(".ends")], ".ends")
    return lines[:ends] + copies + lines[ends:]


def edit_ptat(lines, scale):
    """ioff scaled: its PMOS source wider, its return to gnd shorter, by the same factor."""
    out = []
    source = 0
    for line in lines:
        match = re.match(r"^(XM14 ioff amp_out vcc vcc sg13_hv_pmos w=)([\d.]+)u(.*)$", line)
        if match:
            line = f"{match[1]}{float(match[2]) * scale:g}u{match[3]}"
            source += 1
        elif re.search(r"rppd w=0.5u l=450u", line):
            line = line.replace("l=450u", f"l={450 / scale:g}u")
        out.append(line)
    if source != 1:
        raise EditError("ptat_bias has no ioff source M14")
    return out


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("attempt", type=int, choices=sorted(ATTEMPTS))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(arguments)
    attempt = ATTEMPTS[args.attempt]
    try:
        with open(ROW) as stream:
            row = stream.read().splitlines()
        with open(PTAT) as stream:
            ptat = stream.read().splitlines()
        if attempt:
            row = edit_row(row, attempt)
        if "ioff" in attempt:
            ptat = edit_ptat(ptat, attempt["ioff"])
    except (OSError, EditError) as error:
        print(f"feed_rule: {error}", file=sys.stderr)
        return 2
    os.makedirs(args.out, exist_ok=True)
    for name, lines in (("gain_row.spice", row), ("ptat_bias.spice", ptat)):
        with open(os.path.join(args.out, name), "w") as stream:
            stream.write(f"* {name}, attempt {args.attempt} of studies/feed_rule.py\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
