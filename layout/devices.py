"""Kit devices drawn with klayout.db on SKY130's own layer numbers, for the core's blocks.

Units are um. Every coordinate is snapped to the 5 nm grid.
"""

import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "polyres": (66, 13),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut between each metal and the next: size, spacing, enclosure below (all round, one pair of sides), above
CUTS = {
    "li": ("mcon", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "met1": ("via1", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "met2": ("via2", 0.2, 0.2, (0.04, 0.085), (0.065, 0.065)),
    "met3": ("via3", 0.2, 0.2, (0.06, 0.09), (0.065, 0.065)),
    "met4": ("via4", 0.8, 0.8, (0.19, 0.19), (0.31, 0.31)),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Box:
    """A rectangle in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = snap(left), snap(bottom), snap(right), snap(top)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def __repr__(self):
        return f"Box({self.left}, {self.bottom}, {self.right}, {self.top})"


class Block:
    """A drawn block: its cell, named as its subcircuit, and for each port one or more (metal, Box) pins in the
    cell's own coordinates."""

    def __init__(self, cell, pins):
        self.cell, self.pins = cell, pins


class Canvas:
    """A cell and its layers."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {}

    def layer(self, name, kind=LAYERS):
        key = (name, id(kind))
        if key not in self.layers:
            self.layers[key] = self.layout.layer(*kind[name])
        return self.layers[key]

    def rect(self, name, box):
        self.cell.shapes(self.layer(name)).insert(db.DBox(box.left, box.bottom, box.right, box.top))
        return box

    def label(self, metal, text, box):
        """A port: its text on the metal's label layer and its pin shape."""
        x, y = box.center
        self.cell.shapes(self.layer(metal, LABELS)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
        self.cell.shapes(self.layer(metal, PINS)).insert(db.DBox(box.left, box.bottom, box.right, box.top))

    def bbox(self):
        box = self.cell.dbbox()
        return Box(box.left, box.bottom, box.right, box.top)


# cut arrays

def cut_array(canvas, cut, box, size, space):
    """As many cuts as fit in box, centred; returns their count."""
    pitch = size + space
    columns = max(int((box.width - size) / pitch + 1e-6) + 1, 0)
    rows = max(int((box.height - size) / pitch + 1e-6) + 1, 0)
    if box.width < size - 1e-9 or box.height < size - 1e-9:
        return 0
    x0 = snap(box.left + (box.width - (columns - 1) * pitch - size) / 2)
    y0 = snap(box.bottom + (box.height - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = snap(x0 + column * pitch), snap(y0 + row * pitch)
            canvas.rect(cut, Box(x, y, x + size, y + size))
    return columns * rows


def via(canvas, box, bottom, top):
    """Metal from bottom to top over box, with cuts between each pair. box is the area the cuts may fill."""
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last]:
        cut, size, space, below, above = CUTS[metal]
        if cut_array(canvas, cut, box, size, space) == 0:
            raise ValueError(f"no {cut} fits in {box}")
        canvas.rect(metal, box.grown(below[1], below[1]) if metal != "li" else box)
        canvas.rect(METALS[METALS.index(metal) + 1], box.grown(max(above), max(above)))
    return box


# transistors

class Mos:
    """A multi-finger MOS: vertical poly fingers across one diffusion, sources and drains alternating from the left.

    sd[i] is the met1 column of the i-th source or drain (even i: source, odd i: drain), gate_top and gate_bottom
    the met1 straps over the gate contacts, body the met1 columns of the ties at both ends, diff the diffusion.
    """

    def join(self, canvas, columns, bottom, top):
        """A met2 bar from bottom to top over the given met1 columns, with via1 in each."""
        for column in columns:
            cut_array(canvas, "via1", Box(column.left + 0.055, bottom + 0.085, column.right - 0.055, top - 0.085),
                      0.15, 0.17)
        return canvas.rect("met2", Box(min(c.left for c in columns) - 0.03, bottom,
                                       max(c.right for c in columns) + 0.03, top))


def tie(canvas, kind, x, y, w):
    """A body tie column of height w with its lower left corner at (x, y): p-tap for kind 'n', n-tap for 'p'.
    Returns its met1."""
    implant = "psdm" if kind == "n" else "nsdm"
    tap = canvas.rect("tap", Box(x, y, x + 0.34, y + w))
    canvas.rect(implant, Box(tap.left - 0.15, y - 0.125, tap.right + 0.15, y + w + 0.125))
    cut_array(canvas, "licon", Box(tap.left + 0.085, y + 0.12, tap.right - 0.085, y + w - 0.12), 0.17, 0.17)
    li = canvas.rect("li", Box(tap.left + 0.085, y - 0.02, tap.right - 0.085, y + w + 0.02))
    cut_array(canvas, "mcon", Box(li.left, li.bottom + 0.03, li.right, li.top - 0.03), 0.17, 0.19)
    return canvas.rect("met1", Box(li.left - 0.045, li.bottom - 0.03, li.right + 0.045, li.top + 0.03))


def mos(canvas, kind, x, y, w, l, nf, gates=("top", "bottom"), taps=True):
    """Draws a MOS with its lower left diffusion corner at (x, y). kind is 'n' or 'p'. With taps, a body tie
    stands 0.3 um from each end of the diffusion, in the same well for a PMOS."""
    sd_gap = 0.29
    pitch = l + sd_gap
    device = Mos()
    device.kind = kind
    device.diff = canvas.rect("diff", Box(x, y, x + sd_gap + nf * pitch, y + w))
    fingers = [x + sd_gap + index * pitch for index in range(nf)]
    device.sd = []
    for index in range(nf + 1):
        left = x + 0.06 + index * pitch
        contact = Box(left, y + 0.06, left + 0.17, y + w - 0.06)
        cut_array(canvas, "licon", contact, 0.17, 0.17)
        li = canvas.rect("li", Box(contact.left, y - 0.02, contact.right, y + w + 0.02))
        cut_array(canvas, "mcon", Box(li.left, li.bottom + 0.03, li.right, li.top - 0.03), 0.17, 0.19)
        device.sd.append(canvas.rect("met1", Box(li.left - 0.045, li.bottom - 0.03, li.right + 0.045, li.top + 0.03)))

    # gate straps: fingers run 0.2 past the diffusion to a poly bar carrying licons, li and met1
    top = y + w + (0.2 + 0.35 if "top" in gates else 0.13)
    bottom = y - (0.2 + 0.35 if "bottom" in gates else 0.13)
    for left in fingers:
        canvas.rect("poly", Box(left, bottom, left + l, top))
    span = Box(fingers[0], 0, fingers[-1] + l, 0)
    device.gate_top = device.gate_bottom = None
    for side in gates:
        bar_bottom = y + w + 0.2 if side == "top" else y - 0.2 - 0.35
        bar = Box(min(span.left, span.right - 0.33), bar_bottom, max(span.right, span.left + 0.33), bar_bottom + 0.35)
        canvas.rect("poly", bar)
        cuts = Box(bar.left + 0.08, bar.bottom + 0.09, bar.right - 0.08, bar.top - 0.09)
        cut_array(canvas, "licon", cuts, 0.17, 0.17)
        canvas.rect("npc", cuts.grown(0.1))
        li = canvas.rect("li", Box(cuts.left - 0.08, cuts.bottom, cuts.right + 0.08, cuts.top))
        cut_array(canvas, "mcon", Box(li.left + 0.03, li.bottom, li.right - 0.03, li.top), 0.17, 0.19)
        strap = canvas.rect("met1", Box(li.left - 0.03, li.bottom - 0.03, li.right + 0.03, li.top + 0.03))
        setattr(device, f"gate_{side}", strap)

    # implants, body ties and well
    implant = "nsdm" if kind == "n" else "psdm"
    outline = device.diff
    device.body = []
    if taps:
        for left in (x - 0.3 - 0.34, device.diff.right + 0.3):
            device.body.append(tie(canvas, kind, left, y, w))
            outline = outline.union(Box(left, y, left + 0.34, y + w))
    margin = 0.15 if taps else 0.125
    canvas.rect(implant, Box(device.diff.left - margin, y - 0.125, device.diff.right + margin, y + w + 0.125))
    if kind == "p":
        well = outline.grown(0.18)
        if well.height < 0.84:
            well = well.grown(0, (0.84 - well.height) / 2 + 0.005)
        canvas.rect("nwell", well)
        outline = outline.union(well)
    device.bbox = Box(outline.left, min(bottom, outline.bottom), outline.right, max(top, outline.top))
    return device


# capacitors

class Mim:
    """top: the met4 over the capacitor's top plate; bottom: the met3 bottom plate, with its contact strip as
    bottom_m4, a met4 bar joined to met3 by via3."""


def mim(canvas, x, y, w, l, mirrored=False):
    """cap_mim_m3_1 of w by l (capm), with its lower left corner at (x, y). The bottom plate's contact strip is on
    the right, or on the left when mirrored."""
    cap = Mim()
    cap.capm = canvas.rect("capm", Box(x, y, x + w, y + l))
    if mirrored:
        cap.bottom = canvas.rect("met3", Box(x - 1.86, y - 0.2, x + w + 0.2, y + l + 0.2))
        contact = Box(x - 1.66, y, x - 1.2, y + l)
    else:
        cap.bottom = canvas.rect("met3", Box(x - 0.2, y - 0.2, x + w + 1.86, y + l + 0.2))
        contact = Box(x + w + 1.2, y, x + w + 1.66, y + l)
    cut_array(canvas, "via3", cap.capm.grown(-0.2), 0.2, 0.2)
    cap.top = canvas.rect("met4", cap.capm.grown(-0.05))
    cut_array(canvas, "via3", contact.grown(-0.06), 0.2, 0.2)
    cap.bottom_m4 = canvas.rect("met4", contact)
    cap.bbox = cap.bottom
    return cap


# resistors

class Resistor:
    """ends: the met1 over each contact head, first the one at the start (bottom or left)."""


def res_high_po(canvas, x, y, w, l, vertical=True):
    """res_high_po of width w and body length l, body starting at (x, y) and running up (or right)."""
    head = 2.0
    poly_end = 0.08

    def box(along0, across0, along1, across1):
        if vertical:
            return Box(x + across0, y + along0, x + across1, y + along1)
        return Box(x + along0, y + across0, x + along1, y + across1)

    resistor = Resistor()
    poly = canvas.rect("poly", box(-head - poly_end, 0, l + head + poly_end, w))
    canvas.rect("polyres", box(0, 0, l, w))
    margin = max(0.2, (1.27 - w) / 2)
    canvas.rect("rpm", box(-head - poly_end - 0.2, -margin, l + head + poly_end + 0.2, w + margin))
    canvas.rect("psdm", box(-head - poly_end - 0.2, -margin, l + head + poly_end + 0.2, w + margin))
    canvas.rect("npc", box(-head - poly_end - 0.095, -0.095, l + head + poly_end + 0.095, w + 0.095))
    slots = max(int((w - 0.19 - 2 * 0.08) / 0.71 + 1e-6) + 1, 1) if w >= 0.35 else 0
    if slots == 0:
        raise ValueError("res_high_po narrower than 0.35 um")
    first = (w - (slots - 1) * 0.71 - 0.19) / 2
    resistor.ends = []
    for start, stop in ((-head, 0), (l, l + head)):
        for slot in range(slots):
            across = first + slot * 0.71
            canvas.rect("licon", box(start, across, stop, across + 0.19))
        canvas.rect("li", box(start - 0.08, first, stop + 0.08, w - first))
        cut_array(canvas, "mcon", box(start + 0.03, first, stop - 0.03, w - first), 0.17, 0.19)
        resistor.ends.append(canvas.rect("met1", box(start - 0.06, first - 0.03, stop + 0.06, w - first + 0.03)))
    resistor.poly = poly
    resistor.bbox = poly.grown(0.2).union(box(0, -margin, l, w + margin))
    return resistor


# wires and vias

def rect(canvas, layer, left, bottom, right, top):
    return canvas.rect(layer, Box(left, bottom, right, top))


def center_x(box):
    return (box.left + box.right) / 2


def hwire(canvas, metal, y, x0, x1, width, extended=False):
    """A horizontal wire centred on y from x0 to x1. Its ends are square at x0 and x1, or with extended, half the
    width beyond them, so that a wire between two via centres covers both vias."""
    reach = width / 2 if extended else 0
    return canvas.rect(metal, Box(min(x0, x1) - reach, y - width / 2, max(x0, x1) + reach, y + width / 2))


def vwire(canvas, metal, x, y0, y1, width, extended=False):
    """A vertical wire centred on x from y0 to y1, its ends as for hwire."""
    reach = width / 2 if extended else 0
    return canvas.rect(metal, Box(x - width / 2, min(y0, y1) - reach, x + width / 2, max(y0, y1) + reach))


def extend(canvas, box, y):
    """Runs a met1 column or strap up or down to y."""
    return canvas.rect("met1", box.union(Box(box.left, y, box.right, y)))


def via1(canvas, x, y):
    """A via1 that fits a 0.26 um met1 column."""
    rect(canvas, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(canvas, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(canvas, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(canvas, x, y):
    rect(canvas, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(canvas, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect(canvas, "met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(canvas, x, y):
    rect(canvas, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(canvas, "met3", x - 0.16, y - 0.19, x + 0.16, y + 0.19)
    rect(canvas, "met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via_at(canvas, x, y, bottom, top, size=None):
    """A via stack centred on (x, y) over a square of side size, by default just large enough for its largest
    cut."""
    if size is None:
        size = 0.8 if top == "met5" else 0.4
    return via(canvas, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2), bottom, top)


def lane(canvas, x, y0, y1, width=0.3):
    """A met3 lane between two via2 landings."""
    via2(canvas, x, y0)
    via2(canvas, x, y1)
    return vwire(canvas, "met3", x, y0, y1, width, extended=True)


def strip(canvas, straps, bottom, top):
    """A met2 strip over gate straps, with via1 in each; the straps are widened to hold them."""
    for strap in straps:
        extend(canvas, strap, bottom - 0.05 if bottom < strap.bottom else top + 0.05)
        cut_array(canvas, "via1", Box(strap.left + 0.1, bottom + 0.05, strap.right - 0.1, top - 0.05), 0.15, 0.17)
    return rect(canvas, "met2", min(s.left for s in straps), bottom, max(s.right for s in straps), top)
