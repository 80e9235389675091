# ==============================================================================
# mesh_space.py  --  TopMetal2 space beside wide lines (TM2.bR) in gain_row's GDS
# ==============================================================================
# $PYTHON_EXE layout/mesh_space.py GDS    the rule's figures and each place under it (JSON)
#
# SG13G2 Layout Rules, TM2.bR (recommended): where at least one TopMetal2 line is wider
# than TM2_bR_w and the parallel run is longer than TM2_bR_cr, the space is at least
# TM2_bR; not checked inside IND (27/0). The three values come from the kit's DRC values
# (sg13g2_tech_default.json). The kit's KLayout deck writes this rule as a separation
# between TopMetal2 and its own wide part, which reported nothing on a test layout of two
# lines 14.6 and 25.5 um wide, 4.5 um apart over 100 um (run here with run_drc.py
# --table=topmetal2); this script measures it directly:
# - TopMetal2 of the top cell and every cell under it, merged, less IND;
# - its wide part: opened by half of TM2_bR_w (sized in, then out), as the kit's deck does;
# - Region.space_check under TM2_bR with the projection metric and a least projection
#   over TM2_bR_cr: spaces between polygons and notches inside one;
# - a pair counts when either of its edges lies on the wide part for more than TM2_bR_cr.
# Exit 0 with none found, 1 with one or more, 2 when the GDS, its top cell, its TopMetal2
# or the kit's values can't be read.

import json
import sys

from paths import TOP, METALS, Unreadable, kit_rules, read_top

IND = 27                     # IND drawing, 27/0 (layers_def.drc: ind_drw)
RULES = ("TM2_bR", "TM2_bR_w", "TM2_bR_cr")


def check(gds):
    import pya
    values = kit_rules(RULES)
    space, width, run = (values[rule] for rule in RULES)
    layout, top = read_top(gds)
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(layer, 0)
        return pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))

    metal = region(METALS["topmetal2"]).merged() - region(IND)
    if metal.is_empty():
        raise Unreadable(f"{gds}: cell {TOP} has no TopMetal2")
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.space_check(round(space / dbu), False, pya.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        on_wide = max((pya.Edges([edge]) & wide).length() for edge in (pair.first, pair.second)) * dbu
        if on_wide <= run:
            continue
        box = pair.bbox()
        found.append({"x": round(box.center().x * dbu, 3), "y": round(box.center().y * dbu, 3),
                      "space": round(pair.distance() * dbu, 3),
                      "run": round(max(pair.first.length(), pair.second.length()) * dbu, 3)})
    found.sort(key=lambda place: (place["x"], place["y"]))
    return {"rule": "TM2.bR", "space": space, "width": width, "run": run, "found": found, "passed": not found}


def main(argv):
    if len(argv) != 1:
        print("usage: mesh_space.py GDS", file=sys.stderr)
        return 2
    try:
        result = check(argv[0])
    except Unreadable as error:
        print(json.dumps({"passed": False, "error": str(error)}))
        print(f"mesh_space.py: {error}", file=sys.stderr)
        return 2
    print(json.dumps(result, indent=1))
    for place in result["found"]:
        print(f"TM2.bR: {place['space']} um over {place['run']} um at ({place['x']}, {place['y']}), "
              f"{result['space']} um needed", file=sys.stderr)
    return 0 if result["passed"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
