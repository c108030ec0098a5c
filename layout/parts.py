"""Shapes that the drawn blocks share: transistors with fingers, taps and
guard rings, res_high_po_0p35 segments, MIM capacitors, via stacks and port
labels.

Layers are read from the kit's KLayout layer table. Sizes are the kit's
periphery rules, in um on the 5 nm grid. Each drawer returns the places
that the block script wires to; the block script does its own routing.
"""

import os
import re

import klayout.db as db

GRID = 0.005
BAR_GAP = 0.35     # diffusion to gate bar: finger end cap 0.13 + poly space 0.21, rounded up
BAR_H = 0.33       # gate bar: licon 0.17 + 2 x 0.08 of poly

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def read_layers(path=LYP):
    """Name to (layer, datatype), from entries such as 'met1.drawing - 68/20'."""
    table = {}
    with open(path) as lyp:
        for name, layer, datatype in re.findall(
                r"<name>(\S+)\s+-\s+(\d+)/(\d+)</name>", lyp.read()):
            table[name] = (int(layer), int(datatype))
    if not table:
        raise RuntimeError(f"no layers read from {path}")
    return table


LAYERS = read_layers()

# short names used below, each a kit layer
NAMES = {
    "nwell": "nwell.drawing", "diff": "diff.drawing", "tap": "tap.drawing",
    "nsdm": "nsdm.drawing", "psdm": "psdm.drawing", "lvtn": "lvtn.drawing",
    "poly": "poly.drawing", "polyres": "poly.res", "rpm": "rpm.drawing",
    "npc": "npc.drawing", "licon": "licon1.drawing", "li": "li1.drawing",
    "mcon": "mcon.drawing", "m1": "met1.drawing", "via": "via.drawing",
    "m2": "met2.drawing", "via2": "via2.drawing", "m3": "met3.drawing",
    "via3": "via3.drawing", "m4": "met4.drawing", "capm": "capm.drawing",
    "boundary": "prBoundary.boundary",
    "li_pin": "li1.pin", "m1_pin": "met1.pin", "m2_pin": "met2.pin",
    "m3_pin": "met3.pin", "m4_pin": "met4.pin",
}

# cut size, cut space, enclosure below (min, one pair), enclosure above (min, one pair)
CUTS = {
    ("li", "m1"): ("mcon", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    ("m1", "m2"): ("via", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    ("m2", "m3"): ("via2", 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    ("m3", "m4"): ("via3", 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}
METALS = ["li", "m1", "m2", "m3", "m4"]
MIN_WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}
MIN_AREA = {"li": 0.0561, "m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24}


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Drawing:
    """One GDS cell and the helpers that put shapes into it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {}

    def layer(self, short):
        if short not in self.index:
            key = NAMES.get(short, short)
            layer, datatype = LAYERS[key]
            self.index[short] = self.layout.layer(layer, datatype)
        return self.index[short]

    def rect(self, short, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise ValueError(f"empty {short} rectangle {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layer(short)).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def column(self, x, y1, y2):
        """An m1 column strip, as wide as a transistor's, from y1 to y2."""
        self.rect("m1", x - 0.115, y1, x + 0.115, y2)

    def contact(self, x, y):
        """An mcon joining an li bar to an m1 column that crosses it."""
        self.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("m1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    def bar_reach(self, bar, x):
        """Widen an li gate bar sideways so that it reaches x."""
        x1, y1, x2, y2 = bar["box"]
        self.rect("li", min(x1, x - 0.1), y1, max(x2, x + 0.1), y2)

    def cuts(self, short, x1, y1, x2, y2, size, space):
        """An array of square cuts, centred in the box, as many as fit."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2) / 2 - (nx * pitch - space) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * pitch - space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.rect(short, x, y, x + size, y + size)
        return nx * ny

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)

    # ------------------------------------------------------------------
    # wires and vias
    # ------------------------------------------------------------------
    def wire(self, metal, x1, y1, x2, y2, width=None):
        """A straight horizontal or vertical wire between two centre points."""
        w = width or MIN_WIDTH[metal]
        if abs(y1 - y2) < 1e-6:
            return self.rect(metal, min(x1, x2) - w / 2, y1 - w / 2,
                             max(x1, x2) + w / 2, y1 + w / 2)
        if abs(x1 - x2) < 1e-6:
            return self.rect(metal, x1 - w / 2, min(y1, y2) - w / 2,
                             x1 + w / 2, max(y1, y2) + w / 2)
        raise ValueError("wire must be straight")

    def via(self, x, y, lo, hi, nx=1, ny=1):
        """Cuts from metal lo up to metal hi centred on (x, y), with the landing
        pads that each level needs; nx by ny cuts at every level."""
        a, b = METALS.index(lo), METALS.index(hi)
        for k in range(a, b):
            m_lo, m_hi = METALS[k], METALS[k + 1]
            cut, size, space, enc_lo, enc_hi = CUTS[(m_lo, m_hi)]
            wx = nx * size + (nx - 1) * space
            wy = ny * size + (ny - 1) * space
            cx1, cy1 = x - wx / 2, y - wy / 2
            self.cuts(cut, cx1, cy1, cx1 + wx, cy1 + wy, size, space)
            for metal, (e, e1) in ((m_lo, enc_lo), (m_hi, enc_hi)):
                px, py = wx / 2 + e1, wy / 2 + e
                # pad at least the metal's width, with the larger enclosure in x
                px = max(px, MIN_WIDTH[metal] / 2)
                py = max(py, MIN_WIDTH[metal] / 2)
                # a lone pad meets the metal's minimum area
                px = max(px, snap(MIN_AREA[metal] / (4 * py) + GRID))
                self.rect(metal, x - px, y - py, x + px, y + py)

    def label(self, metal, text, x, y, half=0.1):
        """A port: pin shape and text on the metal, in this (top) cell."""
        half = max(half, MIN_WIDTH[metal] / 2)
        self.rect(metal, x - half, y - half, x + half, y + half)
        self.rect(metal + "_pin", x - half, y - half, x + half, y + half)
        layer = self.layer(metal + "_pin")
        self.cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def boundary(self, x1, y1, x2, y2):
        self.rect("boundary", x1, y1, x2, y2)

    # ------------------------------------------------------------------
    # transistors
    # ------------------------------------------------------------------
    def mos(self, x, y, kind, w, l, gates, cols, lvt=False, bars=None,
            well=True):
        """A row of fingers, lower left corner of the diffusion at (x, y).

        gates: net of each finger's gate, left to right.
        cols:  net of each source or drain column, len(gates) + 1.
        bars:  gate net -> 'top' or 'bottom', the side where a poly bar joins
               that net's fingers and is contacted in li along its length.
               A net not named joins at the bottom. 'tie' is for a dummy at
               either end: its gate gets its own contact on top, strapped in
               li to the outer column, so gate, source and drain are one net.
               'rail' is for an end dummy whose gate goes to a supply: the
               same contact on top, left for the caller to wire.
        Every column gets licons, an li strip, mcons and an m1 strip over
        the diffusion. Returns the columns' x centres, the diffusion's y
        range, for each bar its li strip box and ends, and the centres of
        the rail dummies' gate contacts.
        """
        if len(cols) != len(gates) + 1:
            raise ValueError("cols must be one more than gates")
        bars = bars or {}
        sd = 0.29                      # source/drain length: licon 0.17 + 2 x 0.06 from the gate
        pitch = l + sd
        n = len(gates)
        x2 = x + (n + 1) * sd + n * l
        y2 = y + w
        self.rect("diff", x, y, x2, y2)
        imp = "nsdm" if kind == "n" else "psdm"
        self.rect(imp, x - 0.125, y - 0.125, x2 + 0.125, y2 + 0.125)
        if kind == "p" and well:
            self.rect("nwell", x - 0.18, y - 0.18, x2 + 0.18, y2 + 0.18)
        # columns
        colx = []
        for i, _net in enumerate(cols):
            cx = x + i * pitch + sd / 2
            colx.append(snap(cx))
            self.cuts("licon", cx - 0.085, y + 0.06, cx + 0.085, y2 - 0.06, 0.17, 0.17)
            self.rect("li", cx - 0.085, y - 0.02, cx + 0.085, y2 + 0.02)
            self.cuts("mcon", cx - 0.085, y + 0.06, cx + 0.085, y2 - 0.06, 0.17, 0.19)
            self.rect("m1", cx - 0.115, y, cx + 0.115, y2)
        # gates and their bars: a finger reaches its own bar; the others end
        # 0.13 past the diffusion, 0.22 short of the bar (poly.2)
        sides = {}
        rails = []
        for i, net in enumerate(gates):
            gx = x + sd + i * pitch
            side = bars.get(net, "bottom")
            if side == "tie":
                if i not in (0, n - 1) or cols[0 if i == 0 else n] != net:
                    raise ValueError(f"tied dummy {net} must be an end finger on its own column")
                continue
            if side == "rail":
                if i not in (0, n - 1):
                    raise ValueError(f"rail dummy {net} must be an end finger")
                continue
            sides.setdefault(side, []).append((net, gx))
        for i, net in enumerate(gates):
            gx = x + sd + i * pitch
            side = bars.get(net, "bottom")
            lo = y - (BAR_GAP + BAR_H if side == "bottom" else 0.13)
            hi = y2 + (BAR_GAP + BAR_H if side in ("top", "tie", "rail") else 0.13)
            self.rect("poly", gx, lo, gx + l, hi)
            if side == "tie":
                self.tie(gx, l, y2, colx[0 if i == 0 else n])
            if side == "rail":
                rails.append(self.tie(gx, l, y2, None))
        out = {"cols": colx, "y": (snap(y), snap(y2)), "x": (snap(x), snap(x2)), "bars": {},
               "rails": rails}
        for side, fingers in sides.items():
            nets = {net for net, _ in fingers}
            if len(nets) != 1:
                raise ValueError(f"two gate nets on the {side} bar: {sorted(nets)}")
            bx1 = min(gx for _, gx in fingers)
            bx2 = max(gx for _, gx in fingers) + l
            bx1, bx2 = min(bx1, bx2 - 0.33), max(bx2, bx1 + 0.33)
            by1 = y - BAR_GAP - BAR_H if side == "bottom" else y2 + BAR_GAP
            by2 = by1 + BAR_H
            self.rect("poly", bx1, by1, bx2, by2)
            self.cuts("licon", bx1 + 0.08, by1 + 0.08, bx2 - 0.08, by2 - 0.08, 0.17, 0.17)
            self.rect("npc", bx1 - 0.1, by1 - 0.02, bx2 + 0.1, by2 + 0.02)
            self.rect("li", bx1, by1 + 0.08, bx2, by2 - 0.08)
            out["bars"][nets.pop()] = {"box": (snap(bx1), snap(by1 + 0.08), snap(bx2), snap(by2 - 0.08)),
                                       "y": snap((by1 + by2) / 2), "side": side}
        if lvt:
            gx1 = x + sd
            gx2 = x2 - sd
            self.rect("lvtn", min(gx1 - 0.18, x - 0.0), y - 0.18, max(gx2 + 0.18, x2), y2 + 0.18)
        return out

    def tie(self, gx, l, y2, colx):
        """Gate contact of an end dummy, strapped in li to its outer column
        unless colx is None. Returns the contact's centre."""
        half = max(l / 2, 0.165)
        mid = gx + l / 2
        by1, by2 = y2 + BAR_GAP, y2 + BAR_GAP + BAR_H
        self.rect("poly", mid - half, by1, mid + half, by2)
        self.rect("licon", mid - 0.085, by1 + 0.08, mid + 0.085, by2 - 0.08)
        self.rect("npc", mid - half - 0.1, by1 - 0.02, mid + half + 0.1, by2 + 0.02)
        if colx is None:
            self.rect("li", mid - 0.165, by1 + 0.08, mid + 0.165, by2 - 0.08)
        else:
            self.rect("li", min(mid - 0.165, colx - 0.085), by1 + 0.08, max(mid + 0.165, colx + 0.085), by2 - 0.08)
            self.rect("li", colx - 0.085, y2, colx + 0.085, by2 - 0.08)
        return (snap(mid), snap((by1 + by2) / 2))

    # ------------------------------------------------------------------
    # taps and guard rings
    # ------------------------------------------------------------------
    def tap(self, kind, x1, y1, x2, y2, metal=True):
        """A straight substrate (kind 'p') or well (kind 'n') tap, at least 0.41
        across, with licons, li and, if metal, mcons and m1."""
        imp = "psdm" if kind == "p" else "nsdm"
        self.rect("tap", x1, y1, x2, y2)
        self.rect(imp, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
        self.rect("li", x1, y1, x2, y2)
        if metal:
            self.cuts("mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.17, 0.19)
            self.rect("m1", x1, y1, x2, y2)

    def ring(self, kind, x1, y1, x2, y2, width=0.41):
        """A closed tap ring whose inner edge is the box given. kind 'n' also
        draws the n-well under it and over the whole inside."""
        o = width
        self.tap(kind, x1 - o, y1 - o, x2 + o, y1)
        self.tap(kind, x1 - o, y2, x2 + o, y2 + o)
        self.tap(kind, x1 - o, y1, x1, y2)
        self.tap(kind, x2, y1, x2 + o, y2)
        if kind == "n":
            self.rect("nwell", x1 - o - 0.18, y1 - o - 0.18, x2 + o + 0.18, y2 + o + 0.18)
        return (snap(x1 - o), snap(y1 - o), snap(x2 + o), snap(y2 + o))

    # ------------------------------------------------------------------
    # passives
    # ------------------------------------------------------------------
    def res(self, x, y, l):
        """A vertical res_high_po_0p35 segment of body length l; (x, y) is the
        lower left of its poly. Returns the two m1 pads' centres, bottom
        first. The body is 0.35 wide; each head is 2.08 of poly with a
        0.19 x 2.0 licon, li and m1 over it."""
        w = 0.35
        head = 2.08
        ytop = y + 2 * head + l
        cx = x + w / 2
        self.rect("poly", x, y, x + w, ytop)
        self.rect("polyres", x, y + head, x + w, y + head + l)
        self.rect("rpm", x - 0.46, y - 0.2, x + w + 0.46, ytop + 0.2)
        self.rect("psdm", x - 0.46, y - 0.2, x + w + 0.46, ytop + 0.2)
        self.rect("npc", x - 0.095, y - 0.095, x + w + 0.095, ytop + 0.095)
        pads = []
        for ya in (y + 0.08, ytop - 2.08):
            self.rect("licon", cx - 0.095, ya, cx + 0.095, ya + 2.0)
            self.rect("li", x, ya - 0.08, x + w, ya + 2.08)
            self.cuts("mcon", cx - 0.085, ya + 0.01, cx + 0.085, ya + 1.99, 0.17, 0.19)
            self.rect("m1", cx - 0.125, ya - 0.055, cx + 0.125, ya + 2.055)
            pads.append((snap(cx), snap(ya + 1.0)))
        return pads

    def mim(self, x, y, w, l, pad=None):
        """cap_mim_m3_1 of w by l with its lower left at (x, y). The top plate
        (capm, the device's first terminal) is tied up to met4 through via3;
        met3 is the bottom plate, 0.14 past the capm on every side.
        Returns the met4 box and the met3 box.

        pad: side of a square met4 pad at the centre, in place of met4 over
        the whole plate. Extraction counts met4 over the bottom plate as
        coupling although the top plate shields it, so a small pad keeps
        that false capacitance off the plates' nets."""
        self.rect("capm", x, y, x + w, y + l)
        m3 = self.rect("m3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
        if pad is None:
            self.cuts("via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 0.2)
            m4 = self.rect("m4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
        else:
            half = min(pad, w - 0.39, l - 0.39) / 2
            cx, cy = x + w / 2, y + l / 2
            self.cuts("via3", cx - half + 0.065, cy - half + 0.065, cx + half - 0.065, cy + half - 0.065, 0.2, 0.2)
            m4 = self.rect("m4", cx - half, cy - half, cx + half, cy + half)
        return m4, m3
