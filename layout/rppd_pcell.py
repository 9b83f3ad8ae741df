# ---------------------------------------------------------------------------
# rppd_pcell.py  one rppd from the kit's KLayout PCell, as a GDS cell
# ---------------------------------------------------------------------------
# Magic's rppd generator draws a bent (snake) resistor that Magic does not
# read back from GDS as one rppd, so a bent rppd is taken from the kit's
# KLayout PCell (library SG13_dev), which also draws its EXTBlock. Magic
# reads the cell with 'gds readonly true' (layout/shelt_te.tcl runs this).
#   klayout -b -r layout/rppd_pcell.py -rd w=2u -rd l=43u -rd b=3 \
#           -rd cell=NAME -rd gds=OUT.gds
# All five values are required; a missing one, or a PCell that the kit's
# library lacks, stops the script with an error and no GDS. The cell is
# flattened, with the PCell's origin at (0, 0).
import os
import sys

names = globals()


def need(key):
    value = names.get(key)
    if not value:
        sys.stderr.write(f"rppd_pcell: -rd {key}=... is required\n")
        sys.exit(2)
    return value


w, l, b, name, gds = need("w"), need("l"), need("b"), need("cell"), need("gds")
python = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [python, os.path.join(python, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
pcell = layout.create_cell("rppd", "SG13_dev", {"w": w, "l": l, "b": int(b)})
if pcell is None:
    sys.stderr.write("rppd_pcell: the kit's library SG13_dev has no rppd\n")
    sys.exit(2)
top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
top.flatten(True)
layout.write(gds)
sys.stdout.write(f"rppd_pcell: {gds} cell {name}, rppd w={w} l={l} b={b}, {top.dbbox()}\n")
