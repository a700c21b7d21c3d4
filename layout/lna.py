"""Amplifier: input device, cascode, input and tap capacitors, bypass, decoupling and snubber."""

import devices
from devices import Block, Box, rect

# input device as drawn; layout/core.py reads these for M1's gate resistance
M1_FINGERS = 40
M1_FINGER_WIDTH = 7.0
M1_LENGTH = 0.15
M1_GATE_ENDS = 2

M2_FINGERS = 40
M2_FINGER_WIDTH = 4.5

WIDTH = 152.0
CEX = 6.92
DAMPER_PIECE = 94.0
PIECE_GAP = 1.3

# rows and columns
X_DEVICE = 15.0
Y_M1 = 9.0
Y_M2 = Y_M1 + M1_FINGER_WIDTH + 1.2
Y_CAPS = 25.5
Y_DECAP = 71.5
Y_SNUB = 154.5
TANK = (19.6, 22.6)
RFOUT = (58.0, 61.0)


def draw(layout):
    cell = layout.create_cell("lna")
    canvas = devices.Canvas(layout, cell)
    rf = draw_rf_core(canvas)
    caps = draw_band_caps(canvas)
    draw_tap_damper(canvas)
    top = draw_decoupling(canvas)

    pins = {
        "rfin": [("met4", rf["rfin"])],
        "ls": [("met4", rf["ls"])],
        "tank": [("met4", Box(WIDTH - 3, TANK[0], WIDTH, TANK[1]))],
        "rfout": [("met4", Box(WIDTH - 3, RFOUT[0], WIDTH, RFOUT[1]))],
        "vbias": [("met2", rf["vbias"])],
        "vcas": [("met3", rf["vcas"])],
        "vdda": [("met4", top)],
        "vssa": [("met4", caps["vssa"])],
    }
    return Block(cell, pins)


def draw_rf_core(canvas):
    """M1, M2, Cex and the gate-bias resistor, with the ls, mid and tank plates."""
    x = X_DEVICE
    gates = ("top", "bottom")[:M1_GATE_ENDS]
    m1 = devices.mos(canvas, "n", x, Y_M1, M1_FINGER_WIDTH, M1_LENGTH, M1_FINGERS, gates=gates)
    m2 = devices.mos(canvas, "n", x, Y_M2, M2_FINGER_WIDTH, M1_LENGTH, M2_FINGERS, gates=("top",))
    right = m1.diff.right
    m1_top = Y_M1 + M1_FINGER_WIDTH
    m2_top = Y_M2 + M2_FINGER_WIDTH

    # gate straps of M1, widened. The bottom one is fed along its length from met2. The top one is fed only at
    # its ends, because a met2 bar there would sit between the drain and mid bars and add to Cgd.
    top_strap = canvas.rect("met1", Box(m1.gate_top.left, m1.gate_top.bottom, m1.gate_top.right, m1_top + 0.85))
    feeds = [(top_strap, top_strap.left, top_strap.left + 0.7), (top_strap, top_strap.right - 0.7, top_strap.right)]
    rect(canvas, "met2", x - 1.3, top_strap.bottom + 0.05, top_strap.left + 0.8, top_strap.top)
    rect(canvas, "met2", top_strap.right - 0.8, top_strap.bottom + 0.05, right + 1.3, top_strap.top)
    join_bottom = top_strap.bottom
    if m1.gate_bottom:
        bottom_strap = canvas.rect("met1", Box(m1.gate_bottom.left, Y_M1 - 0.85, m1.gate_bottom.right,
                                               m1.gate_bottom.top))
        feeds.append((bottom_strap, bottom_strap.left, bottom_strap.right))
        # met2 kept 0.3 from the wide source bar above it
        rect(canvas, "met2", x - 1.3, bottom_strap.bottom, right + 1.3, bottom_strap.top - 0.05)
        join_bottom = bottom_strap.bottom
    for strap, left, right_end in feeds:
        middle = (strap.bottom + strap.top) / 2
        devices.cut_array(canvas, "via1", Box(left + 0.1, middle - 0.1, right_end - 0.1, middle + 0.1), 0.15, 0.17)

    # straps joined at both ends; the left join rises to the gate resistor and Cex
    rect(canvas, "met2", x - 1.3, join_bottom, x - 0.7, 20.6)
    rect(canvas, "met2", right + 0.7, join_bottom, right + 1.3, top_strap.top)

    # ls: sources to a met2, met3 and met4 plate running straight down to the pin
    ls_top = Y_M1 + 3.1
    plate = Box(x - 0.015, Y_M1, right + 0.015, ls_top)
    m1.join(canvas, m1.sd[0::2], Y_M1, ls_top)
    canvas.rect("met3", plate)
    devices.cut_array(canvas, "via2", plate.grown(-0.1), 0.2, 0.2)
    devices.cut_array(canvas, "via3", plate.grown(-0.1), 0.2, 0.2)
    ls = rect(canvas, "met4", plate.left, 0, plate.right, ls_top)

    # mid: M1 drains and M2 sources under one met3 plate
    drains = m1.join(canvas, m1.sd[1::2], Y_M1 + 3.6, m1_top)
    sources = m2.join(canvas, m2.sd[0::2], Y_M2, Y_M2 + 1.9)
    rect(canvas, "met3", x - 0.015, Y_M1 + 3.6, right + 0.015, Y_M2 + 1.9)
    for bar in (drains, sources):
        devices.cut_array(canvas, "via2", bar.grown(-0.1), 0.2, 0.2)

    # tank: M2 drains up to the met4 bar that runs to the right edge
    drains = m2.join(canvas, m2.sd[1::2], Y_M2 + 2.4, m2_top)
    tank = rect(canvas, "met3", x - 0.015, Y_M2 + 2.4, right + 0.015, m2_top)
    devices.cut_array(canvas, "via2", drains.grown(-0.1), 0.2, 0.2)
    devices.cut_array(canvas, "via3", Box(x + 1.1, tank.bottom + 0.1, right - 0.1, tank.top - 0.1), 0.2, 0.2)
    rect(canvas, "met4", x + 1.0, TANK[0], WIDTH, TANK[1])

    # vcas: M2's gate strap, down to its pin and up into the bypass capacitor
    strap = Box(m2.gate_top.left, m2.gate_top.bottom, m2.gate_top.right, m2_top + 0.85)
    canvas.rect("met1", strap)
    middle = (strap.bottom + strap.top) / 2
    devices.cut_array(canvas, "via1", Box(strap.left + 0.1, middle - 0.1, strap.right - 0.1, middle + 0.1),
                      0.15, 0.17)
    rect(canvas, "met2", strap.left, strap.bottom + 0.05, 35.3, strap.top)
    rect(canvas, "met3", 34.5, 0, 35.3, 24.0)
    devices.cut_array(canvas, "via2", Box(34.65, middle - 0.2, 35.15, middle + 0.2), 0.2, 0.2)
    devices.cut_array(canvas, "via3", Box(34.65, 23.35, 35.15, 23.85), 0.2, 0.2)
    rect(canvas, "met4", 34.5, 23.2, 35.3, Y_CAPS + 0.1)

    # body ties of both devices, to the vssa bar through a met1 strip under M1
    for tie_m1, tie_m2 in zip(m1.body, m2.body):
        rect(canvas, "met1", tie_m1.left, Y_M1 - 2.0, tie_m1.right, tie_m2.top)
    rect(canvas, "met1", m1.body[0].left, Y_M1 - 2.0, 37.5, Y_M1 - 1.4)
    rect(canvas, "met1", 36.0, 0.3, 37.5, Y_M1 - 1.4)
    devices.via(canvas, Box(36.1, 0.4, 37.4, 2.6), "met1", "met4")

    # Cex, gate to source: top plate on rfin, bottom plate to the ls plate
    cex = devices.mim(canvas, 2.0, 10.0, CEX, CEX)
    rect(canvas, "met4", cex.bottom_m4.left, 10.0, plate.left + 0.1, 12.0)
    rfin = rect(canvas, "met4", 0, 11.9, 2.2, 14.9)
    rect(canvas, "met4", 5.0, cex.top.top - 0.1, 6.0, 19.6)
    rect(canvas, "met4", 5.0, 18.6, x - 0.7, 19.6)
    devices.via(canvas, Box(x - 1.25, 18.7, x - 0.75, 19.5), "met2", "met4")

    # gate bias resistor, its rfin end beside the gate join
    rgate = devices.res_high_po(canvas, 11.4, 22.0, 0.35, 42)
    devices.via(canvas, Box(11.4, 20.2, 11.75, 20.45), "met1", "met2")
    rect(canvas, "met2", 11.3, 20.1, x - 0.7, 20.6)
    end = rgate.ends[1]
    devices.via(canvas, Box(11.4, end.bottom + 0.9, 11.75, end.bottom + 1.15), "met1", "met2")
    rect(canvas, "met2", 0.5, end.bottom + 0.8, 11.85, end.bottom + 1.25)
    vbias = rect(canvas, "met2", 0.5, 0, 1.3, end.bottom + 1.25)
    return {"rfin": rfin, "ls": Box(ls.left, 0, ls.right, 3.0), "vbias": Box(0.5, 0, 1.3, 1.0),
            "vcas": Box(34.5, 0, 35.3, 1.0)}


def draw_band_caps(canvas):
    """Cascode bypass, tap capacitors, rout and the vssa trunk between them."""
    ccas = devices.mim(canvas, 15.0, Y_CAPS, 44.5, 44.5)
    c1 = devices.mim(canvas, 64.0, Y_CAPS, 27.2, 27.2)
    c2 = devices.mim(canvas, 96.0, Y_CAPS, 31.5, 31.5)

    # C1 hangs on the tank bar; C1's bottom plate and C2's top plate are rfout
    rect(canvas, "met4", c1.top.left + 2, TANK[1] - 0.6, c1.top.right - 2, c1.top.bottom + 0.1)
    rect(canvas, "met4", c1.bottom_m4.left, Y_CAPS + 4.5, c2.top.left + 0.1, Y_CAPS + 22.5)
    rect(canvas, "met4", c2.top.left + 4, c2.top.top - 0.1, c2.top.left + 14, RFOUT[1])
    rect(canvas, "met4", c2.top.left + 4, RFOUT[0], WIDTH, RFOUT[1])

    # rout, from the rfout bar down to the vssa bar
    rout = devices.res_high_po(canvas, 146.0, 5.0, 0.35, 52)
    devices.via(canvas, Box(146.0, rout.ends[0].bottom + 0.3, 146.35, rout.ends[0].top - 0.3), "met1", "met4")
    devices.via(canvas, Box(146.0, rout.ends[1].bottom + 0.3, 146.35, rout.ends[1].top - 0.3), "met1", "met4")
    rect(canvas, "met4", 145.3, 0, 147.0, rout.ends[0].top)

    # vssa: Ccas's bottom plate down a met3 trunk to the plate over the tap damper
    rect(canvas, "met3", ccas.bottom.right - 1.0, 9.2, 62.4, ccas.bottom.bottom + 0.1)
    vssa = rect(canvas, "met4", 36.0, 0, WIDTH, 3.0)
    rect(canvas, "met4", 36.0, 0, 40.0, 12.1)
    rect(canvas, "met4", 36.0, 9.8, 134.0, 12.1)

    # C2's bottom plate reaches down for the damper's middle
    rect(canvas, "met3", c2.bottom.right - 1.4, 23.0, 139.0, c2.bottom.bottom + 0.1)
    devices.cut_array(canvas, "via2", Box(136.2, 23.3, 137.8, 23.9), 0.2, 0.2)
    return {"ccas": ccas, "vssa": vssa}


def damper(canvas, x, y):
    """Two stacked pieces of res_high_po, l 1, whose widths add up to 188 um: outer ends and a shared middle."""
    lower = devices.res_high_po(canvas, x, y, DAMPER_PIECE, 1)
    upper = devices.res_high_po(canvas, x, y + 1 + 4.16 + PIECE_GAP, DAMPER_PIECE, 1)
    middle = rect(canvas, "met2", x + 0.3, lower.ends[1].bottom, x + DAMPER_PIECE - 0.3, upper.ends[0].top)
    for end in (lower.ends[1], upper.ends[0]):
        devices.cut_array(canvas, "via1", Box(end.left + 0.13, end.bottom + 0.16, end.right - 0.13, end.top - 0.16),
                          0.15, 0.17)
    return lower.ends[0], middle, upper.ends[1]


def draw_tap_damper(canvas):
    """The 4 ohm damper from C2's bottom plate to vssa, under the tank bar."""
    outer_low, middle, outer_high = damper(canvas, 40.0, 2.5)
    rect(canvas, "met2", middle.left, middle.bottom, 138.0, middle.top)
    rect(canvas, "met2", 136.0, middle.bottom, 138.0, 24.2)
    for end in (outer_low, outer_high):
        devices.via(canvas, Box(end.left + 0.13, end.bottom + 0.16, end.right - 0.13, end.top - 0.16), "met1", "met4")


def draw_decoupling(canvas):
    """2 x 10 pF decoupling and the damped 2 x 10 pF snubber, with the snubber's damper between the rows."""
    size = 70.5
    columns = (2.0, 76.0)
    decaps = [devices.mim(canvas, column, Y_DECAP, size, size) for column in columns]
    snubs = [devices.mim(canvas, column, Y_SNUB, size, size) for column in columns]

    # bottom plates: decoupling joined to Ccas (vssa), snubber plates to each other
    rect(canvas, "met3", decaps[0].bottom.right, decaps[0].bottom.bottom, decaps[1].bottom.left,
         decaps[0].bottom.top)
    rect(canvas, "met3", snubs[0].bottom.right, snubs[0].bottom.bottom, snubs[1].bottom.left, snubs[0].bottom.top)
    rect(canvas, "met3", 14.8, Y_CAPS + 44.6, 61.36, decaps[0].bottom.bottom + 0.1)

    # vdda: top plates bridged up to the bar on the top edge
    top = Y_SNUB + size
    for decap, snub in zip(decaps, snubs):
        rect(canvas, "met4", decap.capm.left + 1, decap.top.top - 0.1, decap.capm.right - 1, snub.top.bottom + 0.1)
        rect(canvas, "met4", snub.capm.left + 1, snub.top.top - 0.1, snub.capm.right - 1, top + 0.8)
    vdda = rect(canvas, "met4", 0, top + 0.7, WIDTH, top + 3.7)

    # snubber damper: lower end on the decoupling plates (vssa), middle on the snubber plates,
    # upper end back to vssa around the right side
    x = 27.0
    y = Y_DECAP + size + 2.4
    outer_low, middle, outer_high = damper(canvas, x, y)
    right = x + DAMPER_PIECE
    low = Box(outer_low.left + 0.13, outer_low.bottom + 0.25, outer_low.right - 0.13, outer_low.top - 0.25)
    devices.via(canvas, low, "met1", "met3")
    rect(canvas, "met3", x, Y_DECAP + size, right + 3.0, low.top + 0.3)
    rect(canvas, "met3", x, middle.bottom - 0.1, right, Y_SNUB + 0.1)
    for offset in (0.2, 3.6):
        devices.cut_array(canvas, "via2", Box(x + 0.5, middle.bottom + offset, right - 0.5,
                                              middle.bottom + offset + 1.2), 0.2, 0.2)
    high = Box(outer_high.left + 0.13, outer_high.bottom + 0.16, outer_high.right - 0.13, outer_high.top - 0.16)
    devices.cut_array(canvas, "via1", high, 0.15, 0.17)
    rect(canvas, "met2", x, outer_high.bottom, right + 2.5, outer_high.top)
    rect(canvas, "met2", right + 0.5, low.bottom - 0.1, right + 2.5, outer_high.top)
    devices.cut_array(canvas, "via2", Box(right + 0.7, low.bottom, right + 2.3, low.top), 0.2, 0.2)
    return vdda
