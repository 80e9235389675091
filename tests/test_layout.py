# ==============================================================================
# tests/test_layout.py  --  current-sized paths of the drawn core, gain_row
# ==============================================================================
# layout/paths.py runs under $PYTHON_EXE (KLayout's module pya) and prints JSON. Known
# answers on small layouts drawn here, the figures of layout/gain_row.tcl's `sized` table
# against the kit's current limits, then the row itself (build/gain_row.gds).

import json
import math
import os
import subprocess

import pytest

from conftest import ROOT

PYTHON_KL = os.environ.get("PYTHON_EXE") or "python3"
PATHS = ROOT / "layout" / "paths.py"
GDS = ROOT / "build" / "gain_row.gds"
TCL = ROOT / "layout" / "gain_row.tcl"

# SG13G2 Process Specification, section 2.15: maximum DC current densities, 11 years
# at 105 C. The row is sized at a third of each, for 125 C and self-heating.
CUT_MA = {"via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4, "topvia2": 10.0}   # mA a cut
WIDTH_MA = {"metal1": 1.0, "metal2": 2.0, "metal3": 2.0, "metal4": 2.0, "metal5": 2.0, "topmetal1": 15.0,
            "topmetal2": 16.0}                                                                    # mA/um
DERATE = 3

# GDS layers of the kit (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc): drawing 0, label 25
METAL1, VIA1, METAL2, TOPMETAL1 = 8, 19, 10, 126
LABEL = 25
CUT, SPACE = 0.19, 0.22          # Via1: V1.a width, V1.b space (SG13G2 Layout Rules)


def paths(*arguments):
    return subprocess.run([PYTHON_KL, str(PATHS), *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True)


def report(process):
    assert process.stdout.strip(), process.stderr
    return json.loads(process.stdout)


def rows(result, layer, cell=None):
    found = [row for row in result["checks"] if row["layer"] == layer and row["cell"] == cell]
    assert found, f"no {layer} row for cell {cell}"
    return found


def fails(process, words):
    """Non-zero exit, the words on stderr and no pass in the JSON."""
    assert process.returncode != 0, process.stdout
    assert words.lower() in process.stderr.lower(), process.stderr
    assert report(process)["passed"] is False


# ------------------------------------------------------------------------------
# Small layouts, drawn with klayout through layout/paths.py draw
# ------------------------------------------------------------------------------

def array(layer, x, y, columns, rows_, space=SPACE):
    """Via cuts at the kit's width and the given space, lower left at (x, y)."""
    return [[layer, 0, x + i * (CUT + space), y + j * (CUT + space), x + i * (CUT + space) + CUT,
             y + j * (CUT + space) + CUT] for i in range(columns) for j in range(rows_)]


def strap_layout(second_array=False, device=False, space=SPACE):
    """Net n1: a 12-cut Via1 array (4 x 3) on a Metal1 plate under a Metal2 strap 3.0 um wide and
    40 um long, labelled on Metal2, and a lone cut under the strap with no Metal1 (it joins nothing
    and is no array of the net); if asked, a second array of 5 cuts in a row 0.5 um above the
    first, on a plate of its own; if asked, a device cell whose own Metal2 (0.4 um wide) and single
    Via1 cut touch the strap, and whose Metal2 reaches a 0.4 um top-cell Metal2 stub that nothing
    else joins."""
    boxes = [[METAL1, 0, 0.0, 0.0, 1.9, 1.5], [METAL2, 0, 0.0, -0.8, 40.0, 2.2]] + array(VIA1, 0.2, 0.2, 4, 3, space)
    boxes += array(VIA1, 25.0, 0.5, 1, 1)
    if second_array:
        boxes += [[METAL1, 0, 0.0, 1.61, 2.13, 2.1]] + array(VIA1, 0.2, 1.71, 5, 1)
    spec = {"top": "gain_row", "boxes": boxes, "texts": [[METAL2, LABEL, "n1", 20.0, 0.7]]}
    if device:
        spec["boxes"].append([METAL2, 0, 9.0, 6.5, 9.4, 9.0])
        spec["cells"] = {"device": {"boxes": [[METAL2, 0, 9.0, 2.0, 9.4, 6.5], [METAL1, 0, 14.9, 0.4, 15.29, 0.79],
                                              [VIA1, 0, 15.0, 0.5, 15.19, 0.69]]}}
        spec["instances"] = [["device", 0.0, 0.0]]
    return spec


def row_layout():
    """Four cells at a 100 um pitch (c1..c4 on TopMetal1 at x = 50 .. 350). gnd: a Metal2 bus 3.0 um
    wide along the row with a Via1 array in each window, 12 cuts but 5 in cell 2, and a branch 2.0 um
    wide in cell 4. t1..t4: a Metal2 strap in each window, 2.0 um wide in cell 3, 3.0 um in the others."""
    boxes = [[METAL2, 0, 0.0, 0.0, 400.0, 3.0], [METAL2, 0, 380.0, 3.0, 382.0, 8.0]]
    texts = [[METAL2, LABEL, "gnd", 200.0, 1.5]]
    for k in range(1, 5):
        x = 100.0 * k - 50.0
        boxes.append([TOPMETAL1, 0, x - 1.0, 50.0, x + 1.0, 52.0])
        texts.append([TOPMETAL1, LABEL, f"c{k}", x, 51.0])
        columns, rows_ = (5, 1) if k == 2 else (4, 3)
        boxes += [[METAL1, 0, x - 20.2, 0.5, x - 17.7, 2.0]] + array(VIA1, x - 20.0, 0.6, columns, rows_)
        width = 2.0 if k == 3 else 3.0
        boxes.append([METAL2, 0, x - 10.0, 10.0, x + 10.0, 10.0 + width])
        boxes += [[METAL1, 0, x - 9.9, 10.1, x - 8.0, 11.7]] + array(VIA1, x - 9.8, 10.2, 4, 3)
        texts.append([METAL2, LABEL, f"t{k}", x, 10.5])
    return {"top": "gain_row", "boxes": boxes, "texts": texts}


def draw(folder, spec, table, name="case"):
    """GDS and Tcl of a case in folder: the table lines go into `set sized { }`."""
    (folder / f"{name}.json").write_text(json.dumps(spec))
    process = paths("draw", folder / f"{name}.json", folder / f"{name}.gds")
    assert process.returncode == 0, process.stderr
    tcl = folder / f"{name}.tcl"
    tcl.write_text("set pitch      100.0\n" + ("set sized {\n" + "".join(f"    {line}\n" for line in table) + "}\n"
                                               if table is not None else ""))
    return folder / f"{name}.gds", tcl


STRAP = "strap {net n1 scope row mA 1.0 via1 12 metal2 3.0}"


@pytest.mark.parametrize("space", [SPACE, 0.29])     # V1.b, and V1.b1 of arrays over 3 x 3
def test_strap_reads_its_cuts_and_width(tmp_path, space):
    process = paths("check", *draw(tmp_path, strap_layout(space=space), [STRAP]))
    assert process.returncode == 0, process.stderr
    result = report(process)
    assert result["passed"]
    [via] = rows(result, "via1")
    [metal] = rows(result, "metal2")
    assert (via["found"], via["arrays"], via["passed"]) == (12, [12], True)
    assert metal["found"] == pytest.approx(3.0, abs=1e-3) and metal["passed"]
    assert result["array_space"]["via1"]["rule"] == "V1.b1"


@pytest.mark.parametrize("line, layer, found", [
    ("strap {net n1 scope row mA 1.0 via1 13 metal2 3.0}", "via1", 12),
    ("strap {net n1 scope row mA 1.0 via1 12 metal2 3.1}", "metal2", 3.0)])
def test_strap_asked_for_more_fails(tmp_path, line, layer, found):
    process = paths("check", *draw(tmp_path, strap_layout(), [line]))
    assert process.returncode == 1, process.stderr
    result = report(process)
    [row] = rows(result, layer)
    assert row["found"] == pytest.approx(found, abs=1e-3) and not row["passed"]
    assert "under" in row["reason"]
    assert all(other["passed"] for other in result["checks"] if other["layer"] != layer)


def test_least_array_of_the_net_counts(tmp_path):
    gds, tcl = draw(tmp_path, strap_layout(second_array=True), ["strap {net n1 scope row mA 0.6 via1 5 metal2 3.0}"])
    process = paths("check", gds, tcl)
    assert process.returncode == 0, process.stderr
    [via] = rows(report(process), "via1")
    assert via["found"] == 5 and via["arrays"] == [5, 12]
    fails(paths("check", *draw(tmp_path, strap_layout(second_array=True), [STRAP])), "array of 5 cuts")


def test_device_shapes_are_not_wiring(tmp_path):
    # the device's own 0.4 um Metal2 and lone cut neither narrow the strap nor join the stub
    process = paths("check", *draw(tmp_path, strap_layout(device=True), [STRAP]))
    assert process.returncode == 0, process.stderr
    result = report(process)
    assert rows(result, "via1")[0]["arrays"] == [12]
    assert rows(result, "metal2")[0]["found"] == pytest.approx(3.0, abs=1e-3)


def test_cells_are_checked_in_their_windows(tmp_path):
    table = ["ground {net gnd scope cell mA 0.6 via1 5 metal2 3.0}",
             "tap {net t%d scope cell mA 0.6 via1 12 metal2 3.0}"]
    process = paths("check", *draw(tmp_path, row_layout(), table))
    assert process.returncode == 1, process.stderr
    result = report(process)
    assert [row["found"] for row in result["checks"] if row["path"] == "ground" and row["layer"] == "via1"] \
        == [12, 5, 12, 12]
    assert [row["found"] for row in result["checks"] if row["path"] == "ground" and row["layer"] == "metal2"] \
        == pytest.approx([3.0, 3.0, 3.0, 2.0], abs=1e-3)
    assert [row["found"] for row in result["checks"] if row["path"] == "tap" and row["layer"] == "metal2"] \
        == pytest.approx([3.0, 3.0, 2.0, 3.0], abs=1e-3)
    failed = [(row["path"], row["net"], row["cell"], row["layer"]) for row in result["checks"] if not row["passed"]]
    assert failed == [("ground", "gnd", 4, "metal2"), ("tap", "t3", 3, "metal2")]


# ------------------------------------------------------------------------------
# What can't be read fails
# ------------------------------------------------------------------------------

def test_missing_label_fails(tmp_path):
    fails(paths("check", *draw(tmp_path, strap_layout(), [STRAP.replace("n1", "n9")])), "label 'n9'")


def test_missing_table_fails(tmp_path):
    fails(paths("check", *draw(tmp_path, strap_layout(), None)), "no `set sized")


@pytest.mark.parametrize("line, words", [
    ("strap {net n1 scope row mA 1.0 via1 12 metal2}", "do not pair up"),
    ("strap net n1 scope row mA 1.0 via1 12", "unparsed line"),
    ("strap {net n1 scope row mA 1.0 via1 12 metal9 3.0}", "unknown key 'metal9'"),
    ("strap {net n1 scope row mA 1.0 via1 12.5}", "whole number"),
    ("strap {net n1 scope row via1 12}", "no 'mA'"),
    ("# strap {net n1 scope row mA 1.0 via1 12}", "unparsed line")])
def test_unparsed_table_line_fails(tmp_path, line, words):
    fails(paths("check", *draw(tmp_path, strap_layout(), [STRAP, line.replace("strap", "other")])), words)


def test_listed_layer_without_shape_fails(tmp_path):
    process = paths("check", *draw(tmp_path, strap_layout(), ["strap {net n1 scope row mA 1.0 via1 12 metal3 1.5}"]))
    fails(process, "no metal3 shape of net n1")
    assert rows(report(process), "metal3")[0]["found"] is None


def test_missing_gds_fails(tmp_path):
    gds, tcl = draw(tmp_path, strap_layout(), [STRAP])
    gds.unlink()
    fails(paths("check", gds, tcl), "no GDS")


# ------------------------------------------------------------------------------
# The stated figures follow from the current
# ------------------------------------------------------------------------------

def least_figure(layer, milliamps):
    """Cuts or width (um) that carry milliamps at a third of the section 2.15 limit."""
    if layer in CUT_MA:
        return math.ceil(milliamps / (CUT_MA[layer] / DERATE) - 1e-9)
    return milliamps / (WIDTH_MA[layer] / DERATE)


def test_limits_arithmetic():
    # 6.6 mA: 49.5 Via1 cuts, 14.1 TopVia1 cuts, 9.9 um of Metal2, 1.32 um of TopMetal1
    assert least_figure("via1", 6.6) == 50 and least_figure("topvia1", 6.6) == 15
    assert least_figure("via1", 0.4) == 3 and least_figure("topvia2", 28) == 9
    assert least_figure("metal2", 6.6) == pytest.approx(9.9) and least_figure("topmetal1", 6.6) == pytest.approx(1.32)
    assert least_figure("metal1", 1.0) == pytest.approx(3.0) and least_figure("topmetal2", 28) == pytest.approx(5.25)


def test_stated_figures_carry_their_current():
    process = paths("table", TCL)
    assert process.returncode == 0, process.stderr
    table = json.loads(process.stdout)
    short = []
    for path, entry in table.items():
        for layer, stated in entry.items():
            if layer in CUT_MA or layer in WIDTH_MA:
                need = least_figure(layer, entry["mA"])
                if stated < need - 1e-9:
                    short.append(f"{path} {layer}: {stated} stated, {need:.3g} needed for {entry['mA']} mA")
    assert not short, "\n".join(short)
    # the collectors, emitters and ground of the cells are all in the table
    nets = {entry["net"] for entry in table.values()}
    assert {"c%d", "mid%d", "e%d", "gnd"} <= nets, nets


# ------------------------------------------------------------------------------
# The drawn row
# ------------------------------------------------------------------------------

def drawn_row():
    """build/gain_row.gds, drawn from the current layout/gain_row.tcl."""
    assert GDS.is_file(), f"{GDS} is missing: `make layout` draws it"
    assert GDS.stat().st_mtime >= TCL.stat().st_mtime, f"{GDS} is older than {TCL}: `make layout` redraws it"
    return GDS


def test_drawn_row_paths_carry_their_current():
    drawn_row()
    process = paths("check", GDS, TCL)
    result = report(process)
    assert process.returncode == 0 and result["passed"], process.stderr
    checked = {(row["path"], row["cell"]) for row in result["checks"]}
    table = json.loads(paths("table", TCL).stdout)
    for path, entry in table.items():
        cells = [1, 2, 3, 4] if entry["scope"] == "cell" else [None]
        assert {(path, cell) for cell in cells} <= checked, path


# ------------------------------------------------------------------------------
# TopMetal2 space beside wide lines (SG13G2 Layout Rules TM2.bR), layout/mesh_space.py
# ------------------------------------------------------------------------------
# The rule: 5.0 um where at least one line is wider than 5.0 um over a run of more than
# 50 um, not inside IND. Known answers on two lines along x, then the row's mesh.

MESH_SPACE = ROOT / "layout" / "mesh_space.py"
TOPMETAL2, IND = 134, 27


def mesh_space(gds, env=None):
    return subprocess.run([PYTHON_KL, str(MESH_SPACE), str(gds)], cwd=ROOT, capture_output=True, text=True,
                          env=env)


def two_lines(gap, run=100.0, widths=(14.6, 25.5), joined=False, ind=False):
    """Line 1 (widths[0] tall) from y = 0, line 2 (widths[1]) gap above it, both from x = 0 to run;
    joined: 6 um TopMetal2 straps over both ends make one polygon with a notch between them;
    ind: an IND box over the gap."""
    low, high = widths
    boxes = [[TOPMETAL2, 0, 0.0, 0.0, run, low], [TOPMETAL2, 0, 0.0, low + gap, run, low + gap + high]]
    if joined:
        boxes += [[TOPMETAL2, 0, x, 0.0, x + 6.0, low + gap + high] for x in (0.0, run - 6.0)]
    if ind:
        boxes.append([IND, 0, -1.0, low - 1.0, run + 1.0, low + gap + 1.0])
    return {"top": "gain_row", "boxes": boxes}


def drawn(folder, spec):
    return draw(folder, spec, None, name="lines")[0]


@pytest.mark.parametrize("spec, place", [
    (two_lines(4.5), (50.0, 16.85, 4.5, 100.0)),
    (two_lines(4.5, widths=(25.5, 4.0)), (50.0, 27.75, 4.5, 100.0)),
    (two_lines(4.5, run=96.0, joined=True), (48.0, 16.85, 4.5, 84.0))])   # the notch of the row's mesh
def test_space_under_the_rule_is_found(tmp_path, spec, place):
    process = mesh_space(drawn(tmp_path, spec))
    assert process.returncode == 1, process.stderr
    result = report(process)
    assert (result["space"], result["width"], result["run"]) == (5.0, 5.0, 50.0)
    [found] = result["found"]
    assert (found["x"], found["y"], found["space"], found["run"]) == pytest.approx(place, abs=1e-3)
    assert "TM2.bR: 4.5 um over" in process.stderr


@pytest.mark.parametrize("spec", [
    two_lines(5.0),                           # at the rule
    two_lines(4.5, run=40.0),                 # run under 50 um
    two_lines(4.5, widths=(4.0, 4.0)),        # neither line wider than 5 um
    two_lines(4.5, ind=True)])                # inside IND
def test_space_the_rule_allows_passes(tmp_path, spec):
    process = mesh_space(drawn(tmp_path, spec))
    assert process.returncode == 0, process.stderr
    result = report(process)
    assert result["passed"] and result["found"] == []


def test_mesh_space_cannot_read_fails(tmp_path):
    process = mesh_space(tmp_path / "none.gds")
    assert process.returncode == 2 and "no GDS" in process.stderr
    assert report(process)["passed"] is False
    process = mesh_space(drawn(tmp_path, {"top": "gain_row", "boxes": [[METAL2, 0, 0.0, 0.0, 100.0, 10.0]]}))
    assert process.returncode == 2 and "no TopMetal2" in process.stderr
    process = mesh_space(drawn(tmp_path, {"top": "other", "boxes": [[TOPMETAL2, 0, 0.0, 0.0, 100.0, 10.0]]}))
    assert process.returncode == 2 and "no cell gain_row" in process.stderr
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    process = mesh_space(drawn(tmp_path, two_lines(5.0)), env=env)
    assert process.returncode == 2 and "PDK_ROOT is not set" in process.stderr


def test_drawn_row_topmetal2_keeps_its_space():
    process = mesh_space(drawn_row())
    result = report(process)
    assert process.returncode == 0 and result["passed"], process.stderr
