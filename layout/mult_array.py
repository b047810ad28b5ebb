# =============================================================================
# mult_array.py : common-centroid VCCS array of the multiplier cores
# =============================================================================
# mult_core and mult_replica draw the same four cells through MultArray.

from devices import device
from draw import METAL, SHEET, STRIP, VIA, Columns

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Rows of 30 um from the bottom: follower rows of cells 2 and 4, four core
# rows, follower rows of cells 3 and 1. Each core row holds two stacks on
# alternate positions, so product and cross cells sit on the two diagonals of
# every 2 x 2 group of rows and positions, for both M_A and M_B.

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

# vs tree
TREE_WIDTH = 1.2
X_TRUNK, X_TWIG = 225.0, 235.0

# vs branch figures
FULL_SCALE = 28.3e-6 * 0.25      # A, k * 0.25
GM_SOURCE  = 63e-6                # A/V of cell current per volt of its source
CELL       = 17.5e-6              # A per cell at tt


class MultArray(Columns):
    """Four VCCS cells, their followers and the vs tree on one sheet."""

    def __init__(self, sheet, nets):
        super().__init__(sheet, {net: -20.0 - 3.0 * i for i, net in enumerate(nets)})
        self.centroids = {}
        self.branches = {}
        self.root = None

    def record(self, group, side, x, y):
        self.centroids.setdefault((group, side), []).append((x, y))

    # -------------------------------------------------------------------------
    # Array
    # -------------------------------------------------------------------------

    def draw(self):
        """Draw the core rows, the follower rows, their ties and the vs tree."""
        segment = device("nmosHV", "segment", w="20u", l="9.75u", ng=1)
        follow_a = device("nmosHV", "follower_a", w="144u", l="2u", ng=12)
        follow_b = device("nmosHV", "follower_b", w="340u", l="10u", ng=20)
        rect, mos = self.sheet.rect, self.sheet.mos

        # core rows
        leaves = []
        for row, stacks in enumerate(CORE):
            base = CORE_BASE + row * ROW
            seats = {}
            for position in range(18):
                (d, s), width, (g0, g1) = mos(segment, position * PITCH, base)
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
                    self.link(seats[first][1], seats[second][0], link_y)
                for position in chain:
                    self.gate_drop(seats[position][2], base - 0.54, gate_y)
                    self.record(f"M_{stack.upper()}", OUT[cell], seats[position][2], base + 10.0)
                self.track(gate_net, gate_y, seats[chain[-1]][2] + 0.3)
                self.drop(seats[chain[0]][0], base, drain_y)
                self.track(f"d{stack}{cell}", drain_y, seats[chain[0]][0] + 0.3)
            leaves.append((seats[15][1], seats[16][1], base + 18.5))

        # followers, XMAS k at the left of XMBS k, cells 1 and 2 outermost
        for row, cell in FOLLOWER_ROWS.items():
            base = row * ROW
            tracks_b = {"source": base + 2.0, "drain": base + 5.0}
            tracks_a = {"source": base + 8.0, "drain": base + 11.0}
            for kind, model, x, gate_net, gate_y, tracks in (
                    ("a", follow_a, -14.0, VC[cell], base - 3.2, tracks_a),
                    ("b", follow_b, 18.0, VIN[cell], base - 2.0, tracks_b)):
                strip_x, width, (g0, g1) = mos(model, x, base)
                for i, c in enumerate(strip_x):
                    self.drop(c, base, tracks["source" if i % 2 == 0 else "drain"])
                self.track(f"d{kind}{cell}", tracks["source"], strip_x[-1] + 0.3)
                self.track(OUT[cell], tracks["drain"], strip_x[-1] + 0.3)
                self.record(f"M_{kind.upper()}S", OUT[cell], (g0 + g1) / 2, base + width / 2)
                self.gate_drop(g0 + 0.6, base - 0.54, gate_y)
                self.track(gate_net, gate_y, g0 + 0.9)

        for row in range(9):
            self.tie(TAP_LEFT, TAP_RIGHT, row * ROW - 6.0, "avss")

        self.vs_tree(leaves)

    # -------------------------------------------------------------------------
    # vs tree
    # -------------------------------------------------------------------------
    # The eight bottom sources are paired per core row. An H tree joins the
    # pairs, so every branch from the vs pin has the same Metal and via path.

    def wire(self, level, x0, y0, x1, y1):
        """Draw one straight tree wire and return its resistance."""
        half = TREE_WIDTH / 2
        self.sheet.rect(METAL[level], min(x0, x1) - half, min(y0, y1) - half,
                        max(x0, x1) + half, max(y0, y1) + half)
        return SHEET[level] * (abs(x1 - x0) + abs(y1 - y0)) / TREE_WIDTH

    def tree_via(self, level, x, y):
        return VIA / self.sheet.via(level, x, y, TREE_WIDTH, TREE_WIDTH)

    def vs_tree(self, leaves):
        wire, tree_via = self.wire, self.tree_via
        joints = [(leaves[pair][2] + leaves[pair + 1][2]) / 2 for pair in (0, 2)]
        self.root = sum(joints) / 2
        for row, (left, right, y) in enumerate(leaves):
            pair = row // 2
            joint = joints[pair]
            path = (wire(3, (left + right) / 2, y, X_TWIG, y) + tree_via(2, (left + right) / 2, y)
                    + tree_via(3, X_TWIG, y) + wire(4, X_TWIG, y, X_TWIG, joint))
            if row % 2 == 0:
                path_to_root = (tree_via(3, X_TWIG, joint) + wire(3, X_TWIG, joint, X_TRUNK, joint)
                                + tree_via(3, X_TRUNK, joint) + wire(4, X_TRUNK, joint, X_TRUNK, self.root))
            for strip in (left, right):
                self.sheet.rect(METAL[1], strip - STRIP / 2, y - TREE_WIDTH / 2, strip + STRIP / 2, y + TREE_WIDTH / 2)
                leaf = VIA / self.sheet.cuts(1, strip - STRIP / 2, y - TREE_WIDTH / 2,
                                             strip + STRIP / 2, y + TREE_WIDTH / 2)
                self.branches[(row, strip)] = (leaf + wire(2, strip, y, (left + right) / 2, y)
                                               + path + path_to_root)

    # -------------------------------------------------------------------------
    # Columns, pins and report
    # -------------------------------------------------------------------------

    def finish(self, ports, script):
        """Draw the columns and pins, write the GDS and picture, print the figures."""
        Columns.finish(self, ports)
        self.sheet.pin("vs", 4, X_TRUNK, self.root, half=0.6)

        self.sheet.write()

        for (group, side), points in sorted(self.centroids.items()):
            x = sum(p[0] for p in points) / len(points)
            y = sum(p[1] for p in points) / len(points)
            print(f"centroid    {group:5s} {side:5s} {len(points):3d} units  ({x:8.3f}, {y:8.3f})")

        for (row, strip), total in self.branches.items():
            print(f"vs branch   row {row}  x {strip:7.2f}  {total:7.3f} Ohm")
        spread = max(self.branches.values()) - min(self.branches.values())
        print(f"vs spread   {spread:.3f} Ohm, {100 * GM_SOURCE * CELL * spread / FULL_SCALE:.4f} % FS")

        self.sheet.picture(script)
