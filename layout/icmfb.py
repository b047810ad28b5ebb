# =============================================================================
# icmfb.py : layout of the virtual-ground common-mode control
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import device  # noqa: E402
from draw import NWELL, TGO, Columns, Sheet  # noqa: E402

sheet = Sheet("icmfb")

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

TAIL = device("nmosHV", "tail", w="2u", l="8u", ng=1)
SENSE = device("nmosHV", "sense", w="1u", l="10u", ng=1)
MIRROR = device("nmosHV", "mirror", w="1u", l="8u", ng=1)
DIODE = device("pmosHV", "diode", w="8u", l="4u", ng=8)
COPY = device("pmosHV", "copy", w="1u", l="4u", ng=1)
FEED = device("cmim", "feed", w="44.7u", l="44.7u")

NETS = ["vgp", "vgn", "vcmi", "vcmc", "nbias", "avdd", "avss", "tail", "na", "nb", "nq"]
PORTS = ["vgp", "vgn", "vcmi", "vcmc", "nbias", "avdd", "avss"]
columns = Columns.spaced(sheet, NETS, -6.0)

# -----------------------------------------------------------------------------
# NMOS row
# -----------------------------------------------------------------------------
# Tail, the four sense devices side by side, and the output mirror.

units = [(TAIL, ["avss", "tail"], "nbias"),
         (SENSE, ["tail", "na"], "vgp"),
         (SENSE, ["tail", "na"], "vgn"),
         (SENSE, ["tail", "nb"], "vcmi"),
         (SENSE, ["tail", "nb"], "vcmi"),
         (MIRROR, ["avss", "nq"], "nq"),
         (MIRROR, ["avss", "vcmc"], "nq")]
end, _, low = columns.row(units, 0.0, 0.0)
columns.tie(-1.0, end + 1.0, low - 2.0, "avss")

# -----------------------------------------------------------------------------
# PMOS row
# -----------------------------------------------------------------------------

ROW_PMOS = 26.0
diode = {side: (DIODE, ["avdd", "n" + side] * 4 + ["avdd"], "n" + side) for side in "ab"}
units = [diode["a"], (COPY, ["avdd", "vcmc"], "na"), (COPY, ["avdd", "nq"], "nb"), diode["b"]]
end, _, low = columns.row(units, 0.0, ROW_PMOS, pmos=True)
tap_y = low - 2.0
columns.tie(-1.0, end + 1.0, tap_y, "avdd", kind="ntap1")
sheet.rect(NWELL, -2.0, tap_y - 1.0, end + 2.0, ROW_PMOS + 2.0)
sheet.rect(TGO, -1.5, ROW_PMOS - 1.3, end + 1.5, ROW_PMOS + 1.3)

# -----------------------------------------------------------------------------
# Proportional capacitors
# -----------------------------------------------------------------------------
# Cfp and Cfn side by side, their plates wired alike.

CAP_BASE = ROW_PMOS + 26.0
cap_tracks = {"vgp": CAP_BASE - 4.6, "vgn": CAP_BASE - 7.0, "vcmc": CAP_BASE - 9.4}
for i, side in enumerate("pn"):
    columns.plate(FEED, i * 48.9, CAP_BASE, "vg" + side, "vcmc", cap_tracks, 44.7)
for net, level in cap_tracks.items():
    columns.track(net, level, columns.reach_right[net], width=1.6, level=4)

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

columns.finish(PORTS)
sheet.write()
sheet.picture("icmfb.py")
