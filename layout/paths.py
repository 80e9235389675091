# ==============================================================================
# paths.py  --  current-sized paths of gain_row, measured in its GDS
# ==============================================================================
# $PYTHON_EXE layout/paths.py check GDS TCL    each path of TCL's `sized` table, measured in GDS (JSON)
# $PYTHON_EXE layout/paths.py table TCL        the `sized` table alone (JSON)
# $PYTHON_EXE layout/paths.py draw SPEC GDS    a GDS from a JSON list of boxes, texts and cells
#
# check: the net of each path is traced from its labels (texttype 25 of a metal) through
# the top cell's own wiring: metal layers joined by the via layers between them, as
# klayout's LayoutToNetlist extracts them from the top cell's shapes alone. Shapes
# inside subcells are the kit's devices, not wiring, and take no part. Then, in the path's
# scope (the whole net, or cell k's window x_k +- pitch/2 with x_k the x of label c<k>):
# - a via layer's cuts are grouped into arrays, cuts closer than the layer's array space
#   rule plus JOIN_MARGIN being one array, an array counting in a window when its cuts
#   reach into it; the least array must hold the stated count;
# - a metal layer's net polygons must be the stated width wide wherever they lie in the
#   scope (Region.width_check of the net's merged polygons, its edge pairs that reach into
#   the scope), the least width seen being the figure found.
# A listed layer with no shape of the net in scope fails, as does a net whose label is
# not found. Exit 0 when every check passes, 1 when one fails, 2 when the GDS, the table
# (or one of its lines) or a kit rule can't be read.
# table needs no klayout module; check and draw need it (pya).

import json
import math
import os
import re
import sys
from pathlib import Path

# SG13G2 GDS layers, drawing datatype 0 and label texttype 25, as the kit's DRC deck
# names them (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc: metal1_drw = 8/0,
# metal1_text = 8/25, ...)
METALS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67, "topmetal1": 126,
          "topmetal2": 134}
LABEL = 25
# via layer: GDS layer, metal below, metal above
VIAS = {"via1": (19, "metal1", "metal2"), "via2": (29, "metal2", "metal3"), "via3": (49, "metal3", "metal4"),
        "via4": (66, "metal4", "metal5"), "topvia1": (125, "metal5", "topmetal1"),
        "topvia2": (133, "topmetal1", "topmetal2")}

# Array space of each via layer, by rule name in the kit's DRC values
# (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json; SG13G2 Layout Rules):
# V1.b1 and Vn.b1 are the space inside an array of more than 3 x 3 cuts (0.29 um, the
# widest space Magic's cut grid uses), TV1.b and TV2.b the only space rules of TopVia1
# and TopVia2.
SPACE_RULES = {"via1": "V1_b1", "via2": "Vn_b1", "via3": "Vn_b1", "via4": "Vn_b1", "topvia1": "TV1_b",
               "topvia2": "TV2_b"}
RULES_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
JOIN_MARGIN = 0.05     # um above the array space: cuts this much further apart are another array
WIDTH_PROBE = 1.5      # width_check runs to this times the stated width: the least width found
                       # below it is reported (a probe far above the figure costs minutes on a mesh)
TOP = "gain_row"

KEYS = {"net", "scope", "mA"} | set(VIAS) | set(METALS)
TABLE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+\{([^{}]*)\}\s*$")
NUMBER = r"[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"


class Unreadable(Exception):
    """A file, table line, label or rule that the check can't read: never a pass."""


# ------------------------------------------------------------------------------
# The `sized` table and the pitch of the Tcl script
# ------------------------------------------------------------------------------

def parse_figures(name, body):
    tokens = body.split()
    if not tokens or len(tokens) % 2:
        raise Unreadable(f"sized line '{name}': keys and values do not pair up: {body.strip()!r}")
    entry = {}
    for key, value in zip(tokens[::2], tokens[1::2]):
        if key not in KEYS:
            raise Unreadable(f"sized line '{name}': unknown key '{key}'")
        if key in entry:
            raise Unreadable(f"sized line '{name}': key '{key}' given twice")
        if key == "net":
            if not re.fullmatch(r"[A-Za-z0-9_]*(%d)?[A-Za-z0-9_]*", value) or value == "%d":
                raise Unreadable(f"sized line '{name}': net '{value}' is not a label name")
            entry[key] = value
        elif key == "scope":
            if value not in ("cell", "row"):
                raise Unreadable(f"sized line '{name}': scope '{value}' is neither cell nor row")
            entry[key] = value
        elif key in VIAS:
            if not re.fullmatch(r"[1-9][0-9]*", value):
                raise Unreadable(f"sized line '{name}': {key} '{value}' is not a whole number of cuts")
            entry[key] = int(value)
        else:
            if not re.fullmatch(NUMBER, value) or float(value) <= 0:
                raise Unreadable(f"sized line '{name}': {key} '{value}' is not a positive number")
            entry[key] = float(value)
    for key in ("net", "scope", "mA"):
        if key not in entry:
            raise Unreadable(f"sized line '{name}': no '{key}'")
    if not set(entry) & (set(VIAS) | set(METALS)):
        raise Unreadable(f"sized line '{name}': no layer listed")
    if "%d" in entry["net"] and entry["scope"] != "cell":
        raise Unreadable(f"sized line '{name}': net '{entry['net']}' has %d but scope row")
    return entry


def read_table(tcl):
    """The `sized` table of a Tcl script: {path: {net, scope, mA, layer: figure}}, in order."""
    path = Path(tcl)
    if not path.is_file():
        raise Unreadable(f"no Tcl script {tcl}")
    lines = path.read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(r"^\s*set\s+sized\s", line)]
    if not starts:
        raise Unreadable(f"no `set sized {{` table in {tcl}")
    if len(starts) > 1:
        raise Unreadable(f"`set sized` appears {len(starts)} times in {tcl} (lines "
                         + ", ".join(str(i + 1) for i in starts) + ")")
    first = starts[0]
    if not re.fullmatch(r"\s*set\s+sized\s+\{\s*", lines[first]):
        raise Unreadable(f"{tcl}:{first + 1}: unparsed: the table opens as `set sized {{` alone on its line")
    table = {}
    for number in range(first + 1, len(lines)):
        line = lines[number]
        if re.fullmatch(r"\s*\}\s*", line):
            break
        if not line.strip():
            continue
        match = TABLE_LINE.match(line)
        if not match:
            raise Unreadable(f"{tcl}:{number + 1}: unparsed line in the sized table: {line.strip()!r}")
        if match[1] in table:
            raise Unreadable(f"{tcl}:{number + 1}: path '{match[1]}' given twice")
        table[match[1]] = parse_figures(match[1], match[2])
    else:
        raise Unreadable(f"{tcl}:{first + 1}: the sized table is not closed by a line `}}`")
    if not table:
        raise Unreadable(f"{tcl}:{first + 1}: the sized table is empty")
    return table


def read_pitch(tcl):
    found = re.findall(rf"^set\s+pitch\s+({NUMBER})\s*(?:;#.*)?$", Path(tcl).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise Unreadable(f"{tcl}: {len(found)} lines `set pitch NUMBER`, one needed")
    return float(found[0])


def kit_rules(names):
    """Values (um) of the named rules in the kit's DRC values."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unreadable("PDK_ROOT is not set: the rules' values come from the kit")
    rules_file = Path(root) / RULES_FILE
    if not rules_file.is_file():
        raise Unreadable(f"no kit DRC values at {rules_file}")
    rules = json.loads(rules_file.read_text()).get("drc_rules", {})
    missing = [name for name in names if name not in rules]
    if missing:
        raise Unreadable(f"rule {', '.join(missing)} is not in {rules_file}")
    return {name: float(rules[name]) for name in names}


def array_spaces():
    """Array space (um) of each via layer, from the kit's DRC values, by rule name."""
    values = kit_rules(SPACE_RULES.values())
    return {via: {"rule": rule.replace("_", "."), "space": values[rule], "join": round(values[rule] + JOIN_MARGIN, 4)}
            for via, rule in SPACE_RULES.items()}


# ------------------------------------------------------------------------------
# The top cell's own wiring
# ------------------------------------------------------------------------------

def read_top(gds):
    """The layout of GDS and its cell TOP."""
    import pya
    if not Path(gds).is_file():
        raise Unreadable(f"no GDS {gds}")
    layout = pya.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Unreadable(f"{gds} does not read: {error}")
    if not layout.has_cell(TOP):
        raise Unreadable(f"{gds} has no cell {TOP}")
    return layout, layout.cell(TOP)


class Wiring:
    """The top cell's own wiring, its nets extracted by klayout, and the top cell's metal labels."""

    def __init__(self, gds):
        import pya
        self.pya = pya
        layout, top = read_top(gds)
        self.dbu = layout.dbu
        # depth 0: the top cell's shapes only, never those of the device cells it places
        shapes = pya.RecursiveShapeIterator(layout, top, [])
        shapes.max_depth = 0
        self.l2n = pya.LayoutToNetlist(shapes)
        self.layers = {}
        for name, layer in METALS.items():
            self.layers[name] = self.l2n.make_layer(layout.layer(layer, 0), name)
            self.l2n.connect(self.layers[name])
        for name, (layer, low, high) in VIAS.items():
            self.layers[name] = self.l2n.make_layer(layout.layer(layer, 0), name)
            self.l2n.connect(self.layers[name])
            self.l2n.connect(self.layers[name], self.layers[low])
            self.l2n.connect(self.layers[name], self.layers[high])
        self.l2n.extract_netlist()
        self.labels = {}
        for name, layer in METALS.items():
            index = layout.find_layer(layer, LABEL)
            if index is None:
                continue
            for shape in top.shapes(index).each(pya.Shapes.STexts):
                text = shape.text
                self.labels.setdefault(text.string, []).append((name, text.x, text.y))
        self.extent = top.bbox().enlarged(1000, 1000)

    def label_x(self, net):
        """x (dbu) of the one position of label `net`."""
        places = sorted({x for _, x, _ in self.labels.get(net, [])})
        if len(places) != 1:
            raise Unreadable(f"label '{net}' found at {len(places)} x positions in {TOP}, one needed")
        return places[0]

    def trace(self, net):
        """The net: every top-cell net that one of its labels lies on (a label on a shape's edge
        counts as on it)."""
        pya = self.pya
        if net not in self.labels:
            raise Unreadable(f"label '{net}' is not in {TOP} (texttype {LABEL} of any metal)")
        found = {}
        for layer, x, y in self.labels[net]:
            for dx, dy in ((0, 0), (1, 0), (-1, 0), (0, 1), (0, -1)):
                hit = self.l2n.probe_net(self.layers[layer], pya.Point(x + dx, y + dy))
                if hit is not None:
                    found[hit.cluster_id] = hit
                    break
        if not found:
            raise Unreadable(f"label '{net}' lies on no top-cell shape of its metal")
        return Net(self, list(found.values()))

    def arrays(self, cuts, join):
        """Arrays of cuts, cuts closer than join (um) being one: [(count, least and largest cut centre x
        in dbu, bounding box in dbu)]."""
        half = int(math.ceil(join / self.dbu / 2))
        result = []
        for group in cuts.sized(half).merged().each():
            members = cuts.interacting(self.pya.Region(group))
            centres = [polygon.bbox().center().x for polygon in members.each()]
            result.append((members.count(), min(centres), max(centres), members.bbox()))
        return result

    def narrow(self, polygons, limit):
        """Region.width_check of the polygons at limit (um): [(width in um, bounding box in dbu)]."""
        pairs = polygons.width_check(int(round(limit / self.dbu)))
        return [(pair.distance() * self.dbu, pair.bbox()) for pair in pairs.each()]


class Net:
    """One traced net: its merged shapes on a layer, taken when first asked for."""

    def __init__(self, wiring, parts):
        self.wiring, self.parts, self.shapes = wiring, parts, {}

    def __getitem__(self, name):
        if name not in self.shapes:
            wiring = self.wiring
            region = wiring.pya.Region()
            for part in self.parts:
                region += wiring.l2n.shapes_of_net(part, wiring.layers[name], True)
            self.shapes[name] = region.merged()
        return self.shapes[name]

    def cuts(self, via):
        """The net's cuts on a via layer, each merged via polygon one cut; a cut belongs to the
        net when it joins two of the net's metals."""
        _, low, high = VIAS[via]
        return self[via].interacting(self[low]).interacting(self[high])


# ------------------------------------------------------------------------------
# The check
# ------------------------------------------------------------------------------

def check(gds, tcl):
    table = read_table(tcl)
    spaces = array_spaces()
    wiring = Wiring(gds)
    pitch = read_pitch(tcl) if any(entry["scope"] == "cell" for entry in table.values()) else None
    pya = wiring.pya
    rows = []
    nets = {}
    groups = {}
    widths = {}
    for path, entry in table.items():
        cells = [1, 2, 3, 4] if entry["scope"] == "cell" else [None]
        layers = [key for key in entry if key in VIAS or key in METALS]
        for cell in cells:
            net = entry["net"].replace("%d", str(cell)) if cell else entry["net"]
            head = {"path": path, "net": net, "cell": cell, "mA": entry["mA"]}
            try:
                if net not in nets:
                    nets[net] = wiring.trace(net)
                traced = nets[net]
                if cell:
                    centre, half = wiring.label_x(f"c{cell}"), int(round(pitch / 2 / wiring.dbu))
                    x1, x2 = centre - half, centre + half
                else:
                    x1, x2 = wiring.extent.left, wiring.extent.right
            except Unreadable as error:
                rows += [dict(head, layer=layer, stated=entry[layer], found=None, passed=False, reason=str(error))
                         for layer in layers]
                continue
            where = f"net {net}" + (f" in cell {cell}'s window" if cell else "")
            for layer in layers:
                stated = entry[layer]
                row = dict(head, layer=layer, stated=stated)
                if layer in VIAS:
                    if (net, layer) not in groups:
                        groups[net, layer] = wiring.arrays(traced.cuts(layer), spaces[layer]["join"])
                    arrays = [a for a in groups[net, layer] if a[2] >= x1 and a[1] <= x2]
                    counts = sorted(a[0] for a in arrays)
                    row["arrays"] = counts
                    row["found"] = counts[0] if counts else None
                    if not counts:
                        row["reason"] = f"no {layer} cut of {where}"
                    elif counts[0] < stated:
                        least = min(arrays, key=lambda a: a[0])[3]
                        row["reason"] = (f"{layer} array of {counts[0]} cuts at x {least.left * wiring.dbu:.2f} to "
                                         f"{least.right * wiring.dbu:.2f}, y {least.bottom * wiring.dbu:.2f} to "
                                         f"{least.top * wiring.dbu:.2f} um is under {stated}")
                else:
                    # width is within a polygon: one width_check of the whole net, its edge pairs
                    # then taken where they reach into the window
                    probe = round(WIDTH_PROBE * stated, 4)
                    if (net, layer, probe) not in widths:
                        widths[net, layer, probe] = wiring.narrow(traced[layer], probe)
                    window = pya.Region(pya.Box(x1, wiring.extent.bottom, x2, wiring.extent.top))
                    inside = [pair for pair in widths[net, layer, probe]
                              if pair[1].right >= x1 and pair[1].left <= x2]
                    width, spot = min(inside, key=lambda pair: pair[0]) if inside else (None, None)
                    row["found"] = round(width, 4) if width is not None else None
                    if width is None:
                        row["found_over"] = probe
                    if not traced[layer].interacting(window).count():
                        row["reason"] = f"no {layer} shape of {where}"
                    elif width is not None and width < stated - 0.5 * wiring.dbu:
                        row["reason"] = (f"{layer} of {where} is {width:.3f} um wide at its narrowest (x "
                                         f"{spot.left * wiring.dbu:.2f} to {spot.right * wiring.dbu:.2f}, y "
                                         f"{spot.bottom * wiring.dbu:.2f} to {spot.top * wiring.dbu:.2f} um), "
                                         f"under {stated}")
                row["passed"] = "reason" not in row
                rows.append(row)
    return {"gds": str(gds), "tcl": str(tcl), "pitch": pitch, "array_space": spaces,
            "passed": all(row["passed"] for row in rows), "checks": rows}


# ------------------------------------------------------------------------------
# Test layouts: a GDS from a JSON description
# ------------------------------------------------------------------------------
# {"top": "gain_row", "boxes": [[layer, datatype, x1, y1, x2, y2], ...],
#  "texts": [[layer, datatype, "name", x, y], ...],
#  "cells": {"name": {"boxes": [...]}}, "instances": [["name", x, y], ...]}   (um)

def draw(spec_file, gds):
    import pya
    spec = json.loads(Path(spec_file).read_text())
    layout = pya.Layout()
    layout.dbu = 0.001

    def fill(cell, boxes):
        for layer, datatype, x1, y1, x2, y2 in boxes:
            cell.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x1, y1, x2, y2))

    top = layout.create_cell(spec.get("top", TOP))
    fill(top, spec.get("boxes", []))
    for layer, datatype, name, x, y in spec.get("texts", []):
        top.shapes(layout.layer(layer, datatype)).insert(pya.DText(name, x, y))
    cells = {}
    for name, content in spec.get("cells", {}).items():
        cells[name] = layout.create_cell(name)
        fill(cells[name], content.get("boxes", []))
    for name, x, y in spec.get("instances", []):
        top.insert(pya.DCellInstArray(cells[name].cell_index(), pya.DTrans(x, y)))
    layout.write(str(gds))


def main(argv):
    usage = "usage: paths.py check GDS TCL | table TCL | draw SPEC GDS"
    if len(argv) < 2 or argv[0] not in ("check", "table", "draw"):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv[0] == "check" and len(argv) == 3:
            report = check(argv[1], argv[2])
            print(json.dumps(report, indent=1))
            for row in report["checks"]:
                if not row["passed"]:
                    print(f"{row['path']} {row['net']} {row['layer']}: {row['reason']}", file=sys.stderr)
            return 0 if report["passed"] else 1
        if argv[0] == "table" and len(argv) == 2:
            print(json.dumps(read_table(argv[1]), indent=1))
            return 0
        if argv[0] == "draw" and len(argv) == 3:
            draw(argv[1], argv[2])
            return 0
    except Unreadable as error:
        print(json.dumps({"passed": False, "error": str(error)}))
        print(f"paths.py: {error}", file=sys.stderr)
        return 2
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
