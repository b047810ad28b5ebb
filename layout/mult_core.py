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
from draw import METAL, NWELL, SHEET, STRIP, TGO, TRACK, VIA, Sheet  # noqa: E402

sheet = Sheet("mult_core")
rect, cuts, via, place, mos = sheet.rect, sheet.cuts, sheet.via, sheet.place, sheet.mos


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Every device is drawn once by its PCell, one at a time.

SEGMENT = device("nmosHV", "segment", w="20u", l="9.75u", ng=1)
FOLLOW_A = device("nmosHV", "follower_a", w="144u", l="2u", ng=12)
FOLLOW_B = device("nmosHV", "follower_b", w="340u", l="10u", ng=20)
PMOS_UNIT = device("pmosHV", "compensator", w="100u", l="5u", ng=2)
RESISTOR = device("rppd", "resistor", w="22.6u", l="155.375u", b=0)


# -----------------------------------------------------------------------------
# Columns
# -----------------------------------------------------------------------------
# Every net leaves its devices on a Metal2 track to the left and meets its
# own vertical Metal3 column there.

NETS = ["da1", "da2", "da3", "da4", "db1", "db2", "db3", "db4", "sp", "sn",
        "xp", "xn", "yp", "yn", "outp", "outn", "vcmc", "avdd", "avss"]
COLUMN_X = {net: -20.0 - 3.0 * i for i, net in enumerate(NETS)}
reach = {net: [] for net in NETS}


def track(net, y, x_right):
    """Metal2 track at y from x_right to the column of net."""
    x = COLUMN_X[net]
    rect(METAL[2], x - 0.5, y - TRACK / 2, x_right, y + TRACK / 2)
    via(2, x, y, width=1.0)
    reach[net].append(y)


def drop(x, y, level_y, width=TRACK):
    """Via1 from a source or drain strip at x up to a Metal2 track at level_y."""
    rect(METAL[1], x - STRIP / 2, min(y, level_y - 0.3), x + STRIP / 2, max(y, level_y + 0.3))
    return cuts(1, x - STRIP / 2, level_y - width / 2, x + STRIP / 2, level_y + width / 2)


def link(x0, x1, y):
    rect(METAL[2], x0 - 0.3, y - TRACK / 2, x1 + 0.3, y + TRACK / 2)
    drop(x0, y, y)
    drop(x1, y, y)


def gate_drop(x, bar_y, level_y):
    """Metal1 stub from a gate bar at bar_y down to a Metal2 track."""
    rect(METAL[1], x - 0.3, level_y - 0.3, x + 0.3, bar_y)
    via(1, x, level_y)


taps = {}


def tie(x0, x1, y, net, kind="ptap1"):
    """Tap strip one micron tall, its Metal1 run out to the column of net."""
    name = f"{kind}_{int(round((x1 - x0) * 1000))}"
    if name not in taps:
        taps[name] = device(kind, name, w=f"{x1 - x0:.3f}u", l="1u")
    place(taps[name], x0, y)
    x = COLUMN_X[net]
    rect(METAL[1], x - 0.5, y + 0.1, x0 + 0.5, y + 0.9)
    via(1, x, y + 0.5, width=1.0, height=0.8)
    via(2, x, y + 0.5, width=1.0, height=0.8)
    reach[net].append(y + 0.5)


# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Rows of 30 um from the bottom: follower rows of cells 2 and 4, four core
# rows, follower rows of cells 3 and 1, then the compensator PMOS and rppd
# rows. Each core row holds two stacks on alternate positions, so product
# and cross cells sit on the two diagonals of every 2 x 2 group of rows and
# positions, for both M_A and M_B.

PITCH     = 12.0        # core position pitch
ROW       = 30.0
TAP_LEFT  = -16.0
TAP_RIGHT = 240.0

# core rows: (odd positions, even positions), each (cell, stack)
CORE = [((1, "a"), (3, "a")),
        ((1, "b"), (3, "b")),
        ((4, "b"), (2, "b")),
        ((4, "a"), (2, "a"))]
VIN = {1: "xp", 2: "xn", 3: "xn", 4: "xp"}
VC  = {1: "yp", 2: "yn", 3: "yp", 4: "yn"}
OUT = {1: "outp", 2: "outp", 3: "outn", 4: "outn"}
FOLLOWER_ROWS = {0: 2, 1: 4, 6: 3, 7: 1}
CORE_BASE = 2 * ROW

# -----------------------------------------------------------------------------
# Core array
# -----------------------------------------------------------------------------

centroids = {}


def record(group, side, x, y):
    centroids.setdefault((group, side), []).append((x, y))


leaves = []
for row, stacks in enumerate(CORE):
    base = CORE_BASE + row * ROW
    seats = {}
    for position in range(18):
        (d, s), width, (g0, g1) = mos(SEGMENT, position * PITCH, base)
        seats[position] = (d, s, (g0 + g1) / 2)
        if position in (0, 17):
            for strip in (d, s):
                rect(METAL[1], strip - STRIP / 2, base + width, strip + STRIP / 2, base + 24.5)
            rect(METAL[1], (g0 + g1) / 2 - 0.3, base - 5.5, (g0 + g1) / 2 + 0.3, base - 0.54)

    for parity, (cell, stack) in enumerate(stacks):
        chain = list(range(1 + parity, 17, 2))
        gate_net = VIN[cell] if stack == "a" else VC[cell]
        gate_y = base - 2.0 - 1.2 * parity
        drain_y = base + 2.0 + 14.0 * parity
        link_y = base + 5.0 + 7.0 * parity
        for first, second in zip(chain, chain[1:]):
            link(seats[first][1], seats[second][0], link_y)
        for position in chain:
            gate_drop(seats[position][2], base - 0.54, gate_y)
            record(f"M_{stack.upper()}", OUT[cell], seats[position][2], base + 10.0)
        track(gate_net, gate_y, seats[chain[-1]][2] + 0.3)
        drop(seats[chain[0]][0], base, drain_y)
        track(f"d{stack}{cell}", drain_y, seats[chain[0]][0] + 0.3)
    leaves.append((seats[15][1], seats[16][1], base + 18.5))

# -----------------------------------------------------------------------------
# Followers
# -----------------------------------------------------------------------------
# XMAS k at the left of XMBS k in one row, cells 1 and 2 outermost.

for row, cell in FOLLOWER_ROWS.items():
    base = row * ROW
    tracks_b = {"source": base + 2.0, "drain": base + 5.0}
    tracks_a = {"source": base + 8.0, "drain": base + 11.0}
    for kind, model, x, gate_net, gate_y, tracks in (
            ("a", FOLLOW_A, -14.0, VC[cell], base - 3.2, tracks_a),
            ("b", FOLLOW_B, 18.0, VIN[cell], base - 2.0, tracks_b)):
        strip_x, width, (g0, g1) = mos(model, x, base)
        for i, c in enumerate(strip_x):
            drop(c, base, tracks["source" if i % 2 == 0 else "drain"])
        track(f"d{kind}{cell}", tracks["source"], strip_x[-1] + 0.3)
        track(OUT[cell], tracks["drain"], strip_x[-1] + 0.3)
        record(f"M_{kind.upper()}S", OUT[cell], (g0 + g1) / 2, base + width / 2)
        gate_drop(g0 + 0.6, base - 0.54, gate_y)
        track(gate_net, gate_y, g0 + 0.9)

for row in range(9):
    tie(TAP_LEFT, TAP_RIGHT, row * ROW - 6.0, "avss")

# -----------------------------------------------------------------------------
# vs tree
# -----------------------------------------------------------------------------
# The eight bottom sources are paired per core row. An H tree joins the
# pairs, so every branch from the vs pin has the same Metal and via path.

TREE_WIDTH = 1.2
X_TRUNK, X_TWIG = 225.0, 235.0


def wire(level, x0, y0, x1, y1):
    """Draw one straight tree wire and return its resistance."""
    half = TREE_WIDTH / 2
    rect(METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
    return SHEET[level] * (abs(x1 - x0) + abs(y1 - y0)) / TREE_WIDTH


def tree_via(level, x, y):
    return VIA / via(level, x, y, TREE_WIDTH, TREE_WIDTH)


joints = [(leaves[pair][2] + leaves[pair + 1][2]) / 2 for pair in (0, 2)]
root = sum(joints) / 2
branches = {}
for row, (left, right, y) in enumerate(leaves):
    pair = row // 2
    joint = joints[pair]
    path = (wire(3, (left + right) / 2, y, X_TWIG, y) + tree_via(2, (left + right) / 2, y)
            + tree_via(3, X_TWIG, y) + wire(4, X_TWIG, y, X_TWIG, joint))
    if row % 2 == 0:
        path_to_root = (tree_via(3, X_TWIG, joint) + wire(3, X_TWIG, joint, X_TRUNK, joint)
                        + tree_via(3, X_TRUNK, joint) + wire(4, X_TRUNK, joint, X_TRUNK, root))
    for strip in (left, right):
        rect(METAL[1], strip - STRIP / 2, y - TREE_WIDTH / 2, strip + STRIP / 2, y + TREE_WIDTH / 2)
        leaf = VIA / cuts(1, strip - STRIP / 2, y - TREE_WIDTH / 2, strip + STRIP / 2, y + TREE_WIDTH / 2)
        branches[(row, strip)] = leaf + wire(2, strip, y, (left + right) / 2, y) + path + path_to_root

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
# Columns and pins
# -----------------------------------------------------------------------------

PORTS = ["xp", "xn", "yp", "yn", "outp", "outn", "vcmc", "avdd", "avss"]
for net, ys in reach.items():
    x = COLUMN_X[net]
    rect(METAL[3], x - 0.5, min(ys) - 0.5, x + 0.5, max(ys) + 0.5)
    if net in PORTS:
        y = max(ys)
        sheet.pin(net, 3, x, y)
sheet.pin("vs", 4, X_TRUNK, root, half=0.6)

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

(x0, y0), (x1, y1) = sheet.write()

for (group, side), points in sorted(centroids.items()):
    x = sum(p[0] for p in points) / len(points)
    y = sum(p[1] for p in points) / len(points)
    print(f"centroid    {group:5s} {side:5s} {len(points):3d} units  ({x:8.3f}, {y:8.3f})")

# vs branch resistances
FULL_SCALE = 28.3e-6 * 0.25      # A, k * 0.25
GM_SOURCE  = 63e-6                # A/V of cell current per volt of its source
CELL       = 17.5e-6              # A per cell at tt
for (row, strip), total in branches.items():
    print(f"vs branch   row {row}  x {strip:7.2f}  {total:7.3f} Ohm")
spread = max(branches.values()) - min(branches.values())
print(f"vs spread   {spread:.3f} Ohm, {100 * GM_SOURCE * CELL * spread / FULL_SCALE:.4f} % FS")

sheet.picture("mult_core.py")
