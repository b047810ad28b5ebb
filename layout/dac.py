# =============================================================================
# dac.py : layout of the 1-bit current-steering DAC
# =============================================================================
# Run with the kit's Python, which has the klayout module:
#   $PYTHON_EXE layout/dac.py
# It writes build/gds/dac.gds and the picture layout/dac.png.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import device  # noqa: E402
from draw import METAL, NWELL, TGO, TRACK, Columns, Sheet, strips  # noqa: E402

sheet = Sheet("dac")
rect, place, mos = sheet.rect, sheet.place, sheet.mos

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# The unit source and sink take the device forms of the pdac and ndac diodes
# in bias, so the DAC current follows them.

SOURCE = device("pmosHV", "source", w="120u", l="10u", ng=8)
SINK = device("nmosHV", "sink", w="22u", l="10u", ng=1)
SWITCH_P = device("pmosHV", "switch_p", w="1u", l="0.4u", ng=1)
SWITCH_N = device("nmosHV", "switch_n", w="2u", l="0.45u", ng=1)
RES_P = device("rppd", "degeneration_p", w="2u", l="308u", b=0)
RES_N = device("rppd", "degeneration_n", w="2u", l="384u", b=0)

# -----------------------------------------------------------------------------
# Columns
# -----------------------------------------------------------------------------
# The switch pairs sit on the centre line x = 0. outp and qb have their
# columns at its left, outn and q at its right, at mirrored distances, so
# both outputs see the same wiring. The other nets have columns at the far
# left.

SIDE = ["ndac", "pdac", "sp", "sn", "avdd", "avss"]
column_x = {net: -50.0 - 3.0 * i for i, net in enumerate(SIDE)}
column_x.update({"outp": -6.0, "qb": -9.0, "outn": 6.0, "q": 9.0})
columns = Columns(sheet, column_x)
track, drop, gate_drop, tie = columns.track, columns.drop, columns.gate_drop, columns.tie

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# From the bottom: the unit sink, the NMOS switches, then one NWell with the
# unit source and the PMOS switches. The three rppd bars stand at the right.

SINK_BASE    = 0.0
SWITCH_N_Y   = 34.0
WELL_BOTTOM  = 42.0
SOURCE_BASE  = 52.0
SWITCH_P_Y   = 78.0
WELL_TOP     = 83.0
EDGE         = 46.0     # half width of the tap rows
GAP          = 1.5      # centre line to the inner strip of a switch
RES_X        = {"p": 50.0, "n1": 56.0, "n2": 62.0}
RES_BASE     = -20.0


def centred(cell):
    """Offset that puts a MOS cell's outer strips symmetric about x = 0."""
    centres = strips(cell)[0]
    return -(centres[0] + centres[-1]) / 2


def switch_pair(model, base, gate_nets, out_nets, source_y):
    """Two switches mirrored about x = 0, their inner strips joined to source_y."""
    centres = strips(model)[0]
    for side, gate_net, out_net in ((-1, gate_nets[0], out_nets[0]), (1, gate_nets[1], out_nets[1])):
        x = -GAP - centres[-1] if side < 0 else GAP - centres[0]
        strip_x, width, (g0, g1) = mos(model, x, base)
        inner, outer = (strip_x[-1], strip_x[0]) if side < 0 else (strip_x[0], strip_x[-1])
        drop(inner, base, base + width / 2)

        # output on the outer strip, carried above the device
        out_y = base + width + 1.5
        drop(outer, base, out_y)
        track(out_net, out_y, outer - side * 0.3)

        gate_x = (g0 + g1) / 2
        gate_drop(gate_x, base - 0.54, base - 2.0)
        track(gate_net, base - 2.0, gate_x - side * 0.3)

    # source bar and its trunk on the centre line
    middle = base + width / 2
    rect(METAL[2], -GAP - 0.3, middle - TRACK / 2, GAP + 0.3, middle + TRACK / 2)
    rect(METAL[2], -TRACK / 2, source_y - TRACK / 2, TRACK / 2, middle + TRACK / 2)


# -----------------------------------------------------------------------------
# NMOS half
# -----------------------------------------------------------------------------

for y in (SINK_BASE - 6.0, SWITCH_N_Y - 8.0):
    tie(-EDGE, EDGE, y, "avss")

SRCN_Y = SINK_BASE + 18.0
strip_x, width, (g0, g1) = mos(SINK, centred(SINK), SINK_BASE)
drop(strip_x[0], SINK_BASE, SINK_BASE + 4.0)
track("sn", SINK_BASE + 4.0, strip_x[0] + 0.3)
drop(strip_x[1], SINK_BASE, SRCN_Y)
rect(METAL[2], -0.3, SRCN_Y - TRACK / 2, strip_x[1] + 0.3, SRCN_Y + TRACK / 2)
gate_drop(g0 + 0.6, SINK_BASE - 0.54, SINK_BASE - 2.0)
track("ndac", SINK_BASE - 2.0, g0 + 0.9)

# XSN2 on outp at the left, XSN1 on outn at the right
switch_pair(SWITCH_N, SWITCH_N_Y, ("qb", "q"), ("outp", "outn"), SRCN_Y)
rect(TGO, -2.75, SWITCH_N_Y - 1.3, 2.75, SWITCH_N_Y + 2.52)

# -----------------------------------------------------------------------------
# PMOS half
# -----------------------------------------------------------------------------
# The unit source has five sp strips and four srcp strips, as XMPD in bias.

rect(NWELL, -EDGE, WELL_BOTTOM, EDGE, WELL_TOP)
for y in (WELL_BOTTOM + 4.0, SOURCE_BASE + 20.0):
    tie(-EDGE + 2.0, EDGE - 2.0, y, "avdd", kind="ntap1")

SRCP_Y = SOURCE_BASE + 11.0
strip_x, width, (g0, g1) = mos(SOURCE, centred(SOURCE), SOURCE_BASE, pmos=True)
for i, c in enumerate(strip_x):
    drop(c, SOURCE_BASE, SOURCE_BASE + 4.0 if i % 2 == 0 else SRCP_Y)
track("sp", SOURCE_BASE + 4.0, strip_x[-1] + 0.3)
rect(METAL[2], strip_x[1] - 0.3, SRCP_Y - TRACK / 2, strip_x[-2] + 0.3, SRCP_Y + TRACK / 2)
gate_drop(g0 + 0.6, SOURCE_BASE - 0.54, SOURCE_BASE - 2.0)
track("pdac", SOURCE_BASE - 2.0, g0 + 0.9)
rect(TGO, g0 - 0.96, SOURCE_BASE - 1.3, g1 + 0.96, SOURCE_BASE + width + 0.62)

# XSP1 on outp at the left, XSP2 on outn at the right
switch_pair(SWITCH_P, SWITCH_P_Y, ("qb", "q"), ("outp", "outn"), SRCP_Y)
rect(TGO, -3.05, SWITCH_P_Y - 1.3, 3.05, SWITCH_P_Y + 1.62)

# -----------------------------------------------------------------------------
# Degeneration resistors
# -----------------------------------------------------------------------------
# Straight bars as in bias: XRP from avdd down to sp, XRN1 and XRN2 joined at
# the top by rn.


def end(x, head_y, level_y, net):
    """Metal1 stub from a resistor head to a Metal2 track of net."""
    rect(METAL[1], x - 0.3, min(head_y, level_y), x + 0.3, max(head_y, level_y))
    sheet.via(1, x, level_y)
    track(net, level_y, x)


place(RES_P, RES_X["p"], RES_BASE)
place(RES_N, RES_X["n1"], RES_BASE)
place(RES_N, RES_X["n2"], RES_BASE)
bottom = RES_BASE - 0.28
end(RES_X["p"] + 1.0, bottom, RES_BASE - 3.0, "sp")
end(RES_X["n1"] + 1.0, bottom, RES_BASE - 4.5, "sn")
end(RES_X["n2"] + 1.0, bottom, RES_BASE - 6.0, "avss")
end(RES_X["p"] + 1.0, RES_BASE + 308.28, RES_BASE + 311.0, "avdd")
top = RES_BASE + 384.28
rect(METAL[1], RES_X["n1"] + 0.7, top - 0.15, RES_X["n2"] + 1.3, top + 0.45)

# -----------------------------------------------------------------------------
# Columns, pins and output
# -----------------------------------------------------------------------------

columns.finish(["q", "qb", "outp", "outn", "ndac", "pdac", "avdd", "avss"])
sheet.write()
sheet.picture("dac.py")
