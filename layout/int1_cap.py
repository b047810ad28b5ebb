# =============================================================================
# int1_cap.py : interleaved C1 plates of the first integrator
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import device  # noqa: E402
from draw import METAL, Columns, Sheet  # noqa: E402

sheet = Sheet("int1_cap")
rect, cuts = sheet.rect, sheet.cuts

PLATE = device("cmim", "c1_plate", w="57.7u", l="57.7u")

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Two rows of four plates in a checkerboard, so both sides share one
# centroid. Each plate has a top-plate stub (TopMetal1 down to Metal5) and a
# bottom-plate stub (Metal5) at the same place, pointing away from the other
# row, where they cross four Metal4 buses.

PITCH = 60.9
ROWS = [["p", "n", "p", "n"],
        ["n", "p", "n", "p"]]
TOP = {"p": "vgp", "n": "vgn"}
BOTTOM = {"p": "v1n", "n": "v1p"}

# The bus order is swapped between the two channels, so each side gets the
# near bus in one row and the far bus in the other.
BUSES = [["vgp", "vgn", "v1n", "v1p"],
         ["vgn", "vgp", "v1p", "v1n"]]
BUS_FIRST, BUS_PITCH, BUS_WIDTH = 6.0, 3.0, 1.6
TOP_STUB, BOTTOM_STUB, STUB = 12.0, 46.0, 2.0

columns = Columns.spaced(sheet, ["vgp", "vgn", "v1p", "v1n", "avss"], -6.0)
right_end = 3 * PITCH + 50.0

for row, sides in enumerate(ROWS):
    y = row * PITCH
    edge = y - 0.6 if row == 0 else y + 58.3
    away = -1 if row == 0 else 1
    bus_y = {net: edge + away * (BUS_FIRST + BUS_PITCH * i) for i, net in enumerate(BUSES[row])}

    for position, side in enumerate(sides):
        x = position * PITCH
        sheet.place(PLATE, x, y)

        # top plate: TopMetal1 tab out of the plate, TopVia1 onto a Metal5 pad
        inner = y + 3.0 if row == 0 else y + 54.7
        pad = edge + away * 1.4
        pad_end = edge + away * 4.0
        rect(METAL[6], x + TOP_STUB - 2.0, inner, x + TOP_STUB + 2.0, pad_end)
        rect(METAL[5], x + TOP_STUB - 2.0, pad, x + TOP_STUB + 2.0, pad_end)
        cuts(5, x + TOP_STUB - 2.0, pad, x + TOP_STUB + 2.0, pad_end)

        # stubs down to the buses
        for stub_x, net, start in ((TOP_STUB, TOP[side], pad),
                                   (BOTTOM_STUB, BOTTOM[side], edge)):
            target = bus_y[net]
            rect(METAL[5], x + stub_x - STUB / 2, start, x + stub_x + STUB / 2,
                 target + away * BUS_WIDTH / 2)
            cuts(4, x + stub_x - STUB / 2, target - BUS_WIDTH / 2,
                 x + stub_x + STUB / 2, target + BUS_WIDTH / 2)

    for net, level in bus_y.items():
        rect(METAL[4], columns.x[net] - 0.5, level - BUS_WIDTH / 2, right_end, level + BUS_WIDTH / 2)
        sheet.via(3, columns.x[net], level, width=1.0, height=BUS_WIDTH)
        columns.reach[net].append(level)

# -----------------------------------------------------------------------------
# Substrate tie
# -----------------------------------------------------------------------------
# The plates hold no diffusion. One ptap beside the columns gives the
# substrate under them a net of its own.

TIE_Y = PITCH + 58.3 / 2 - 10.0
sheet.tap("ptap1", -30.0, TIE_Y, 1.0, 20.0)
rect(METAL[1], -29.9, TIE_Y + 10.0 - 0.5, columns.x["avss"] + 0.5, TIE_Y + 10.0 + 0.5)
sheet.stack(1, 3, columns.x["avss"], TIE_Y + 10.0, width=1.0, height=1.0)
columns.reach["avss"].append(TIE_Y + 10.0)

columns.finish(["vgp", "vgn", "v1p", "v1n", "avss"])

sheet.write()
sheet.picture("int1_cap.py")
