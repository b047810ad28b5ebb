# =============================================================================
# bias.py : layout of the reference string and replica master mirror
# =============================================================================
# Run with the kit's Python: $PYTHON_EXE layout/bias.py

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import NWELL, Board  # noqa: E402

PORTS = ["refp", "refn", "rxp", "rxn", "ryp", "ryn", "routp", "routn", "rvs", "nbias",
         "pbias", "ndac", "pdac", "ntail", "vcmi", "vcmo", "avdd", "avss"]
SHARED = ["s1", "s2", "snd", "s6d", "spd", "su"]
board = Board("bias", PORTS, SHARED)
cell = board.cell


# -----------------------------------------------------------------------------
# NMOS row
# -----------------------------------------------------------------------------

def alternate(count, outer, inner):
    return [outer if i % 2 == 0 else inner for i in range(count)]


nmos = [
    (cell("nmosHV", "replica_tail", w="336u", l="2u", ng=28), alternate(29, "avss", "rvs"), "ntail"),
    (cell("nmosHV", "tail_diode", w="24u", l="2u", ng=2), ["avss", "ntail", "avss"], "ntail"),
    (cell("nmosHV", "unit_2x8", w="2u", l="8u", ng=1), ["nbias", "avss"], "nbias"),
    (cell("nmosHV", "unit_2x8", w="2u", l="8u", ng=1), ["pbias", "avss"], "nbias"),
    (cell("nmosHV", "unit_2x8", w="2u", l="8u", ng=1), ["su", "avss"], "nbias"),
    (cell("nmosHV", "injector", w="1u", l="10u", ng=1), ["avdd", "ntail"], "su"),
    (cell("nmosHV", "dac_diode", w="22u", l="10u", ng=1), ["ndac", "snd"], "ndac"),
    (cell("nmosHV", "dac_diode", w="22u", l="10u", ng=1), ["pdac", "s6d"], "ndac"),
]
floor, _ = board.mos_row(0.0, nmos)

# -----------------------------------------------------------------------------
# PMOS rows
# -----------------------------------------------------------------------------
# One NWell on avdd. The subtractor is drawn in units of two fingers, A B B A
# in the lower row and B A A B in the upper one, with dummies at the ends.
# The four master stacks sit in one row with the first devices of the stacks
# mirrored about the centre by their second ones.

well_floor = floor + 5.0
unit = cell("pmosHV", "subtractor", w="20u", l="10u", ng=2)
side = {"a": (["s1", "routn", "s1"], "routn"), "b": (["s2", "routp", "s2"], "routn")}
dummy = (unit, ["avdd"] * 3, "avdd")
rows = []
for pattern in ("abbaabba", "baabbaab"):
    rows.append([dummy] + [(unit, *side[s]) for s in pattern] + [dummy])

stack = cell("pmosHV", "master", w="16u", l="8u", ng=1)
first = [(stack, ["avdd", m], "routp") for m in ("m3", "m4", "m5", "m4d")]
second = [(stack, [m, out], "routp")
          for m, out in (("m4d", "ndac"), ("m5", "ntail"), ("m4", "nbias"), ("m3", "routp"))]
master = [(stack, ["avdd", "avdd"], "avdd")] + first + second + [(stack, ["avdd", "avdd"], "avdd")]

# pdac diode in four units of two fingers, so every finger is near a tie
pbias_diode = cell("pmosHV", "pbias_diode", w="8u", l="8u", ng=1)
pdac_unit = cell("pmosHV", "pdac_diode", w="30u", l="10u", ng=2)
pull_up = cell("pmosHV", "pull_up", w="1u", l="10u", ng=1)
rest = ([(pbias_diode, ["avdd", "pbias"], "pbias")]
        + [(pdac_unit, ["spd", "pdac", "spd"], "pdac")] * 4
        + [(pull_up, pair, "avss") for pair in (["avdd", "u1"], ["u1", "u2"], ["u2", "u3"], ["u3", "su"])])
rows.append(master + rest)

y = well_floor
right = 0.0
for devices in rows:
    y, end = board.mos_row(y, devices, pmos=True, tie="avdd")
    right = max(right, end)
board.rect(NWELL, -4.0, well_floor - 1.0, right + 1.0, y + 2.0)

# -----------------------------------------------------------------------------
# Resistor row
# -----------------------------------------------------------------------------
# Subtractor rppd A B B A between dummies, then the ndac, pdac-feed and pdac
# degeneration split in halves of equal length.

floor = y + 6.0
wide = cell("rppd", "subtractor_rppd", w="16u", l="200u", b=0)
half = cell("rppd", "rppd_2x192", w="2u", l="192u", b=0)
pdac_half = cell("rppd", "rppd_2x154", w="2u", l="154u", b=0)
resistors = [(wide, "avss", "avss"), (wide, "avdd", "r1a"), (wide, "avdd", "r2a"),
             (wide, "s2", "r2a"), (wide, "s1", "r1a"), (wide, "avss", "avss"),
             (half, "snd", "snd1"), (half, "rnd", "snd1"), (half, "rnd", "rnd1"), (half, "avss", "rnd1"),
             (half, "s6d", "s6d1"), (half, "r6d", "s6d1"), (half, "r6d", "r6d1"), (half, "avss", "r6d1"),
             (pdac_half, "avdd", "spd1"), (pdac_half, "spd", "spd1")]
floor, _ = board.resistor_row(floor, resistors)

# -----------------------------------------------------------------------------
# Reference string
# -----------------------------------------------------------------------------
# Each resistor is cut into 25 um units and a remainder, and the units of all
# seven are spread evenly along one row between dummies. Every cut adds two
# heads (35 Ohm at w = 2 um), and at 25 um the added heads keep the replica
# product x_r*y_r within 0.01% of the schematic string.

UNIT = 25.0
STRING = [("refn", "rxn", 4.875), ("rxn", "vcmo", 71.74), ("vcmo", "rxp", 123.175),
          ("rxp", "vcmi", 133.465), ("vcmi", "ryn", 34.075), ("ryn", "ryp", 239.65),
          ("ryp", "refp", 8.36)]


def pieces(length):
    count = int(length // UNIT)
    rest = round(length - count * UNIT, 3)
    return [UNIT] * count + ([rest] if rest > 0.001 else [])


# segments of each resistor in series, alternating their heads
order = []
for index, (start, end, length) in enumerate(STRING):
    segments = pieces(length)
    nodes = [start] + [f"xs{index + 1}_{k}" for k in range(1, len(segments))] + [end]
    for k, piece in enumerate(segments):
        low, high = nodes[k], nodes[k + 1]
        if k % 2:
            low, high = high, low
        order.append(((k + 0.5) / len(segments), index, piece, low, high))
order.sort()
segment = {}
for _, _, piece, _, _ in order:
    segment.setdefault(piece, cell("rppd", f"rppd_2x{piece:g}".replace(".", "p"), w="2u", l=f"{piece}u", b=0))
dummy = segment[UNIT]
string = ([(dummy, "avss", "avss")] + [(segment[piece], low, high) for _, _, piece, low, high in order]
          + [(dummy, "avss", "avss")])
floor, _ = board.resistor_row(floor, string)

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

mim = cell("cmim", "filter", w="72u", l="72u")
board.mim_bank(floor + 2.0, mim, 4, "routp", "avdd")

# -----------------------------------------------------------------------------
# Columns, pins and output
# -----------------------------------------------------------------------------

board.columns()
board.write()
board.picture("bias.py")
