# =============================================================================
# mult_core.py : common-centroid layout of the multiplier core
# =============================================================================
# Run with the kit's Python, which has the klayout module:
#   $PYTHON_EXE layout/mult_core.py
# It writes build/gds/mult_core.gds and the picture layout/mult_core.png.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import device  # noqa: E402
from draw import METAL, NWELL, STRIP, TGO, TRACK, Sheet  # noqa: E402
from mult_array import ROW, TAP_LEFT, MultArray  # noqa: E402

sheet = Sheet("mult_core")
rect, via, place, mos = sheet.rect, sheet.via, sheet.place, sheet.mos

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Every device is drawn once by its PCell, one at a time.

PMOS_UNIT = device("pmosHV", "compensator", w="100u", l="5u", ng=2)
RESISTOR = device("rppd", "resistor", w="22.6u", l="155.375u", b=0)

# -----------------------------------------------------------------------------
# VCCS array
# -----------------------------------------------------------------------------
# The four cells as in mult_replica. The compensator rows above share its
# columns.

NETS = ["da1", "da2", "da3", "da4", "db1", "db2", "db3", "db4", "sp", "sn",
        "xp", "xn", "yp", "yn", "outp", "outn", "vcmc", "avdd", "avss"]
array = MultArray(sheet, NETS)
array.draw()
track, drop, gate_drop, tie, record = array.track, array.drop, array.gate_drop, array.tie, array.record

# -----------------------------------------------------------------------------
# Compensator PMOS
# -----------------------------------------------------------------------------
# Units of two fingers, P N N P repeated, with one dummy tied to avdd at
# each end, all in one NWell.

PMOS_BASE = 8 * ROW + 12.0
PMOS_PITCH = 13.5
pattern = ["p", "n", "n", "p"] * 6
units = ["dummy"] + pattern + ["dummy"]
right_end = (len(units) - 1) * PMOS_PITCH + 11.5
rect(NWELL, -3.0, PMOS_BASE - 8.0, right_end + 3.0, PMOS_BASE + 58.0)
rect(TGO, -2.2, PMOS_BASE - 1.3, right_end + 1.8, PMOS_BASE + 50.62)

# Fingers are 50 um long, so the ntaps above and below leave their middle
# beyond the 20 um of LU.a. A vertical ntap sits in every gap between units.
vertical_tap = device("ntap1", "ntap1_vertical", w="1u", l="50u")
for i in range(len(units) + 1):
    x = i * PMOS_PITCH - 1.72
    place(vertical_tap, x, PMOS_BASE)
    rect(METAL[1], x + 0.1, PMOS_BASE + 49.0, x + 0.9, PMOS_BASE + 54.5)
pmos_tracks = {"gate": PMOS_BASE - 2.0, "sp": PMOS_BASE + 8.0, "sn": PMOS_BASE + 18.0,
               "outp": PMOS_BASE + 32.0, "outn": PMOS_BASE + 42.0}
for i, side in enumerate(units):
    strip_x, width, (g0, g1) = mos(PMOS_UNIT, i * PMOS_PITCH, PMOS_BASE, pmos=True)
    if side == "dummy":
        for c in strip_x:
            rect(METAL[1], c - STRIP / 2, PMOS_BASE + width, c + STRIP / 2, PMOS_BASE + 54.5)
        rect(METAL[1], g0, PMOS_BASE - 6.0, g0 + 0.6, PMOS_BASE - 0.54)
        continue
    for c in (strip_x[0], strip_x[2]):
        drop(c, PMOS_BASE, pmos_tracks["s" + side])
    drop(strip_x[1], PMOS_BASE, pmos_tracks["out" + side])
    record("MC", "out" + side, (g0 + g1) / 2, PMOS_BASE + width / 2)
    gate_drop(g0 + 0.6, PMOS_BASE - 0.54, pmos_tracks["gate"])
for net in ("sp", "sn", "outp", "outn"):
    track(net, pmos_tracks[net], right_end)
track("vcmc", pmos_tracks["gate"], right_end)
for y in (PMOS_BASE - 6.5, PMOS_BASE + 54.0):
    tie(-1.72, right_end + 1.0, y, "avdd", kind="ntap1")

# -----------------------------------------------------------------------------
# Compensator resistors
# -----------------------------------------------------------------------------
# Series chains from avdd, P N N P repeated, dummies at both ends. Each
# chain runs left to right and alternates between top and bottom heads.

RES_BASE = PMOS_BASE + 76.0
RES_PITCH = 25.0
order = ["dummy"] + ["p", "n", "n", "p"] * 4 + ["dummy"]
heads = {}
for i, side in enumerate(order):
    x = i * RES_PITCH
    place(RESISTOR, x, RES_BASE)
    heads[i] = (x + 11.3, RES_BASE - 0.28, RES_BASE + 155.655)
    if side != "dummy":
        record("RC", "out" + side, x + 11.3, RES_BASE + 77.7)
    else:
        rect(METAL[1], x + 11.0, RES_BASE - 12.0, x + 11.6, RES_BASE - 0.13)
        rect(METAL[1], x + 11.0, RES_BASE + 155.5, x + 11.6, RES_BASE + 162.5)
end_tracks = {"avdd": RES_BASE - 5.0, "sp": RES_BASE - 6.5, "sn": RES_BASE - 8.0}
for side, low, high, end in (("p", -2.0, 157.5, "sp"), ("n", -3.5, 159.0, "sn")):
    members = [i for i, s in enumerate(order) if s == side]
    for k, (a, b) in enumerate(zip(members, members[1:])):
        level = RES_BASE + (high if k % 2 == 0 else low)
        head = 2 if k % 2 == 0 else 1
        for i in (a, b):
            x, y = heads[i][0], heads[i][head]
            rect(METAL[1], x - 0.3, min(y, level), x + 0.3, max(y, level))
            via(1, x, level)
        rect(METAL[2], heads[a][0], level - TRACK / 2, heads[b][0], level + TRACK / 2)
    for i, net in ((members[0], "avdd"), (members[-1], end)):
        x, y = heads[i][0], heads[i][1]
        rect(METAL[1], x - 0.3, end_tracks[net], x + 0.3, y)
        via(1, x, end_tracks[net])
        track(net, end_tracks[net], x)
tie(TAP_LEFT, len(order) * RES_PITCH, RES_BASE - 12.5, "avss")
tie(TAP_LEFT, len(order) * RES_PITCH, RES_BASE + 162.0, "avss")

# -----------------------------------------------------------------------------
# Columns, pins and output
# -----------------------------------------------------------------------------

array.finish(["xp", "xn", "yp", "yn", "outp", "outn", "vcmc", "avdd", "avss"], "mult_core.py")
