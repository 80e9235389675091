# ==============================================================================
# npn_pcell.py  --  npn13G2 of Nx > 1 from the kit's KLayout PCell
# ==============================================================================
# The kit's sg13g2_pr.gds holds npn13G2 at Nx = 1 only; larger devices come from
# its PCell, one GDS a size, each top cell renamed npn13G2_x<Nx> so that Magic
# can read several without a name clash.

import os
import sys

kit_python = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit_python, kit_python + "/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


def write_npn(nx, path):
    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if device is None or device.bbox().empty():
        sys.exit(f"the kit's PCell drew no npn13G2 at Nx = {nx}")
    static = layout.convert_cell_to_static(device.cell_index())
    layout.cell(static).name = f"npn13G2_x{nx}"
    layout.delete_cell(device.cell_index())
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: npn_pcell.py OUT_DIR NX [NX ...]")
    out_dir = sys.argv[1]
    os.makedirs(out_dir, exist_ok=True)
    for nx in map(int, sys.argv[2:]):
        write_npn(nx, os.path.join(out_dir, f"npn13G2_x{nx}.gds"))
