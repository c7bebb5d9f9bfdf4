#!/usr/bin/env python3
"""Oscillator core layout (vco_core), drawn from the kit's layers with klayout.db."""

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44), "capm": (89, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
# cut above METALS[i]: layer, size, space, enclosure all round (the larger of the two metals')
CUTS = [("mcon", 0.17, 0.19, 0.06),
        ("via1", 0.15, 0.17, 0.085),
        ("via2", 0.20, 0.20, 0.085),
        ("via3", 0.20, 0.20, 0.09),
        ("via4", 0.80, 0.80, 0.31)]
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawer:
    """Boxes, cuts and labels in one cell; a mirrored drawer flips x about the cell's axis."""

    def __init__(self, layout, cell, sx=1, index=None):
        self.layout = layout
        self.cell = cell
        self.sx = sx
        self.index = index or {name: layout.layer(*spec) for name, spec in {**LAYERS, **{
            "text_" + key: value for key, value in TEXT.items()}}.items()}

    def mirrored(self):
        return Drawer(self.layout, self.cell, -self.sx, self.index)

    def box(self, layer, x1, y1, x2, y2):
        """Draw a box given in this drawer's own frame; returns it in that frame."""
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 > x1 and y2 > y1:
            gx1, gx2 = sorted((self.sx * x1, self.sx * x2))
            self.cell.shapes(self.index[layer]).insert(db.DBox(gx1, y1, gx2, y2))
        return (x1, y1, x2, y2)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.index["text_" + metal]).insert(
            db.DText(text, db.DTrans(snap(self.sx * x), snap(y))))

    def cuts(self, layer, x1, y1, x2, y2, size, space, skip=None):
        """Centred array of square cuts inside the box; returns the array's outline.

        SKIP lists x ranges in which no cut is placed."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        sx = snap((x1 + x2) / 2 - (nx * pitch - space) / 2)
        sy = snap((y1 + y2) / 2 - (ny * pitch - space) / 2)
        for i in range(nx):
            cx = sx + i * pitch
            if any(cx + size > lo and cx < hi for lo, hi in skip or []):
                continue
            for j in range(ny):
                self.box(layer, cx, sy + j * pitch, cx + size, sy + j * pitch + size)
        return (sx, sy, snap(sx + nx * pitch - space), snap(sy + ny * pitch - space))

    def pad(self, metal, x1, y1, x2, y2):
        """Metal box grown about its centre to the layer's minimum width and area."""
        width = max(x2 - x1, MIN_WIDTH[metal])
        height = max(y2 - y1, MIN_WIDTH[metal])
        if width * height < MIN_AREA[metal]:
            if width <= height + 1e-6:
                height = MIN_AREA[metal] / width + 0.02
            else:
                width = MIN_AREA[metal] / height + 0.02
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        return self.box(metal, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)

    def via(self, x1, y1, x2, y2, low, high):
        """Cuts from metal LOW up to HIGH over the box, with a pad on every metal on the way.

        A box too small for one cut and its enclosure is grown about its centre."""
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        for level in range(METALS.index(low), METALS.index(high)):
            name, size, space, margin = CUTS[level]
            half_w = max((x2 - x1) / 2, size / 2 + margin)
            half_h = max((y2 - y1) / 2, size / 2 + margin)
            self.cuts(name, cx - half_w + margin, cy - half_h + margin,
                      cx + half_w - margin, cy + half_h - margin, size, space)
            self.pad(METALS[level], cx - half_w, cy - half_h, cx + half_w, cy + half_h)
            self.pad(METALS[level + 1], cx - half_w, cy - half_h, cx + half_w, cy + half_h)

    def strip_via(self, cx, cy, high):
        """One cut a level from a met1 strip at the finger pitch up to HIGH, in narrow pads.

        The pads are long in y, so that they need only the smaller side enclosures in x."""
        self.box("via1", cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
        self.box("met1", cx - 0.13, cy - 0.16, cx + 0.13, cy + 0.16)
        self.box("met2", cx - 0.14, cy - 0.185, cx + 0.14, cy + 0.185)
        if high == "met2":
            return
        self.box("via2", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
        self.box("met3", cx - 0.19, cy - 0.32, cx + 0.19, cy + 0.32)
        if high == "met3":
            return
        self.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
        self.box("met4", cx - 0.165, cy - 0.4, cx + 0.165, cy + 0.4)


# devices

SD = 0.29          # contacted source or drain
GATE_GAP = 0.25    # diffusion to gate bar
BAR = 0.35         # gate bar height


def mos(d, x0, y0, kind, wf, l, nf, groups=None, lvt=False, gate_side="top"):
    """Row of NF vertical fingers of width WF from (X0, Y0), drawn up to met1.

    GROUPS lists the finger count under each gate bar (one bar over every finger by default),
    and GATE_SIDE puts the bars above, below or on both sides. Returns the met1 strips of the
    sources and drains, left to right, and the pads of the lower and upper gate bars.
    """
    pitch = l + SD
    x1, y1, x2, y2 = x0, y0, x0 + nf * pitch + SD, y0 + wf
    d.box("diff", x1, y1, x2, y2)
    d.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if lvt:
        d.box("lvtn", x1 + SD - 0.18, y1 - 0.18, x2 - SD + 0.18, y2 + 0.18)

    strips = []
    for i in range(nf + 1):
        cx = x0 + i * pitch + SD / 2
        cb = d.cuts("licon", cx - 0.085, y1 + 0.06, cx + 0.085, y2 - 0.06, 0.17, 0.17)
        d.box("li", cx - 0.085, cb[1] - 0.08, cx + 0.085, cb[3] + 0.08)
        mb = d.cuts("mcon", cx - 0.085, cb[1], cx + 0.085, cb[3], 0.17, 0.19)
        strips.append(d.box("met1", cx - 0.115, mb[1] - 0.06, cx + 0.115, mb[3] + 0.06))

    bars = []
    if gate_side in ("bottom", "both"):
        bars.append(y1 - GATE_GAP - BAR)
    if gate_side in ("top", "both"):
        bars.append(y2 + GATE_GAP)
    reach = (bars[0] + BAR if gate_side != "top" else y1 - 0.13,
             bars[-1] if gate_side != "bottom" else y2 + 0.13)
    pads = {}
    npc = {}
    finger = 0
    for count in groups or [nf]:
        gx1 = x0 + SD + finger * pitch
        gx2 = gx1 + count * pitch - SD
        for j in range(count):
            d.box("poly", gx1 + j * pitch, reach[0], gx1 + j * pitch + l, reach[1])
        if gx2 - gx1 < 0.37:
            mid = (gx1 + gx2) / 2
            gx1, gx2 = mid - 0.185, mid + 0.185
        for by1 in bars:
            d.box("poly", gx1, by1, gx2, by1 + BAR)
            cb = d.cuts("licon", gx1 + 0.05, by1 + 0.09, gx2 - 0.05, by1 + BAR - 0.09, 0.17, 0.17)
            first = npc.setdefault(by1, cb[0] - 0.1)
            d.box("npc", first, cb[1] - 0.1, cb[2] + 0.1, cb[3] + 0.1)
            lb = d.box("li", cb[0] - 0.08, cb[1] - 0.08, cb[2] + 0.08, cb[3] + 0.08)
            mb = d.cuts("mcon", lb[0], lb[1], lb[2], lb[3], 0.17, 0.19)
            pad = d.box("met1", mb[0] - 0.06, mb[1] - 0.06, mb[2] + 0.06, mb[3] + 0.06)
            pads.setdefault(by1, []).append(pad)
        finger += count
    return {"strips": strips, "gates": pads[bars[0]], "top_gates": pads[bars[-1]],
            "diff": (x1, y1, x2, y2), "bar": (bars[0], bars[0] + BAR)}


def tap(d, x1, y1, x2, y2, kind, metal=True):
    """Contacted tap, p+ (KIND p) or n+ (KIND n), up to li and, unless METAL is false, met1."""
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cb = d.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    lb = d.box("li", cb[0] - 0.08, cb[1] - 0.08, cb[2] + 0.08, cb[3] + 0.08)
    if not metal:
        return lb
    mb = d.cuts("mcon", lb[0], lb[1], lb[2], lb[3], 0.17, 0.19)
    return d.box("met1", mb[0] - 0.06, mb[1] - 0.06, mb[2] + 0.06, mb[3] + 0.06)


def ring(d, x1, y1, x2, y2, kind, width=0.41, bare=None):
    """Tap ring whose outer edge is the box; returns the inner edge.

    BARE names a side ("top" or "bottom") left on li alone, for wires to cross on met1."""
    tap(d, x1, y2 - width, x2, y2, kind, bare != "top")
    tap(d, x1, y1, x2, y1 + width, kind, bare != "bottom")
    m1_low = y1 + 0.15 if bare != "bottom" else y1 + width + 0.3
    m1_high = y2 - 0.15 if bare != "top" else y2 - width - 0.3
    for xa in (x1, x2 - width):
        tap(d, xa, y1 + width + 0.3, xa + width, y2 - width - 0.3, kind)
        d.box("tap", xa, y1, xa + width, y2)
        d.box("psdm" if kind == "p" else "nsdm", xa - 0.125, y1 - 0.125, xa + width + 0.125, y2 + 0.125)
        d.box("li", xa + 0.12, y1 + 0.2, xa + width - 0.12, y2 - 0.2)
        d.box("met1", xa + 0.09, m1_low, xa + width - 0.09, m1_high)
    return (x1 + width, y1 + width, x2 - width, y2 - width)


def res(d, x, y, w, l):
    """Vertical res_high_po of width W and body L, with its poly's lower left corner at (X, Y).

    Returns the met1 pads of the lower and upper heads."""
    head = 2.08
    top = y + 2 * head + l
    half_rpm = max(0.635, w / 2 + 0.2)
    d.box("poly", x, y, x + w, top)
    d.box("polyres", x, y + head, x + w, y + head + l)
    d.box("rpm", x + w / 2 - half_rpm, y - 0.2, x + w / 2 + half_rpm, top + 0.2)
    d.box("psdm", x - 0.11, y - 0.11, x + w + 0.11, top + 0.11)
    d.box("npc", x - 0.095, y - 0.095, x + w + 0.095, top + 0.095)
    cx = x + w / 2
    pads = []
    for slot, li in (((y + 0.08, y + head), (y, y + head + 0.08)),
                     ((y + head + l, top - 0.08), (y + head + l - 0.08, top))):
        d.box("licon", cx - 0.095, slot[0], cx + 0.095, slot[1])
        d.box("li", x, li[0], x + w, li[1])
        mb = d.cuts("mcon", x, li[0] + 0.02, x + w, li[1] - 0.02, 0.17, 0.19)
        pads.append(d.box("met1", min(mb[0] - 0.06, cx - 0.125), mb[1] - 0.06,
                          max(mb[2] + 0.06, cx + 0.125), mb[3] + 0.06))
    return pads


def res_length(l):
    return 2 * 2.08 + snap(l)


def mim(d, x, y, w, l, window=None):
    """cap_mim_m3_1 of W by L with its capm's lower left corner at (X, Y).

    The met4 top plate sits over the via3 array, the met3 bottom plate 0.2 beyond the capm.
    WINDOW lists x ranges kept free of via3 for the via4 above, which Magic cannot stack."""
    d.box("capm", x, y, x + w, y + l)
    d.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    d.cuts("via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 0.2, window)
    d.box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    return (x, y, x + w, y + l)


# cross-coupled pair

PAIR_NF = 30              # XMP and XMN of the netlist: 30 fingers of 5 um a side
PAIR_WF = 5.0             # the unit that the bias cell's replica copies
DRAIN_ROW = (0.3, 3.35)    # met4 collector of each half's drains, diffusion from y = 0
SOURCE_Y = 3.8             # met4 source strap, from here up to the vss pin
LEAD_NEAR = -1.1           # gate lead from this side's DC block
LEAD_FAR = -1.9            # gate lead from the other side's DC block


def crossing(d, y_from, y_to, layer, bridge, width, inner):
    """Two leads that swap places at the axis: the one at Y_FROM on the left goes on at Y_TO on
    the right on LAYER, and its mirror image steps through BRIDGE, the layer above."""
    half = width / 2
    for sx, layer_used in ((1, layer), (-1, bridge)):
        side = Drawer(d.layout, d.cell, sx, d.index)
        reach = inner if layer_used == layer else inner + 0.45
        side.box(layer_used, -reach, y_from - half, 0.3, y_from + half)
        side.box(layer_used, -0.3, min(y_from, y_to) - half, 0.3, max(y_from, y_to) + half)
        side.box(layer_used, -0.3, y_to - half, reach, y_to + half)
        if layer_used == bridge:
            for x, y in ((-reach + 0.2, y_from), (reach - 0.2, y_to)):
                side.via(x - 0.15, y - 0.15, x + 0.15, y + 0.15, layer, bridge)


def pair(d, top):
    """XMP left and XMN right of the axis, mirror images on one diffusion that share the source
    strip on the axis, with gate bars above and below. The sources rise to the met4 strap that
    runs up to TOP. Returns the inner edge of the p-tap ring."""
    x0 = -(2 * PAIR_NF * (0.15 + SD) + SD) / 2
    m = mos(d, x0, 0.0, "n", PAIR_WF, 0.15, 2 * PAIR_NF, groups=[PAIR_NF, PAIR_NF], gate_side="both")
    for i, strip in enumerate(m["strips"]):
        cx = (strip[0] + strip[2]) / 2
        if i % 2:
            # Five via1 and three via2 and via3 cuts a drain give each device 75, 45 and 45 cuts,
            # well past what the start current needs in boost.
            d.box("met1", cx - 0.13, 0.55, cx + 0.13, 3.15)
            d.box("met2", cx - 0.14, 0.55, cx + 0.14, 3.15)
            d.box("met3", cx - 0.19, 0.55, cx + 0.19, 3.15)
            for y in (0.8, 1.3, 1.8, 2.3, 2.8):
                d.box("via1", cx - 0.075, y - 0.075, cx + 0.075, y + 0.075)
            for y in (1.05, 1.85, 2.65):
                d.box("via2", cx - 0.1, y - 0.1, cx + 0.1, y + 0.1)
                d.box("via3", cx - 0.1, y - 0.1, cx + 0.1, y + 0.1)
        else:
            d.box("met1", cx - 0.13, 3.7, cx + 0.13, 4.8)
            d.box("met2", cx - 0.14, 3.7, cx + 0.14, 4.8)
            d.box("met3", cx - 0.19, 3.7, cx + 0.19, 4.8)
            for y in (3.95, 4.55):
                d.box("via1", cx - 0.075, y - 0.075, cx + 0.075, y + 0.075)
            d.box("via2", cx - 0.1, 4.15, cx + 0.1, 4.35)
            d.box("via3", cx - 0.1, 4.15, cx + 0.1, 4.35)
    d.box("met4", x0 - 0.2, SOURCE_Y, -x0 + 0.2, top)

    for side, bottom, upper in ((d, m["gates"][0], m["top_gates"][0]),
                                (d.mirrored(), m["gates"][0], m["top_gates"][0])):
        side.box("met4", -0.2, DRAIN_ROW[0], x0, DRAIN_ROW[1])
        # both gate bars, joined at the outer end
        for pad in (bottom, upper):
            side.box("met1", x0 - 0.65, pad[1], pad[2], pad[3])
            cy = (pad[1] + pad[3]) / 2
            side.via(x0 - 0.6, cy - 0.1, x0 - 0.3, cy + 0.1, "met1", "met2")
        side.box("met2", x0 - 0.65, bottom[1], x0 - 0.25, upper[3])
        # the far lead comes up to this half's bar beside the axis
        side.box("met1", -0.95, LEAD_FAR - 0.16, -0.65, bottom[3])
        side.via(-0.95, LEAD_FAR - 0.15, -0.65, LEAD_FAR + 0.15, "met1", "met2")
        side.box("met2", -1.45, LEAD_FAR - 0.2, -0.65, LEAD_FAR + 0.2)
    crossing(d, LEAD_NEAR, LEAD_FAR, "met2", "met3", 0.4, 1.0)

    x_out = x0 - 1.0 - 0.41
    return ring(d, x_out, LEAD_FAR - 0.2 - 0.4 - 0.41, -x_out, 5.6 + 0.4 + 0.41, "p")


# floorplan, in the left-hand frame; every side-band function runs once a side

CAP_X = 30.5          # centre line of the MIM columns and of the met5 tank buses
BUS_HALF = 5.0        # 10 um of metal 5, about 0.35 ohm from the pin to the far end
RES_X = 45.0          # inner edge of the resistor columns
SLOT = 1.0            # resistor pitch in those columns
TRUNK_X = 56.5        # first met3 trunk
TRUNK_PITCH = 1.0
TRUNKS = ["vbias", "var_high", "var_low", "vg_comp"]
CAP_GAP = 2.0         # capm to capm; bottom plates of different nets need 1.48 um


def trunk_x(name):
    return -(TRUNK_X + TRUNKS.index(name) * TRUNK_PITCH)


def slot_x(k, w=0.35):
    """Left edge of resistor slot K; slots grow outwards."""
    return -(RES_X + k * SLOT) - w


VIA4_COLUMNS = (-CAP_X - 3.2, -CAP_X, -CAP_X + 3.2)
VIA4_WINDOWS = [(x - 0.75, x + 0.75) for x in VIA4_COLUMNS]


def column_mim(d, w, top):
    """MIM of the tank column, centred on the bus line, its capm's top edge at TOP."""
    return mim(d, -CAP_X - w / 2, top - w, w, w, VIA4_WINDOWS)


def plate_arm(d, cap, y, x_to, half=0.3):
    """Met3 arm of a bottom plate at height Y, from the plate's edge to X_TO."""
    edge = cap[2] + 0.2 if x_to > cap[2] else cap[0] - 0.2
    return d.box("met3", edge, y - half, x_to, y + half)


def head_drop(d, pad, low="met1", high="met3"):
    """Via stack on a resistor head's met1 pad; returns its centre."""
    cx, cy = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
    d.via(cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1, low, high)
    return cx, cy


def to_trunk(d, name, x, y):
    """Met2 run at height Y from X out to a trunk, with the cut up to the trunk's met3."""
    tx = trunk_x(name)
    d.box("met2", x, y - 0.2, tx - 0.2, y + 0.2)
    d.via(tx - 0.2, y - 0.2, tx + 0.2, y + 0.2, "met2", "met3")
    return tx


def gate_res(d, k, top, length, plate_cap, trunk):
    """A bias resistor in slot K, its upper head on a plate arm and its lower head on a trunk.
    Returns the lower head's y, which the trunk must reach."""
    x = slot_x(k)
    bottom = top - res_length(length)
    pads = res(d, x, bottom, 0.35, snap(length))
    cx, cy = head_drop(d, pads[1])
    plate_arm(d, plate_cap, cy, cx - 0.25)
    lx, ly = head_drop(d, pads[0], "met1", "met2")
    to_trunk(d, trunk, lx + 0.16, ly)
    return ly


def pair_band(d, top):
    """Pair on the axis, DC blocks in the columns, gate resistors outside. Returns the left DC
    block's capm and the pair's ring.

    Each DC block sits under its own side's bus with its top plate on that side's node (XCBN
    left, XCBP right), so that no bus runs over the other node. Its bottom plate reaches the far
    half's gates through a lead that crosses under the pair."""
    box = pair(d, top)
    for side in (d, d.mirrored()):
        cap = column_mim(side, 23, 9.0)
        side.box("met4", cap[2] - 1.0, DRAIN_ROW[0], box[0] + 2.6, DRAIN_ROW[1])
        side.box("met2", cap[2] + 0.5, LEAD_NEAR - 0.2, -1.0, LEAD_NEAR + 0.2)
        plate_arm(side, cap, LEAD_NEAR, cap[2] + 1.5, 0.35)
        side.via(cap[2] + 0.6, LEAD_NEAR - 0.15, cap[2] + 1.0, LEAD_NEAR + 0.15, "met2", "met3")
        gate_res(side, 0, 2.0, 4.06, cap, "vbias")
        if side is d:
            left = cap
    return left, box


# varactors

VAR1_Y = -23.0        # upper slice's diffusion, in its deep n-well
VAR2_Y = -38.0        # lower slice's diffusion, on the substrate


def varactor_upper(d):
    """XVP1 and XVN1 in one isolated p-well, its ring on vctrl, deep n-well and n-well ring on vdd.
    Returns the gate pads (left frame) and the p-well ring box."""
    pads = []
    for side in (d, d.mirrored()):
        m = mos(side, -0.6 - (16 * 0.79 + SD), VAR1_Y, "n", 4.0, 0.5, 16, gate_side="bottom")
        for strip in m["strips"]:
            side.box("met1", strip[0], strip[1], strip[2], VAR1_Y + 4.6)
        pads.append(m["gates"][0])
    x_out = 0.6 + 16 * 0.79 + SD + 0.4 + 0.41
    pwell = ring(d, -x_out, VAR1_Y - 0.6 - 0.81, x_out, VAR1_Y + 4.81, "p")
    well_in = (-x_out - 0.3, VAR1_Y - 1.71, x_out + 0.3, VAR1_Y + 5.11)
    deep = (well_in[0] - 1.03, well_in[1] - 1.03, well_in[2] + 1.03, well_in[3] + 1.03)
    d.box("dnwell", *deep)
    outer = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    for box in ((outer[0], outer[1], outer[2], well_in[1]), (outer[0], well_in[3], outer[2], outer[3]),
                (outer[0], outer[1], well_in[0], outer[3]), (well_in[2], outer[1], outer[2], outer[3])):
        d.box("nwell", *box)
    ring(d, outer[0] + 0.51, outer[1] + 0.51, outer[2] - 0.51, outer[3] - 0.51, "n")
    return pads, pwell, outer


VAR2_NF = 9           # fingers of 5 um in each lower-slice device


def varactor_lower(d):
    """XVP2 and XVN2 on the substrate, channels joined on a met1 comb, p-tap ring on vss."""
    pads = []
    for side in (d, d.mirrored()):
        m = mos(side, -0.6 - (VAR2_NF * 0.79 + SD), VAR2_Y, "n", 5.0, 0.5, VAR2_NF, gate_side="bottom")
        for strip in m["strips"]:
            side.box("met1", strip[0], strip[1], strip[2], VAR2_Y + 5.6)
        side.box("met1", m["strips"][0][0], VAR2_Y + 5.3, 0.2, VAR2_Y + 5.6)
        pads.append(m["gates"][0])
    x_out = 0.6 + VAR2_NF * 0.79 + SD + 0.4 + 0.41
    box = ring(d, -x_out, VAR2_Y - 0.6 - 0.81, x_out, VAR2_Y + 6.3, "p")
    return pads, box


def gate_to_plate(d, pad, cap):
    """Gate pad up to met3 and over to the bottom plate of CAP (left frame)."""
    cy = (pad[1] + pad[3]) / 2
    x = pad[0] + 0.3
    d.via(x - 0.15, cy - 0.15, x + 0.15, cy + 0.15, "met1", "met3")
    plate_arm(d, cap, cy, x + 0.2)
    return cy


def varactor_band(d, top):
    """Both slices with their coupling MIMs and gate resistors. Returns the two MIMs' capm (left
    frame), the p-well ring, the n-well ring's outer edge and the lower slice's ring."""
    cap1 = column_mim(d, 17, top)
    cap2 = column_mim(d, 16, cap1[1] - CAP_GAP)
    pads1, pwell, outer = varactor_upper(d)
    pads2, ring2 = varactor_lower(d)
    for side, pad1, pad2 in ((d, pads1[0], pads2[0]), (d.mirrored(), pads1[1], pads2[1])):
        if side is not d:
            column_mim(side, 17, top)
            column_mim(side, 16, cap1[1] - CAP_GAP)
        gate_to_plate(side, pad1, cap1)
        gate_to_plate(side, pad2, cap2)
        gate_res(side, 0, cap1[3] - 1.5, 3.05, cap1, "var_high")
        gate_res(side, 0, cap2[3] - 1.5, 3.05, cap2, "var_low")

    return cap1, cap2, pwell, outer, ring2


# switched bank

BANK = [  # switch fingers, pull-down fingers, pull-down finger width, MIM side
    (1, 1, 2.5, 3.74),
    (2, 1, 5.0, 5.23),
    (4, 2, 5.0, 7.39),
    (8, 4, 5.0, 10.44),
]
BANK_WF = 5.0            # switch finger width, as XS0 to XS3 of the netlist
BANK_GAP = 1.0           # switch to pull-down
B_LINE_X = -8.5          # b0 feed, the others further out
# Rows above each bit's diffusion: x_p low and x_n high, so that the two plates' rows stay
# apart across the switch, and vss between them. Bit 0's pull-downs are 2.5 um wide.
ROWS = {"xp": 0.6, "pd": 2.5, "xn": 4.4}
ROWS_BIT0 = {"xp": 0.6, "pd": 1.3, "xn": 2.0}


def b_line_x(bit):
    return B_LINE_X - 0.8 * bit


def bank_band(d, top):
    """Bits 3 down to 0: plates in the columns, switch on the axis, pull-downs a side.
    Returns the bars' heights, the plates (left frame) and the p-tap ring."""
    half = max(n_s * 0.44 + SD for n_s, _, _, _ in BANK) / 2 + BANK_GAP + max(
        n_d * 0.44 + SD for _, n_d, _, _ in BANK)
    ring_x = half + 0.81
    bars, caps = {}, {}
    bar = None
    for bit in (3, 2, 1, 0):
        nf_s, nf_d, wf_d, w = BANK[bit]
        rows = ROWS_BIT0 if bit == 0 else ROWS
        bar = top - w - 1.0 if bar is None else bar - max(6.2, 2.0 + w)
        bars[bit] = bar
        y1 = bar + 0.425
        caps[bit] = mim(d, -CAP_X - w / 2, bar + 1.0, w, w, VIA4_WINDOWS)
        mim(d.mirrored(), -CAP_X - w / 2, bar + 1.0, w, w, VIA4_WINDOWS)

        width_s = nf_s * 0.44 + SD
        switch = mos(d, -width_s / 2, y1, "n", BANK_WF, 0.15, nf_s, gate_side="bottom")
        xs = [(s[0] + s[2]) / 2 for s in switch["strips"]]
        for k, cx in enumerate(xs):
            d.strip_via(cx, y1 + rows["xp" if k % 2 == 0 else "xn"], "met3")
        y = y1 + rows["xp"]
        d.box("met3", caps[bit][2] + 0.2, y - 0.15, max(xs[0::2]) + 0.19, y + 0.15)
        d.mirrored().box("met3", caps[bit][2] + 0.2, y1 + rows["xn"] - 0.15, -min(xs[1::2]) + 0.19,
                         y1 + rows["xn"] + 0.15)

        for side, plate_row in ((d, rows["xp"]), (d.mirrored(), rows["xn"])):
            x0 = -width_s / 2 - BANK_GAP - (nf_d * 0.44 + SD)
            pull = mos(side, x0, y1, "n", wf_d, 0.15, nf_d, gate_side="bottom")
            for k, strip in enumerate(reversed(pull["strips"])):
                cx = (strip[0] + strip[2]) / 2
                side.strip_via(cx, y1 + (plate_row if k % 2 == 0 else rows["pd"]),
                               "met3" if k % 2 == 0 else "met2")
            y_pd = y1 + rows["pd"]
            side.box("met2", -ring_x, y_pd - 0.2, pull["strips"][-1][2], y_pd + 0.2)
            side.via(-ring_x + 0.05, y_pd - 0.2, -ring_x + 0.36, y_pd + 0.2, "met1", "met2")
            # one met1 line under every gate pad of the bit
            gate = pull["gates"][0][0]
            side.box("met1", gate, bar - 0.145, 0.1, bar + 0.145)
            side.box("met2", b_line_x(bit) - 0.2, bar - 0.2, gate + 0.3, bar + 0.2)
            side.via(gate, bar - 0.145, gate + 0.3, bar + 0.145, "met1", "met2")

    box = ring(d, -ring_x, bars[0] - 0.175 - 0.4 - 0.41, ring_x, bars[3] + 0.425 + BANK_WF + 0.81, "p")
    return bars, caps, box


# run-mode compensation

COMP_FINGER = 8.375       # XMCP and XMCN: w = 67 um over 8 fingers, as in the netlist


def comp_band(d, top):
    """MOS capacitors on the axis behind their MIMs, channels on s_runb, p-tap ring on vss.
    Returns the MIM (left frame), the ring and the comb's height."""
    cap = column_mim(d, 17.5, top)
    column_mim(d.mirrored(), 17.5, top)
    ring_top = top - 1.2
    y1 = ring_top - 0.81 - 0.6 - COMP_FINGER
    x0 = -0.6 - (8 * 0.79 + SD)
    for side in (d, d.mirrored()):
        m = mos(side, x0, y1, "n", COMP_FINGER, 0.5, 8, lvt=True, gate_side="bottom")
        for strip in m["strips"]:
            side.box("met1", strip[0], strip[1], strip[2], y1 + COMP_FINGER + 0.7)
        side.box("met1", m["strips"][0][0], y1 + COMP_FINGER + 0.2, 0.2, y1 + COMP_FINGER + 0.7)
        gate_to_plate(side, m["gates"][0], cap)
    box = ring(d, x0 - 0.81, y1 - 0.6 - 0.81, -x0 + 0.81, ring_top, "p")
    return cap, box, y1 + COMP_FINGER + 0.45


# resistor columns

XH_LENGTH = 100.0         # the bank dividers XHi, 100 kohm at w = 0.35 as in the netlist


def divider_block(d, caps, top):
    """The bank's off-state dividers, two 100 kohm per plate, upper heads on the plate and
    lower heads on the inverted bit (T) or vss (B). Returns the lower heads' pads per bit."""
    lows = {}
    for order, bit in enumerate((3, 2, 1, 0)):
        pads = []
        for k in (2 * order, 2 * order + 1):
            pads.append(res(d, slot_x(k), top - res_length(XH_LENGTH), 0.35, XH_LENGTH))
        upper_t, upper_b = pads[0][1], pads[1][1]
        d.box("met1", upper_b[0], upper_t[3] - 0.4, upper_t[2], upper_t[3])
        x = (upper_t[0] + upper_b[2]) / 2
        cap = caps[bit]
        y = cap[1] + (cap[3] - cap[1]) / 2
        d.via(x - 0.15, upper_t[3] - 0.4, x + 0.15, upper_t[3] - 0.1, "met1", "met2")
        d.box("met2", x - 0.2, y, x + 0.2, upper_t[3] - 0.1)
        d.via(x - 0.15, y - 0.15, x + 0.15, y + 0.15, "met2", "met3")
        plate_arm(d, cap, y, x - 0.2)
        lows[bit] = (pads[0][0], pads[1][0])
    return lows


def trunk(d, name, y1, y2):
    x = trunk_x(name)
    d.box("met3", x - 0.2, min(y1, y2), x + 0.2, max(y1, y2))


def tank_bus(d, caps, top, bottom):
    """Met5 bus down the column over every MIM of this side, with via4 onto each top plate."""
    d.box("met5", -CAP_X - BUS_HALF, bottom, -CAP_X + BUS_HALF, top)
    for cap in caps:
        for x in VIA4_COLUMNS:
            if cap[0] + 0.2 <= x - 0.6 and x + 0.6 <= cap[2] - 0.2:
                d.via(x - 0.4, cap[1] + 0.5, x + 0.4, cap[3] - 0.5, "met4", "met5")


# upper part: pair, varactors, bank and compensation, with their columns

TOP = 12.0            # top edge of the cell's core, where the tank and vss pins sit
SPINE_X = -17.5       # met1 vss spine beside the centre column
VDD_X = -3.0          # met4 vdd feed of the deep n-well's ring
RUNB_X = -2.0         # met2 s_runb feed of the compensation channels


def spine_stub(d, x_ring, y):
    """Met1 from the vss spine onto the side of a ring whose inner edge is at X_RING."""
    d.box("met1", SPINE_X + 0.5, y - 0.3, x_ring - 0.15, y + 0.3)


def upper(d):
    """Everything above the bias network. Returns the lowest point of the upper part, where the
    feeds to the bias network end, and the dividers' lower heads on each side."""
    cap_b, pair_ring = pair_band(d, TOP)
    cap_v1, cap_v2, pwell, outer, ring2 = varactor_band(d, cap_b[1] - CAP_GAP)
    bars, bank_caps, bank_ring = bank_band(d, cap_v2[1] - CAP_GAP)
    cap_c, comp_ring, comb = comp_band(d, bank_caps[0][1] - CAP_GAP)
    caps = [cap_b, cap_v1, cap_v2] + [bank_caps[b] for b in (3, 2, 1, 0)] + [cap_c]
    bottom = cap_c[1] - 1.0

    lows = []
    for side in (d, d.mirrored()):
        tank_bus(side, caps, TOP, cap_c[1] + 0.3)
        lows.append(divider_block(side, bank_caps, bank_caps[3][3]))
        gate_res(side, 8, cap_c[3] - 1.5, 9.44, cap_c, "vg_comp")
        # vss spine and its stubs to every p-tap ring
        side.box("met1", SPINE_X - 0.5, bottom, SPINE_X + 0.5, TOP)
        for ring_box, y in ((pair_ring, 2.0), (ring2, VAR2_Y + 2.0), (bank_ring, bars[2] + 3.0),
                            (comp_ring, (comp_ring[1] + comp_ring[3]) / 2)):
            spine_stub(side, ring_box[0], y)
        # vdd up to the deep n-well's ring, s_runb down from the compensation comb
        y_ring = outer[1] + 0.51 + 0.205
        side.box("met4", VDD_X - 0.3, bottom, VDD_X + 0.3, y_ring + 0.3)
        side.via(VDD_X - 0.15, y_ring - 0.1, VDD_X + 0.15, y_ring + 0.1, "met1", "met4")
        side.box("met2", RUNB_X - 0.2, bottom, RUNB_X + 0.2, comb + 0.1)
        side.via(RUNB_X - 0.15, comb - 0.1, RUNB_X + 0.15, comb + 0.1, "met1", "met2")
        for bit in range(4):
            side.box("met2", b_line_x(bit) - 0.2, bottom, b_line_x(bit) + 0.2, bars[bit] + 0.2)

    # vctrl up the axis to the lower slice's comb and the p-well ring
    y_pwell = pwell[1] - 0.205
    d.box("met4", -0.3, bottom, 0.3, y_pwell + 0.3)
    d.via(-0.15, y_pwell - 0.1, 0.15, y_pwell + 0.1, "met1", "met4")
    d.via(-0.15, VAR2_Y + 5.35, 0.15, VAR2_Y + 5.55, "met1", "met4")
    return {"bottom": bottom, "lows": lows}


# bias select, decode and bank inverters: pfets above, nfets below, met3 tracks between

TRACKS = ["en", "sel_start", "vb_start", "vb_run", "b0", "b1", "b2", "b3", "enb", "selb",
          "s_start", "s_run", "s_startb", "s_runb", "vbias", "bb0", "bb1", "bb2", "bb3"]
TRACK_PITCH = 0.8
PORT_LINES = ["en", "sel_start", "vb_start", "vb_run", "b0", "b1", "b2", "b3", "vdd"]
PORT_PITCH = 0.6
COLUMN_GAP = 1.2

# columns from the axis outwards: (nfet gate, width, fingers, strips), (pfet ...) or None
LOGIC_LEFT = [
    (("en", 0.84, 1, "vss enb"), ("en", 2.0, 1, "vdd enb")),
    (("sel_start", 0.42, 1, "vss selb"), ("sel_start", 1.0, 1, "vdd selb")),
    (("selb", 0.84, 1, "vss s_start"), ("selb", 4.0, 1, "vdd st_mid")),
    (("enb", 0.84, 1, "s_start vss"), ("enb", 4.0, 1, "st_mid s_start")),
    (("sel_start", 1.68, 1, "vss s_run"), ("sel_start", 8.0, 1, "vdd ru_mid")),
    (("enb", 1.68, 1, "s_run vss"), ("enb", 8.0, 1, "ru_mid s_run")),
    (("s_start", 0.42, 1, "vss s_startb"), ("s_start", 1.0, 1, "vdd s_startb")),
    (("s_run", 1.68, 1, "vss s_runb"), ("s_run", 4.0, 1, "vdd s_runb")),
]
LOGIC_RIGHT = [
    (("s_start", 10.0, 2, "vbias vb_start vbias"),
     ("s_startb", 20.0, 4, "vbias vb_start vbias vb_start vbias")),
    (("s_run", 10.0, 2, "vbias vb_run vbias"),
     ("s_runb", 20.0, 4, "vbias vb_run vbias vb_run vbias")),
    (("enb", 1.0, 1, "vss vbias"), None),
    (("b0", 0.42, 1, "vss bb0"), ("b0", 1.0, 1, "vdd bb0")),
    (("b1", 0.42, 1, "vss bb1"), ("b1", 1.0, 1, "vdd bb1")),
    (("b2", 0.42, 1, "vss bb2"), ("b2", 1.0, 1, "vdd bb2")),
    (("b3", 0.42, 1, "vss bb3"), ("b3", 1.0, 1, "vdd bb3")),
]
# nets between the two series pfets of each NOR, joined on met1 within the pfet row
LOCAL = ["st_mid", "ru_mid"]


def track_y(base, net):
    return base + TRACKS.index(net) * TRACK_PITCH


def port_x(net):
    return (PORT_LINES.index(net) - (len(PORT_LINES) - 1) / 2) * PORT_PITCH


class Logic:
    """Places the decode columns of one half and records, in the cell's frame, where each net
    meets its track."""

    def __init__(self, y_n, y_track0, y_p):
        self.y_n = y_n               # top of the nfet diffusions
        self.y_track0 = y_track0
        self.y_p = y_p               # foot of the pfet diffusions
        self.spans = {}
        self.local = {}
        self.rails = {"vss": [], "vdd": []}
        self.d = None

    def touch(self, net, x):
        x = self.d.sx * x
        span = self.spans.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def gate(self, pad, net, up, x_access, y_end):
        """Met1 from a gate pad into the channel and a via stack to its track at X_ACCESS."""
        d = self.d
        gx = pad[0] + 0.13
        y = track_y(self.y_track0, net)
        if up:
            d.box("met1", gx - 0.13, pad[1], gx + 0.13, max(y + 0.16, y_end))
        else:
            d.box("met1", gx - 0.13, min(y - 0.16, y_end), gx + 0.13, pad[3])
        d.box("met1", x_access - 0.16, y - 0.16, gx + 0.13, y + 0.16)
        d.box("via1", x_access - 0.075, y - 0.075, x_access + 0.075, y + 0.075)
        d.box("met2", x_access - 0.14, y - 0.185, x_access + 0.14, y + 0.185)
        d.box("via2", x_access - 0.1, y - 0.1, x_access + 0.1, y + 0.1)
        self.touch(net, x_access)

    def strip(self, strip, net, kind):
        """A source or drain strip: to a rail, to a local link or up its met2 to a track."""
        d = self.d
        cx = (strip[0] + strip[2]) / 2
        if net in self.rails:
            self.rails[net].append((d.sx, strip))
        elif net in LOCAL:
            self.local.setdefault(net, []).append((d.sx, strip))
        else:
            y = track_y(self.y_track0, net)
            end = strip[3] - 0.2 if kind == "n" else strip[1] + 0.2
            d.box("via1", cx - 0.075, end - 0.075, cx + 0.075, end + 0.075)
            d.box("met1", cx - 0.13, end - 0.16, cx + 0.13, end + 0.16)
            d.box("met2", cx - 0.14, min(y, end) - 0.185, cx + 0.14, max(y, end) + 0.185)
            d.box("via2", cx - 0.1, y - 0.1, cx + 0.1, y + 0.1)
            self.touch(net, cx)

    def column(self, x0, spec):
        """One column at X0 of this half's frame. Returns its right edge."""
        d = self.d
        right = x0
        devices = {}
        for kind, item in (("n", spec[0]), ("p", spec[1])):
            if item is None:
                continue
            gate, w, nf, strips = item
            wf = w / nf
            y0 = self.y_n - wf if kind == "n" else self.y_p
            m = mos(d, x0, y0, kind, wf, 0.15, nf, gate_side="top" if kind == "n" else "bottom")
            devices[kind] = (gate, m)
            right = max(right, m["diff"][2])
            for strip, net in zip(m["strips"], strips.split()):
                self.strip(strip, net, kind)
        n_gate, n_m = devices["n"]
        if "p" in devices and devices["p"][0] == n_gate:
            self.gate(n_m["top_gates"][0], n_gate, True, x0 - 0.35, devices["p"][1]["gates"][0][3])
        else:
            self.gate(n_m["top_gates"][0], n_gate, True, x0 - 0.35, -1e6)
            if "p" in devices:
                p_gate, p_m = devices["p"]
                self.gate(p_m["gates"][0], p_gate, False, x0 - 0.35, 1e6)
        return right

    def half(self, d, columns, x_start):
        self.d = d
        x = x_start
        for spec in columns:
            x = self.column(x, spec) + COLUMN_GAP
        return x - COLUMN_GAP


def via3_on_track(d, x, y):
    """via3 from a met4 line onto a met3 track; the track and the line are its pads."""
    d.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def decode(d, y_top, extend):
    """Both halves of the decode under a top edge at Y_TOP; EXTEND adds x positions to nets'
    tracks. Returns the first track's height and the two tap rings."""
    wf_p = max(item[1][1] / item[1][2] for item in LOGIC_LEFT + LOGIC_RIGHT if item[1])
    wf_n = max(item[0][1] / item[0][2] for item in LOGIC_LEFT + LOGIC_RIGHT)
    ring_p_top = y_top
    y_p = ring_p_top - 0.41 - 0.5 - wf_p
    ring_p_bottom = y_p - 0.6 - 0.4 - 0.41
    y_track_top = ring_p_bottom - 0.5 - 0.2
    y_track0 = y_track_top - (len(TRACKS) - 1) * TRACK_PITCH
    ring_n_top = y_track0 - 0.2 - 0.5
    y_n = ring_n_top - 0.41 - 0.4 - 0.6
    ring_n_bottom = y_n - wf_n - 0.5 - 0.41

    logic = Logic(y_n, y_track0, y_p)
    x_start = (len(PORT_LINES) - 1) / 2 * PORT_PITCH + 1.2
    left = logic.half(d.mirrored(), LOGIC_LEFT, x_start)
    right = logic.half(d, LOGIC_RIGHT, x_start)
    x1, x2 = -left - 1.0, right + 1.0

    # tap rings, open on the channel side for the gate and drain wires, and the rails
    inner_n = ring(d, x1 - 0.41, ring_n_bottom, x2 + 0.41, ring_n_top, "p", bare="top")
    inner_p = ring(d, x1 - 0.41, ring_p_bottom, x2 + 0.41, ring_p_top, "n", bare="bottom")
    d.box("nwell", x1 - 0.41 - 0.2, ring_p_bottom - 0.2, x2 + 0.41 + 0.2, ring_p_top + 0.2)
    for sx, strip in logic.rails["vss"]:
        Drawer(d.layout, d.cell, sx, d.index).box("met1", strip[0], inner_n[1] - 0.2, strip[2], strip[3])
    for sx, strip in logic.rails["vdd"]:
        Drawer(d.layout, d.cell, sx, d.index).box("met1", strip[0], strip[1], strip[2], inner_p[3] + 0.2)
    # NOR stacks
    for net, strips in logic.local.items():
        (sx, a), (_, b) = strips
        side = Drawer(d.layout, d.cell, sx, d.index)
        y = y_p + 1.0
        side.box("met1", min(a[0], b[0]), y, max(a[2], b[2]), y + 0.3)

    # ports rise in the middle to their tracks, vdd on to the n-tap ring
    for net in PORT_LINES:
        x = port_x(net)
        if net == "vdd":
            d.box("met2", x - 0.15, ring_n_bottom - 0.5, x + 0.15, ring_p_top - 0.2)
            d.via(x - 0.15, ring_p_top - 0.36, x + 0.15, ring_p_top - 0.05, "met1", "met2")
            continue
        y = track_y(y_track0, net)
        d.box("met2", x - 0.15, ring_n_bottom - 0.5, x + 0.15, y + 0.185)
        d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        span = logic.spans.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)
    # tracks, at least 1 um long for met3's minimum area
    for net, xs in extend.items():
        span = logic.spans.setdefault(net, [xs[0], xs[0]])
        span[0], span[1] = min([span[0]] + xs), max([span[1]] + xs)
    for net, (a, b) in logic.spans.items():
        y = track_y(y_track0, net)
        mid = (a + b) / 2
        d.box("met3", min(a - 0.2, mid - 0.5), y - 0.2, max(b + 0.2, mid + 0.5), y + 0.2)
    return {"track0": y_track0, "ring_n": (x1 - 0.41, ring_n_bottom, x2 + 0.41, ring_n_top),
            "ring_p": (x1 - 0.41, ring_p_bottom, x2 + 0.41, ring_p_top)}


# bias network: decode, its MIMs, the decoupling stacks, the gate-level divider and the ladder

OUTER_X = 62.0        # inner edge of the outer MIM columns
XCD_SIDE = 30.0       # XCDH and XCDL as four 30 um MIMs each, the kit generator's largest
LADDER_W = 1.41           # XRL1 to XRL4 at a width of the kit's resistor generator
K_HIGH, K_LOW, I_LADDER = 0.82, 0.78, 40e-6
LADDER = {  # res_high_po w=1.41: 230.3 ohm/um of body and 278 ohm of heads, as in the netlist
    "XRL1": ((1 - K_HIGH) * 0.45 / I_LADDER - 278) / 230.3,
    "XRL2": (K_HIGH * 0.45 / I_LADDER - 278) / 230.3,
    "XRL3": ((1 - K_LOW) * 1.35 / I_LADDER - 278) / 230.3,
    "XRL4": (K_LOW * 1.35 / I_LADDER - 278) / 230.3,
}
LADDER_X = -88.0          # left end of both ladder rows
BOTTOM_LINES = {"var_high": 0.0, "var_low": -1.0, "vg_comp": -2.0}   # met1, from the first


class Transposed(Drawer):
    """A drawer with x and y exchanged, for resistors lying along x."""

    def __init__(self, d):
        super().__init__(d.layout, d.cell, d.sx, d.index)

    def box(self, layer, x1, y1, x2, y2):
        box = Drawer.box(self, layer, y1, x1, y2, x2)
        return (box[1], box[0], box[3], box[2])


def res_along_x(d, x, y, w, l):
    """res_high_po along x from X, its poly from Y to Y + W. Returns the left and right heads."""
    pads = res(Transposed(d), y, x, w, l)
    return [(p[1], p[0], p[3], p[2]) for p in pads]


def decoupling_stack(d, trunk_name):
    """Four 30 um MIMs in the outer column, top plates on TRUNK_NAME and bottom plates dropped
    to the vss ring beside them. Returns their capm boxes."""
    caps = []
    for k in range(4):
        top = -2.0 - k * (XCD_SIDE + CAP_GAP)
        cap = mim(d, -OUTER_X - XCD_SIDE, top - XCD_SIDE, XCD_SIDE, XCD_SIDE)
        caps.append(cap)
        y = top - XCD_SIDE / 2
        x = trunk_x(trunk_name)
        d.box("met4", cap[2] - 1.0, y - 0.4, x - 0.2, y + 0.4)
        d.via(x - 0.2, y - 0.3, x + 0.2, y + 0.3, "met3", "met4")
        plate_arm(d, cap, y, cap[0] - 1.2, 0.4)
        d.via(cap[0] - 1.15, y - 0.3, cap[0] - 0.55, y + 0.3, "met1", "met3")
    return caps


# cell edge

EDGE_X = 97.5
VSS_RING = 2.0        # met1 over a p-tap ring, all round
VDD_RING = 2.0        # met1 outside it on the left, bottom and right
TOP_EDGE = 16.0


def bias_network(d, u):
    """Decode and its MIMs, decoupling stacks, compensation gate level and ladder. Returns the
    heights of the lower rings and what the edge connects: the ladder, XRG1, XRG2 and tracks."""
    bottom = u["bottom"]
    left, right = d, d.mirrored()

    # MIM row under the decode: (name, side, net, capm x from the axis outwards)
    small = [("XCSS", -1, "s_start", 7.0), ("XCEN", -1, "enb", 7.0), ("XCSR", -1, "s_run", 7.0),
             ("XCSRB", -1, "s_runb", 15.0), ("XCB0", 1, "b0", 7.0), ("XCB1", 1, "b1", 7.0),
             ("XCB2", 1, "b2", 7.0), ("XCB3", 1, "b3", 7.0)]
    place, x_next = [], {-1: 3.5, 1: 3.5}
    for name, sx, net, w in small:
        x_in = x_next[sx]
        x_next[sx] = x_in + w + 1.6
        centre = sx * (x_in + w / 2)
        place.append((name, sx, net, w, x_in, centre))

    extend = {"vbias": [trunk_x("vbias"), -trunk_x("vbias")]}
    for sx in (-1, 1):
        extend.setdefault("s_runb", []).append(sx * -RUNB_X)
        for bit in range(4):
            extend.setdefault("b%d" % bit, []).append(sx * -b_line_x(bit))
    for name, sx, net, w, x_in, centre in place:
        extend.setdefault(net, []).append(centre)
    for index, side in enumerate((left, right)):
        for bit, (t_pad, _) in u["lows"][index].items():
            extend.setdefault("bb%d" % bit, []).append(side.sx * (t_pad[0] + t_pad[2]) / 2)

    info = decode(d, bottom - 1.5, extend)
    y0 = info["track0"]
    ring_n, ring_p = info["ring_n"], info["ring_p"]

    # feeds from the upper part: b lines and s_runb step up to met4 and come down to their tracks
    for side in (left, right):
        for bit in range(4):
            x, y = b_line_x(bit), track_y(y0, "b%d" % bit)
            side.via(x - 0.1, bottom - 0.1, x + 0.1, bottom + 0.3, "met2", "met4")
            side.box("met4", x - 0.2, y - 0.2, x + 0.2, bottom + 0.3)
            via3_on_track(side, x, y)
        y = track_y(y0, "s_runb")
        side.via(RUNB_X - 0.1, bottom - 0.1, RUNB_X + 0.1, bottom + 0.3, "met2", "met4")
        side.box("met4", RUNB_X - 0.2, y - 0.2, RUNB_X + 0.2, bottom + 0.3)
        via3_on_track(side, RUNB_X, y)
        # vdd from the n-tap ring, vss spine down to the p-tap ring
        y_vdd = ring_p[3] - 0.205
        side.box("met4", VDD_X - 0.3, y_vdd - 0.3, VDD_X + 0.3, bottom + 0.3)
        side.via(VDD_X - 0.1, y_vdd - 0.1, VDD_X + 0.1, y_vdd + 0.1, "met1", "met4")
        y_vss = ring_n[1] + 0.205
        side.via(SPINE_X - 0.3, bottom - 0.3, SPINE_X + 0.3, bottom + 0.3, "met1", "met4")
        side.box("met4", SPINE_X - 0.3, y_vss - 0.3, SPINE_X + 0.3, bottom + 0.3)
        side.via(SPINE_X - 0.1, y_vss - 0.1, SPINE_X + 0.1, y_vss + 0.1, "met1", "met4")

    # small MIMs: signal on the top plate, up to its track
    # A met1 bar under the decode's p-tap ring collects the MIMs' bottom plates. The MIMs sit
    # 2.4 um below the ring, so that the spine's via stack on the ring keeps 1.34 um from them.
    mim_top = ring_n[1] - 2.4
    d.box("met1", -x_next[-1], ring_n[1] - 1.0, x_next[1], ring_n[1] + 0.2)
    for name, sx, net, w, x_in, centre in place:
        side = left if sx < 0 else right
        cap = mim(side, -x_in - w, mim_top - w, w, w)
        y = track_y(y0, net)
        side.box("met4", -x_in - w / 2 - 0.2, mim_top - 0.5, -x_in - w / 2 + 0.2, y + 0.2)
        via3_on_track(side, -x_in - w / 2, y)
        xv = -x_in - 1.0
        side.box("met3", xv - 0.45, cap[3], xv + 0.45, cap[3] + 1.3)
        side.via(xv - 0.2, cap[3] + 0.6, xv + 0.2, cap[3] + 1.0, "met1", "met3")
        side.box("met1", xv - 0.2, cap[3] + 0.6, xv + 0.2, ring_n[1] - 0.5)
    y_low = mim_top - 15.0

    # decoupling stacks and the compensation gate level
    caps_h = decoupling_stack(left, "var_high")
    caps_l = decoupling_stack(right, "var_low")
    cap_g = mim(right, -OUTER_X - 30.0, caps_l[-1][1] - CAP_GAP - 30.0, 30.0, 30.0)
    y = (cap_g[1] + cap_g[3]) / 2
    right.box("met4", cap_g[2] - 1.0, y - 0.4, trunk_x("vg_comp") - 0.2, y + 0.4)
    right.via(trunk_x("vg_comp") - 0.2, y - 0.3, trunk_x("vg_comp") + 0.2, y + 0.3, "met3", "met4")
    plate_arm(right, cap_g, y, cap_g[0] - 1.2, 0.4)
    right.via(cap_g[0] - 1.15, y - 0.3, cap_g[0] - 0.55, y + 0.3, "met1", "met3")

    # XRG1 and XRG2 share their upper head on vg_comp. The outer column below XCDH is kept free
    # beside them for further devices on the gate level.
    y_g = caps_h[-1][1] - 3.0
    rg1 = res(left, -70.35, y_g - res_length(10.52), 0.35, 10.52)
    rg2 = res(left, -69.35, y_g - res_length(13.75), 0.35, 13.75)
    left.box("met1", rg2[1][0], rg1[1][3] - 0.45, rg1[1][2], rg1[1][3])
    gy = rg1[1][3] - 0.22
    left.via(-69.75, gy - 0.15, -69.45, gy + 0.15, "met1", "met2")
    left.box("met2", -69.75, gy - 0.2, trunk_x("vg_comp") + 0.2, gy + 0.2)
    left.via(trunk_x("vg_comp") - 0.2, gy - 0.2, trunk_x("vg_comp") + 0.2, gy + 0.2, "met2", "met3")
    rg1_low, rg2_low = rg1[0], rg2[0]

    # ladder: XRL1, XRL2 and XRL3 along one row, XRL4 back along the next, joined end to end
    # XRL4 alone spans most of the cell at this width, so the upper row ends over its right end.
    y_lines = min(y_low, cap_g[1], rg2_low[1]) - 2.0
    row2 = y_lines - 7.4
    row1 = row2 + LADDER_W + 1.4
    heads = {"XRL4": res_along_x(d, LADDER_X, row2, LADDER_W, snap(LADDER["XRL4"]))}
    upper_row = ("XRL1", "XRL2", "XRL3")
    x = LADDER_X + res_length(LADDER["XRL4"]) + 2.0
    x -= sum(res_length(LADDER[name]) + 2.0 for name in upper_row)
    for name in upper_row:
        heads[name] = res_along_x(d, x, row1, LADDER_W, snap(LADDER[name]))
        x += res_length(LADDER[name]) + 2.0
    links = {}
    for a, b, net in (("XRL1", "XRL2", "var_high"), ("XRL2", "XRL3", "vvar")):
        pa, pb = heads[a][1], heads[b][0]
        d.box("met1", pa[0], pa[1], pb[2], pa[1] + 0.4)
        links[net] = ((pa[2] + pb[0]) / 2, pa[1] + 0.2)
    pa, pb = heads["XRL3"][1], heads["XRL4"][1]
    d.box("met1", max(pa[0], pb[0]), pb[1], min(pa[2], pb[2]), pa[3])
    links["var_low"] = ((max(pa[0], pb[0]) + min(pa[2], pb[2])) / 2, (pa[1] + pa[3]) / 2)

    # met1 lines along the foot join each pair of trunks, and the ladder's taps reach them on met2
    high_left = min(links["var_high"][0], trunk_x("var_high"))
    line_span = {"var_high": (high_left, -trunk_x("var_high")),
                 "var_low": (trunk_x("var_low"), -trunk_x("var_low")),
                 "vg_comp": (trunk_x("vg_comp"), -trunk_x("vg_comp"))}
    for name, offset in BOTTOM_LINES.items():
        y = y_lines + offset
        a, b = line_span[name]
        d.box("met1", a - 0.3, y - 0.25, b + 0.3, y + 0.25)
        for side in (left, right):
            x = trunk_x(name)
            side.via(x - 0.15, y - 0.15, x + 0.15, y + 0.15, "met1", "met3")
    for net in ("var_high", "var_low"):
        x, y = links[net]
        d.via(x - 0.15, y - 0.15, x + 0.15, y + 0.15, "met1", "met2")
        y_line = y_lines + BOTTOM_LINES[net]
        d.box("met2", x - 0.2, y, x + 0.2, y_line)
        d.via(x - 0.15, y_line - 0.15, x + 0.15, y_line + 0.15, "met1", "met2")
    for side in (left, right):
        trunk(side, "vbias", track_y(y0, "vbias") - 0.2, -4.0)
        trunk(side, "var_high", y_lines + BOTTOM_LINES["var_high"], -15.0)
        trunk(side, "var_low", y_lines + BOTTOM_LINES["var_low"], -17.0)
        trunk(side, "vg_comp", y_lines + BOTTOM_LINES["vg_comp"], -88.0)

    # lower rings
    y_vss = row2 - 2.0
    y_edge = y_vss - VSS_RING - 0.5 - VDD_RING
    return {"y_edge": y_edge, "y_vss": y_vss, "ladder": heads, "links": links,
            "rg_low": (rg1_low, rg2_low), "ring_n": ring_n, "track0": y0}


def edge(d, u, b):
    """Supply rings and straps, the pins and their labels."""
    left, right = d, d.mirrored()
    y_vss, y_edge = b["y_vss"], b["y_edge"]
    x_in = EDGE_X - VDD_RING - 0.5 - VSS_RING
    ring(d, -x_in - VSS_RING, y_vss - VSS_RING, x_in + VSS_RING, TOP_EDGE, "p")
    for side in (left, right):
        side.box("met1", -x_in - VSS_RING, y_vss - VSS_RING, -x_in, TOP_EDGE)
        side.box("met1", -EDGE_X, y_edge, -EDGE_X + VDD_RING, TOP_EDGE - VSS_RING - 1.0)
    d.box("met1", -x_in - VSS_RING, TOP_EDGE - VSS_RING, x_in + VSS_RING, TOP_EDGE)
    d.box("met1", -x_in - VSS_RING, y_vss - VSS_RING, x_in + VSS_RING, y_vss)
    d.box("met1", -EDGE_X, y_edge, EDGE_X, y_edge + VDD_RING)

    # met4 straps over the rings, except along the top where the tank buses leave
    for side in (left, right):
        for x1, x2, y1 in ((-x_in - VSS_RING, -x_in, y_vss - VSS_RING),
                           (-EDGE_X, -EDGE_X + VDD_RING, y_edge)):
            side.box("met4", x1, y1, x2, TOP_EDGE - VSS_RING - 1.0 if x1 == -EDGE_X else TOP_EDGE - 1.0)
            y = y1 + 1.0
            while y < TOP_EDGE - 3.0:
                # the cuts keep to the ring's outer half, clear of the MIM plates' drops
                side.via(x1 + 0.1, y - 0.4, x1 + 0.9, y + 0.4, "met1", "met4")
                y += 12.0
    for y1, x_gap in ((y_vss - VSS_RING, 4.0), (y_edge, 4.0)):
        for side in (left, right):
            side.box("met4", -x_in - VSS_RING, y1, -x_gap, y1 + VSS_RING)
            x = -x_in + 6.0
            while x < -x_gap - 2.0:
                side.via(x - 0.4, y1 + 0.2, x + 0.4, y1 + VSS_RING - 0.2, "met1", "met4")
                x += 12.0

    # vss pin: the pair's source strap meets the ring's top side
    d.box("met4", -13.5, TOP - 1.0, 13.5, TOP_EDGE)
    d.via(-12.5, TOP_EDGE - VSS_RING + 0.2, 12.5, TOP_EDGE - 0.2, "met1", "met4")
    d.label("met4", "vss", 0.0, TOP_EDGE - 1.0)
    for side, name in ((left, "tank_p"), (right, "tank_n")):
        side.box("met5", -CAP_X - BUS_HALF, TOP - 1.0, -CAP_X + BUS_HALF, TOP_EDGE)
        side.label("met5", name, -CAP_X, TOP_EDGE - 1.0)
        side.box("met1", SPINE_X - 0.5, TOP - 0.5, SPINE_X + 0.5, TOP_EDGE - 0.5)

    # control ports along the foot, in the middle
    for net in PORT_LINES:
        x = port_x(net)
        d.box("met2", x - 0.15, y_edge, x + 0.15, b["ring_n"][1] - 0.4)
        if net == "vdd":
            d.via(x - 0.15, y_edge + 0.3, x + 0.15, y_edge + VDD_RING - 0.3, "met1", "met2")
            d.label("met1", "vdd", x, y_edge + 1.0)
        else:
            d.label("met2", net, x, y_edge + 0.3)
    d.box("met4", -0.3, y_vss + 1.0, 0.3, u["bottom"] + 0.3)
    d.via(-0.2, y_vss + 1.0, 0.2, y_vss + 1.6, "met3", "met4")
    d.box("met3", -0.2, y_edge, 0.2, y_vss + 1.6)
    d.label("met3", "vctrl", 0.0, y_edge + 0.3)
    x, y = b["links"]["vvar"]
    d.via(x - 0.15, y - 0.15, x + 0.15, y + 0.15, "met1", "met3")
    d.box("met3", x - 0.2, y_edge, x + 0.2, y + 0.2)
    d.label("met3", "vvar", x, y_edge + 0.3)

    # supply ends of the resistors
    rg1_low, rg2_low = b["rg_low"]
    x_vdd = -EDGE_X + VDD_RING / 2
    for pad in (rg1_low, b["ladder"]["XRL1"][0]):
        cx, cy = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
        d.via(cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1, "met1", "met2")
        d.box("met2", x_vdd, cy - 0.2, cx, cy + 0.2)
        d.via(x_vdd - 0.3, cy - 0.15, x_vdd + 0.3, cy + 0.15, "met1", "met2")
    cx, cy = (rg2_low[0] + rg2_low[2]) / 2, rg2_low[1] + 0.3
    d.box("met1", -x_in - 1.0, cy - 0.2, cx, cy + 0.2)
    pad = b["ladder"]["XRL4"][0]
    d.box("met1", pad[0] + 0.3, y_vss - 1.0, pad[0] + 0.7, pad[3])

    # dividers' lower heads: T to the inverted bit, B to the ring
    for index, side in enumerate((left, right)):
        ys = []
        for bit, (t_pad, b_pad) in u["lows"][index].items():
            x = (t_pad[0] + t_pad[2]) / 2
            y_track = track_y(b["track0"], "bb%d" % bit)
            y = t_pad[3] - 0.3
            side.box("met2", x - 0.14, y - 0.2, x + 0.14, y_track + 0.185)
            side.box("via2", x - 0.1, y_track - 0.1, x + 0.1, y_track + 0.1)
            side.via(x - 0.1, y - 0.1, x + 0.1, y + 0.1, "met1", "met2")
            xb = (b_pad[0] + b_pad[2]) / 2
            side.via(xb - 0.1, b_pad[1] + 0.2, xb + 0.1, b_pad[1] + 0.4, "met1", "met2")
            ys.append(b_pad[1] + 0.3)
            x_first = xb if bit == 3 else x_first
        side.box("met2", x_first + 0.16, ys[0] - 0.2, -x_in - 1.0, ys[0] + 0.2)
        side.via(-x_in - 1.3, ys[0] - 0.15, -x_in - 0.7, ys[0] + 0.15, "met1", "met2")


def build(layout):
    cell = layout.create_cell("vco_core")
    d = Drawer(layout, cell)
    u = upper(d)
    b = bias_network(d, u)
    edge(d, u, b)
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
