# =============================================================================
# draw.py : layers, shapes and device placement shared by the layout scripts
# =============================================================================

import math
import os

import gdstk
import klayout.lay as lay

from devices import device
from picture import save

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------

POLY   = (5, 0)
CONT   = (6, 0)
NWELL  = (31, 0)
TGO    = (44, 0)
METAL  = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT    = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN    = {n: (layer, 2) for n, (layer, _) in METAL.items()}

# Typical sheet and via resistances of ihp-sg13g2-extract.tech (Magic)
SHEET  = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088}   # Ohm per square
VIA    = 9.0                                                 # Ohm per via cut

CUT_SIZE  = 0.19
CUT_PITCH = 0.49
TOP_CUT   = (0.42, 0.84, 0.42)    # TopVia1 size, pitch and TopMetal1 enclosure
TRACK     = 0.6        # width of a Metal2 track
STRIP     = 0.4        # widened source and drain strips


def snap(value):
    return round(value / 0.005) * 0.005


# -----------------------------------------------------------------------------
# Sheet
# -----------------------------------------------------------------------------
# One top cell and the library that holds it and its placed devices.

class Sheet:
    def __init__(self, name):
        self.name = name
        self.lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, level, x0, y0, x1, y1, margin=0.07):
        """Fill a box with via cuts of one level and return their count."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        size, pitch = CUT_SIZE, CUT_PITCH
        if level == 5:
            size, pitch, margin = TOP_CUT[0], TOP_CUT[1], max(margin, TOP_CUT[2])
        nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch) + 1)
        ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
        cx0 = (x0 + x1 - (nx - 1) * pitch) / 2
        cy0 = (y0 + y1 - (ny - 1) * pitch) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = cx0 + i * pitch, cy0 + j * pitch
                self.rect(CUT[level], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        return nx * ny

    def via(self, level, x, y, width=TRACK, height=TRACK):
        """Cuts from metal level to level + 1 with a pad on both metals."""
        box = (x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.rect(METAL[level], *box)
        self.rect(METAL[level + 1], *box)
        return self.cuts(level, *box)

    def stack(self, low, high, x, y, width=TRACK, height=TRACK):
        """Vias from metal level low up to level high, pads on every level between."""
        for level in range(low, high):
            self.via(level, x, y, width, height)

    def tap(self, kind, x, y, width, height=1.0):
        """Place an ntap1 or ptap1 of width x height um with its lower left corner at x, y."""
        name = f"{kind}_{int(round(width * 1000))}_{int(round(height * 1000))}"
        if name not in self.lib.cells:
            self.lib.add(device(kind, name, w=f"{width:.3f}u", l=f"{height:.3f}u"))
        self.top.add(gdstk.Reference(name, (snap(x), snap(y))))

    def place(self, cell, x, y):
        if cell not in self.lib.cells:
            self.lib.add(cell)
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def mos(self, cell, x, y, pmos=False):
        """Place a MOS, widen its strips and join its gates in a contacted bar below."""
        self.place(cell, x, y)
        centres, width = strips(cell)
        for c in centres:
            self.rect(METAL[1], x + c - STRIP / 2, y, x + c + STRIP / 2, y + width)
        left, right = gates(cell)
        self.rect(POLY, x + left, y - 1.0, x + right, y - 0.18)
        contact = x + left + 0.3
        while contact + 0.16 < x + right - 0.3:
            self.rect(CONT, contact, y - 0.8, contact + 0.16, y - 0.64)
            contact += 0.5
        if contact == x + left + 0.3:
            # A gate under about 0.8 um takes no contact row, so it gets one
            # contact at its centre.
            middle = x + (left + right) / 2
            self.rect(CONT, middle - 0.08, y - 0.8, middle + 0.08, y - 0.64)
        self.rect(METAL[1], x + left, y - 0.9, x + right, y - 0.54)
        if not pmos:
            self.rect(TGO, x - 0.27, y - 1.3, x + right + 0.61, y + width + 0.52)
        return [x + c for c in centres], width, (x + left, x + right)

    def pin(self, net, level, x, y, half=0.5):
        """Port label on metal in the top cell."""
        self.rect(PIN[level], x - half, y - half, x + half, y + half)
        self.top.add(gdstk.Label(net, (x, y), layer=PIN[level][0], texttype=PIN[level][1]))

    def write(self):
        """Write build/gds/NAME.gds, print the size and return the bounding box."""
        path = gds_path(self.name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.lib.write_gds(path)
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"{self.name:11s} {x1 - x0:.1f} x {y1 - y0:.1f} um")
        return (x0, y0), (x1, y1)

    def picture(self, script, size=800):
        """Save layout/NAME.png from the written GDS, captioned with its script."""
        path = gds_path(self.name)
        (x0, y0), (x1, y1) = self.top.bounding_box()
        view = lay.LayoutView()
        view.load_layout(path)
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                           "klayout", "tech", "sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        save(view, os.path.join(ROOT, "layout", f"{self.name}.png"), size, size,
             f"{self.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um; made by layout/{script} "
             f"from build/gds/{self.name}.gds")


# -----------------------------------------------------------------------------
# Columns
# -----------------------------------------------------------------------------
# Every net leaves its devices on a Metal2 track and meets its own vertical
# Metal3 column, which carries the pin of a port. Tracks of different nets
# must not share a height where they overlap.

class Columns:
    def __init__(self, sheet, column_x):
        self.sheet = sheet
        self.x = column_x
        self.reach = {net: [] for net in column_x}
        self.reach_right = {}
        self.taps = {}

    @classmethod
    def spaced(cls, sheet, nets, x, pitch=3.0):
        """Columns of nets from x leftwards, pitch apart."""
        return cls(sheet, {net: x - pitch * i for i, net in enumerate(nets)})

    def track(self, net, y, x_end, width=TRACK, level=2):
        """Metal2 (or Metal4) track at y from x_end to the column of net."""
        x = self.x[net]
        far = x - 0.5 if x_end >= x else x + 0.5
        self.sheet.rect(METAL[level], far, y - width / 2, x_end, y + width / 2)
        self.sheet.via(2 if level == 2 else 3, x, y, width=1.0, height=max(width, TRACK))
        self.reach[net].append(y)

    def drop(self, x, y, level_y, width=TRACK):
        """Via1 from a source or drain strip at x up to a Metal2 track at level_y."""
        self.sheet.rect(METAL[1], x - STRIP / 2, min(y, level_y - 0.3), x + STRIP / 2, max(y, level_y + 0.3))
        return self.sheet.cuts(1, x - STRIP / 2, level_y - width / 2, x + STRIP / 2, level_y + width / 2)

    def link(self, x0, x1, y):
        self.sheet.rect(METAL[2], x0 - 0.3, y - TRACK / 2, x1 + 0.3, y + TRACK / 2)
        self.drop(x0, y, y)
        self.drop(x1, y, y)

    def gate_drop(self, x, bar_y, level_y):
        """Metal1 stub from a gate bar at bar_y down to a Metal2 track."""
        self.sheet.rect(METAL[1], x - 0.3, level_y - 0.3, x + 0.3, bar_y)
        self.sheet.via(1, x, level_y)

    def tie(self, x0, x1, y, net, kind="ptap1"):
        """Tap strip one micron tall, its Metal1 run out to the column of net at the left."""
        name = f"{kind}_{int(round((x1 - x0) * 1000))}"
        if name not in self.taps:
            self.taps[name] = device(kind, name, w=f"{x1 - x0:.3f}u", l="1u")
        self.sheet.place(self.taps[name], x0, y)
        x = self.x[net]
        self.sheet.rect(METAL[1], x - 0.5, y + 0.1, x0 + 0.5, y + 0.9)
        self.sheet.via(1, x, y + 0.5, width=1.0, height=0.8)
        self.sheet.via(2, x, y + 0.5, width=1.0, height=0.8)
        self.reach[net].append(y + 0.5)

    def row(self, units, x, base, pmos=False, gap=1.6):
        """Place MOS units left to right and wire them to their columns.

        Each unit is (cell, strip nets from left to right, gate net). Strips
        rise to one Metal2 track per net above the row, gates drop to one per
        net below it. Return the right end, the highest track and the lowest.
        """
        placed = []
        for cell, nets, gate in units:
            strip_x, width, (g0, g1) = self.sheet.mos(cell, x, base, pmos)
            placed.append((strip_x, nets, gate, g0))
            (x0, _), (x1, _) = cell.bounding_box()
            x += x1 - x0 + gap
        height = max(width for width in (strips(cell)[1] for cell, _, _ in units))
        strip_nets = list(dict.fromkeys(net for _, nets, _, _ in placed for net in nets))
        gate_nets = list(dict.fromkeys(gate for _, _, gate, _ in placed))
        above = {net: base + height + 1.5 + 1.5 * i for i, net in enumerate(strip_nets)}
        below = {net: base - 2.0 - 1.2 * i for i, net in enumerate(gate_nets)}
        right = {}
        for strip_x, nets, gate, g0 in placed:
            for c, net in zip(strip_x, nets):
                level = above[net]
                self.sheet.rect(METAL[1], c - STRIP / 2, base, c + STRIP / 2, level + 0.3)
                self.sheet.cuts(1, c - STRIP / 2, level - TRACK / 2, c + STRIP / 2, level + TRACK / 2)
                right[("s", net)] = max(right.get(("s", net), c), c + 0.3)
            stub = g0 + 0.6
            self.sheet.rect(METAL[1], stub - 0.3, below[gate] - 0.3, stub + 0.3, base - 0.54)
            self.sheet.via(1, stub, below[gate])
            right[("g", gate)] = max(right.get(("g", gate), stub), stub + 0.3)
        for net, level in above.items():
            self.track(net, level, right[("s", net)])
        for net, level in below.items():
            self.track(net, level, right[("g", net)])
        return x - gap, max(above.values()), min(below.values())

    def plate(self, cell, x, y, top, bottom, tracks, size):
        """Place a MIM of side size at x, y and drop both plates to Metal4 tracks below.

        The top plate leaves on TopMetal1 at x + 5 and steps down to Metal5,
        the bottom plate leaves on its own Metal5 at x + size - 5.
        """
        sheet = self.sheet
        sheet.place(cell, x, y)
        edge = y - 0.6
        tab = x + 5.0
        sheet.rect(METAL[6], tab - 2.0, y + 3.0, tab + 2.0, edge - 4.0)
        sheet.rect(METAL[5], tab - 2.0, edge - 1.4, tab + 2.0, edge - 4.0)
        sheet.cuts(5, tab - 2.0, edge - 1.4, tab + 2.0, edge - 4.0)
        for stub, net, start in ((tab, top, edge - 1.4), (x + size - 5.0, bottom, edge)):
            level = tracks[net]
            sheet.rect(METAL[5], stub - 1.0, start, stub + 1.0, level - 0.8)
            sheet.cuts(4, stub - 1.0, level - 0.8, stub + 1.0, level + 0.8)
            self.reach_right[net] = max(self.reach_right.get(net, stub + 1.0), stub + 1.0)

    def finish(self, ports):
        """Draw every column over its reach and pin the ports at its top."""
        for net, ys in self.reach.items():
            if not ys:
                continue
            x = self.x[net]
            self.sheet.rect(METAL[3], x - 0.5, min(ys) - 0.5, x + 0.5, max(ys) + 0.5)
            if net in ports:
                self.sheet.pin(net, 3, x, max(ys))


def gds_path(name):
    return os.path.join(ROOT, "build", "gds", f"{name}.gds")


# -----------------------------------------------------------------------------
# PCell geometry
# -----------------------------------------------------------------------------

def strips(cell):
    """Centres of a MOS cell's source and drain strips, and its width."""
    width = max(p.bounding_box()[1][1] for p in cell.polygons if (p.layer, p.datatype) == METAL[1])
    centres = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                      for p in cell.polygons
                      if (p.layer, p.datatype) == METAL[1] and p.bounding_box()[1][1] > width - 0.01})
    return centres, width


def gates(cell):
    fingers = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == POLY]
    return min(b[0][0] for b in fingers), max(b[1][0] for b in fingers)


# -----------------------------------------------------------------------------
# Board
# -----------------------------------------------------------------------------
# A leaf drawn in rows. Every net shared between rows, or a port, gets a
# Metal3 column at the left. Inside a row each net gets one Metal2 level
# above the devices (strips, resistor heads) or below them (gates), shared
# by nets whose spans do not overlap.

ACTIV    = (1, 0)
TOPVIA   = CUT[5]
TOPMETAL = METAL[6]
LEVEL    = 1.2          # pitch of Metal2 levels
TAP_GAP  = 1.0          # active to vertical tap


def extent(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return min(b[0][0] for b in boxes), max(b[1][0] for b in boxes)


class Board(Sheet):
    def __init__(self, name, ports, shared=(), right=-12.0, pitch=3.0):
        super().__init__(name)
        nets = list(ports) + [n for n in shared if n not in ports]
        self.ports = list(ports)
        self.column = {net: right - pitch * i for i, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}
        self.cells = {}
        self.ties = {}

    def cell(self, pcell, name, **params):
        """Kit PCell drawn once per size and kept by name."""
        if name not in self.cells:
            self.cells[name] = device(pcell, name, **params)
        return self.cells[name]

    def track(self, net, y, x0, x1):
        """Metal2 level from x0 to x1, run on to the net's column if it has one."""
        if net in self.column:
            x0 = self.column[net]
            self.via(2, x0, y, width=1.0)
            self.reach[net].append(y)
        self.rect(METAL[2], x0 - 0.3, y - TRACK / 2, x1 + 0.3, y + TRACK / 2)

    def levels(self, pins, start, step):
        """Give every net of pins (net, x) a level from start on, draw it and return the ys."""
        spans = {}
        for net, x in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            if net in self.column:
                spans[net] = (self.column[net], spans[net][1])
        ends, level = [], {}
        for net in sorted(spans, key=lambda n: (spans[n][0], n)):
            low, high = spans[net]
            free = [k for k, end in enumerate(ends) if end + 2.0 < low]
            if free:
                level[net] = free[0]
                ends[free[0]] = high
            else:
                level[net] = len(ends)
                ends.append(high)
        ys = {net: start + step * k for net, k in level.items()}
        for net, (low, high) in spans.items():
            self.track(net, ys[net], low, high)
        return ys, len(ends)

    def drop(self, x, y, level_y):
        """Via1 from a source or drain strip at x up or down to a Metal2 level."""
        self.rect(METAL[1], x - STRIP / 2, min(y, level_y - 0.3), x + STRIP / 2, max(y, level_y + 0.3))
        return self.cuts(1, x - STRIP / 2, level_y - TRACK / 2, x + STRIP / 2, level_y + TRACK / 2)

    def stub(self, x, y, level_y):
        """Metal1 stub from a gate bar or resistor head at y to a Metal2 level."""
        self.rect(METAL[1], x - 0.3, min(y, level_y), x + 0.3, max(y, level_y))
        self.via(1, x, level_y)

    def tie(self, x0, x1, y, net, kind="ptap1"):
        """Tap strip one micron tall, its Metal1 run out to the column of net.

        Taps are drawn by columns(). Two rows that share a tap row ask for it
        twice, and two overlapping PCells of different widths merge their
        contacts into bars, so requests at one y become one tap.
        """
        key = (round(y, 3), net, kind)
        low, high = self.ties.get(key, (x0, x1))
        self.ties[key] = (min(low, x0), max(high, x1))

    def draw_tie(self, x0, x1, y, net, kind):
        # whole half microns, since other widths give the PCell broken contact bars
        size = 500 * math.ceil((x1 - x0) / 0.5 - 1e-6)
        self.place(self.cell(kind, f"{kind}_{size}", w=f"{size / 1000:.3f}u", l="1u"), x0, y)
        x = self.column[net]
        self.rect(METAL[1], x - 0.5, y + 0.1, x0 + 0.5, y + 0.9)
        self.via(1, x, y + 0.5, width=1.0, height=0.8)
        self.via(2, x, y + 0.5, width=1.0, height=0.8)
        self.reach[net].append(y + 0.5)

    # -------------------------------------------------------------------------
    # MOS row
    # -------------------------------------------------------------------------

    def mos_row(self, floor, devices, pmos=False, x=0.0, tie="avss"):
        """Devices (cell, strip nets, gate net) left to right between tap rows.

        The row's bottom tap sits at floor. A vertical tap stands in every gap
        and at both ends, so no active lies far from a tie whatever the depth
        of the levels. Returns the y of the top tap row and the row's right end.
        """
        kind = "ntap1" if pmos else "ptap1"
        seats, gate_pins, strip_pins = [], [], []
        tap_x = [x]
        x += 1.0 + TAP_GAP
        for cell, nets, gate in devices:
            left, right = extent(cell, ACTIV)
            x -= left
            seats.append((cell, x, nets, gate))
            x += right + TAP_GAP
            tap_x.append(x)
            x += 1.0 + TAP_GAP
        end = tap_x[-1] + 1.0
        height = max(strips(cell)[1] for cell, _, _, _ in seats)

        # levels below for the gates, counted before the row is placed
        dry = [(gate, x0 + gates(cell)[0] + 0.6) for cell, x0, _, gate in seats]
        count = len({g for g, _ in dry}) if dry else 0
        base = floor + 2.2 + LEVEL * max(count - 1, 0) + 1.6

        for cell, x0, nets, gate in seats:
            centres, width, (g0, g1) = self.mos(cell, x0, base, pmos=pmos)
            gate_pins.append((gate, g0 + 0.6))
            strip_pins += [(net, c, width) for net, c in zip(nets, centres)]
        gate_y, used = self.levels(gate_pins, base - 1.6, -LEVEL)
        for gate, gx in gate_pins:
            self.stub(gx, base - 0.54, gate_y[gate])
        top = base + height
        strip_y, used = self.levels([(n, c) for n, c, _ in strip_pins], top + 1.5, LEVEL)
        for net, c, width in strip_pins:
            self.drop(c, base + width, strip_y[net])
        ceiling = top + 1.5 + LEVEL * (used - 1) + 1.0

        bottom_tap = floor
        vertical = self.cell(kind, f"{kind}_v{int(round(height * 1000))}", w="1u", l=f"{height:.3f}u")
        for tx in tap_x:
            self.place(vertical, tx, base)
            self.rect(METAL[1], tx + 0.1, bottom_tap + 0.5, tx + 0.9, ceiling + 0.5)
        self.tie(tap_x[0], end, bottom_tap, tie, kind)
        self.tie(tap_x[0], end, ceiling, tie, kind)
        self.rect(TGO, tap_x[0] - 0.5, base - 1.3, end + 0.5, top + 0.62)
        return ceiling, end

    # -------------------------------------------------------------------------
    # Resistor row
    # -------------------------------------------------------------------------

    def resistor_row(self, floor, resistors, x=0.0, gap=1.6, tie="avss"):
        """rppd cells (cell, bottom net, top net) side by side between ptap rows."""
        seats = []
        for cell, low, high in resistors:
            (bx0, _), (bx1, _) = cell.bounding_box()
            width, length = extent(cell, (128, 0))[1], cell.bounding_box()[1][1] - 0.61
            seats.append((cell, x - bx0, width, length, low, high))
            x += bx1 - bx0 + gap
        end = x
        count = len({s[4] for s in seats})
        base = floor + 2.2 + LEVEL * max(count - 1, 0) + 1.6
        bottom, top = [], []
        for cell, x0, width, length, low, high in seats:
            self.place(cell, x0, base)
            bottom.append((low, x0 + width / 2))
            top.append((high, x0 + width / 2, base + length + 0.28))
        low_y, _ = self.levels(bottom, base - 1.6, -LEVEL)
        for net, hx in bottom:
            self.stub(hx, base - 0.28, low_y[net])
        highest = max(t[2] for t in top)
        high_y, used = self.levels([(n, hx) for n, hx, _ in top], highest + 1.6, LEVEL)
        for net, hx, hy in top:
            self.stub(hx, hy, high_y[net])
        ceiling = highest + 1.6 + LEVEL * (used - 1) + 1.0
        self.tie(-3.0, end, floor, tie)
        self.tie(-3.0, end, ceiling, tie)
        return ceiling, end

    # -------------------------------------------------------------------------
    # MIM bank
    # -------------------------------------------------------------------------

    def mim_bank(self, floor, cell, count, top_net, bottom_net, x=0.0):
        """MIM units in a row on one Metal5 plate, their top plates joined on TopMetal1.

        Both plates leave through a tab below the bank to a via stack and a
        Metal2 level, the top plate through TopVia1 on a Metal5 island.
        """
        size = cell.bounding_box()[1][0] - 0.6
        pitch = size + 3.0
        base = floor + 8.0
        for i in range(count):
            self.place(cell, x + i * pitch, base)
        right = x + (count - 1) * pitch + size
        self.rect(METAL[5], x - 0.6, base - 0.6, right + 0.6, base + size + 0.6)
        self.rect(TOPMETAL, x + 0.09, base + 0.09, right - 0.09, base + size - 0.09)

        # top plate tab, TopVia1 onto a Metal5 island left of the plate
        island = x - 6.0
        self.rect(TOPMETAL, island - 1.5, base + 0.09, x + 0.09 + 2.0, base + 3.09)
        self.rect(METAL[5], island - 1.5, base + 0.09, island + 1.5, base + 3.09)
        for dx in (-0.42, 0.42):
            for dy in (1.17, 2.01):
                self.rect(TOPVIA, island + dx - 0.21, base + dy - 0.21, island + dx + 0.21, base + dy + 0.21)
        stack_y = base - 3.0
        self.rect(METAL[5], island - 1.5, stack_y - 0.6, island + 1.5, base + 3.09)

        # bottom plate tab
        tab = x + 10.0
        self.rect(METAL[5], tab - 1.5, stack_y - 0.6, tab + 1.5, base)
        for level in (4, 3, 2):
            for sx in (island, tab):
                self.via(level, sx, stack_y, width=1.2, height=1.2)
        self.track(top_net, stack_y, island, island)
        self.track(bottom_net, stack_y - LEVEL * 1.5, tab, tab)
        self.rect(METAL[2], tab - 0.6, stack_y - LEVEL * 1.5 - 0.3, tab + 0.6, stack_y + 0.6)
        return base + size + 0.6, right + 0.6

    # -------------------------------------------------------------------------
    # Columns and pins
    # -------------------------------------------------------------------------

    def columns(self):
        for (y, net, kind), (x0, x1) in self.ties.items():
            self.draw_tie(x0, x1, y, net, kind)
        for net, ys in self.reach.items():
            if not ys:
                continue
            x = self.column[net]
            self.rect(METAL[3], x - 0.5, min(ys) - 0.5, x + 0.5, max(ys) + 0.5)
            if net in self.ports:
                self.pin(net, 3, x, max(ys))
