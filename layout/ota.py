# =============================================================================
# ota.py : layout of the fully differential Miller OTA
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import device  # noqa: E402
from draw import METAL, NWELL, TGO, Columns, Sheet  # noqa: E402

sheet = Sheet("ota")
rect = sheet.rect

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Multi-finger devices are split into units that interleave with their
# partners. Parallel units merge back into one device in LVS.

INPUT = device("nmosHV", "input", w="20u", l="2u", ng=2)          # XM1, half
TAIL = device("nmosHV", "tail", w="4u", l="8u", ng=2)             # XMt1 and XM7 quarters, XMtc
SENSE = device("nmosHV", "sense", w="10u", l="2u", ng=2)          # XMc1, XMc2
LOAD = device("pmosHV", "load", w="8u", l="2u", ng=1)             # XM3 halves, XMc3, XMc4
SECOND = device("pmosHV", "second", w="20u", l="1u", ng=2)        # XM6 quarters
MILLER = device("cmim", "miller", w="44.7u", l="44.7u")
SENSE_CAP = device("cmim", "sense_cap", w="18.2u", l="18.2u")
ZERO = device("rppd", "zero", w="1u", l="19.4u", b=0)
SERIES = device("rppd", "series", w="1u", l="7.8u", b=0)

# The 1940 um sense resistors are folded into 20 straight segments each,
# which LVS merges back in series.
SEGMENTS = 20
DIVIDER = device("rppd", "divider", w="1u", l=f"{1940 / SEGMENTS:g}u", b=0)

NETS = ["inp", "inn", "outp", "outn", "vcmo", "nbias", "avdd", "avss",
        "tail1", "s1p", "s1n", "pcm", "pdm", "tailc", "cmg", "cms", "mzp", "mzn"]
PORTS = ["inp", "inn", "outp", "outn", "vcmo", "nbias", "avdd", "avss"]
columns = Columns.spaced(sheet, NETS, -6.0)

# -----------------------------------------------------------------------------
# Input pair and tail
# -----------------------------------------------------------------------------
# XM1p and XM1n in A B B A, with the tail split in two at the ends.

tail = (TAIL, ["avss", "tail1", "avss"], "nbias")
pair = {side: (INPUT, ["tail1", "s1" + side, "tail1"], "in" + side) for side in "pn"}
units = [tail, pair["p"], pair["n"], pair["n"], pair["p"], tail]
end, _, low = columns.row(units, 0.0, 0.0)
columns.tie(-1.0, end + 1.0, low - 2.0, "avss")

# -----------------------------------------------------------------------------
# Second-stage sinks and CMFB error pair
# -----------------------------------------------------------------------------
# XM7p and XM7n in P N N P on both sides of the error pair.

ROW_SINK = 30.0
sink = {side: (TAIL, ["avss", "out" + side, "avss"], "nbias") for side in "pn"}
quad = [sink["p"], sink["n"], sink["n"], sink["p"]]
error = [(SENSE, ["tailc", "pcm", "tailc"], "cmg"),
         (TAIL, ["avss", "tailc", "avss"], "nbias"),
         (SENSE, ["tailc", "pdm", "tailc"], "vcmo")]
end, _, low = columns.row(quad + error + quad, 0.0, ROW_SINK)
columns.tie(-1.0, end + 1.0, low - 2.0, "avss")

# -----------------------------------------------------------------------------
# Loads, second stage and CMFB diodes
# -----------------------------------------------------------------------------
# XM6 quarters in P N N P at both ends, XM3 halves in P N N P around the
# CMFB diodes. The ntap below the gate tracks keeps every finger within
# 20 um of it.

ROW_PMOS = 64.0
second = {side: (SECOND, ["avdd", "out" + side, "avdd"], "s1" + side) for side in "pn"}
load = {side: (LOAD, ["avdd", "s1" + side], "pcm") for side in "pn"}
units = ([second["p"], second["n"], second["n"], second["p"]]
         + [load["p"], load["n"], (LOAD, ["avdd", "pcm"], "pcm"), (LOAD, ["avdd", "pdm"], "pdm"),
            load["n"], load["p"]]
         + [second["p"], second["n"], second["n"], second["p"]])
end, _, low = columns.row(units, 0.0, ROW_PMOS, pmos=True)
tap_y = low - 2.0
columns.tie(-1.0, end + 1.0, tap_y, "avdd", kind="ntap1")
rect(NWELL, -2.0, tap_y - 1.0, end + 2.0, ROW_PMOS + 11.5)
rect(TGO, -1.5, ROW_PMOS - 1.3, end + 1.5, ROW_PMOS + 10.8)

# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------
# Rsp segments, Rzp, Rst, Rzn and Rsn segments from left to right, mirrored
# about Rst. Each divider chain meets cms at the segment next to the middle.

RES_BASE = 100.0
RES_PITCH = 3.0
HEAD = 0.28
length = 1940 / SEGMENTS
order = (["sp"] * SEGMENTS + ["zp", "st", "zn"] + ["sn"] * SEGMENTS)
x_of = [i * RES_PITCH for i in range(len(order))]
for x, kind in zip(x_of, order):
    cell = {"sp": DIVIDER, "sn": DIVIDER, "zp": ZERO, "zn": ZERO, "st": SERIES}[kind]
    sheet.place(cell, x, RES_BASE)

bottom = {"outp": RES_BASE - 2.0, "outn": RES_BASE - 3.5, "cms": RES_BASE - 5.0,
          "s1p": RES_BASE - 6.5, "s1n": RES_BASE - 8.0}
top = {"cmg": RES_BASE + 9.5, "mzp": RES_BASE + 21.5, "mzn": RES_BASE + 23.0}
reach = {}


def head(x, y, net, level):
    """Metal1 from a resistor head at y to a Metal2 track of net."""
    centre = x + 0.5
    rect(METAL[1], centre - 0.3, min(y, level - 0.3), centre + 0.3, max(y, level + 0.3))
    sheet.via(1, centre, level)
    reach[(net, level)] = max(reach.get((net, level), centre + 0.3), centre + 0.3)


def chain(indices, start_net, end_net):
    """Series segments joined at alternate ends, both ends at the bottom."""
    for k, (a, b) in enumerate(zip(indices, indices[1:])):
        y = RES_BASE + length + HEAD if k % 2 == 0 else RES_BASE - HEAD
        rect(METAL[1], x_of[a] + 0.2, y - 0.15, x_of[b] + 0.8, y + 0.15)
    head(x_of[indices[0]], RES_BASE - HEAD, start_net, bottom[start_net])
    head(x_of[indices[-1]], RES_BASE - HEAD, end_net, bottom[end_net])


chain([i for i, k in enumerate(order) if k == "sp"], "outp", "cms")
chain([i for i, k in enumerate(order) if k == "sn"][::-1], "outn", "cms")
for kind, low_net, high_net, l in (("zp", "s1p", "mzp", 19.4), ("zn", "s1n", "mzn", 19.4),
                                   ("st", "cms", "cmg", 7.8)):
    x = x_of[order.index(kind)]
    head(x, RES_BASE - HEAD, low_net, bottom[low_net])
    head(x, RES_BASE + l + HEAD, high_net, top[high_net])
for (net, level), x_right in reach.items():
    columns.track(net, level, x_right)
columns.tie(-1.0, x_of[-1] + 2.0, RES_BASE - 11.0, "avss")

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------
# Ccp, Csp, Csn and Ccn, mirrored about the middle. Plates drop to Metal4
# tracks below the row.

CAP_BASE = RES_BASE + length + 16.0
cap_tracks = {net: CAP_BASE - 4.6 - 2.4 * i
              for i, net in enumerate(["mzp", "mzn", "outp", "outn", "cms"])}
gap = 3.0
x = 0.0
for cell, size, top_net, bottom_net in ((MILLER, 44.7, "mzp", "outp"),
                                        (SENSE_CAP, 18.2, "outp", "cms"),
                                        (SENSE_CAP, 18.2, "outn", "cms"),
                                        (MILLER, 44.7, "mzn", "outn")):
    columns.plate(cell, x, CAP_BASE, top_net, bottom_net, cap_tracks, size)
    x += size + 1.2 + gap
for net, level in cap_tracks.items():
    columns.track(net, level, columns.reach_right[net], width=1.6, level=4)

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

columns.finish(PORTS)
sheet.write()
sheet.picture("ota.py")
