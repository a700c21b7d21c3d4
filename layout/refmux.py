"""Reference mux: two transmission gates and their select inverter."""

import devices
from devices import Block, Box, center_x, extend, hwire, via1, via2, via_at, vwire

# nmos row under the pmos row, nmos tops and pmos bottoms aligned
NMOS_TOP = 11.0
PMOS_BOTTOM = 13.0
GATE_WIDTH = 8.0
LEFT_GATE_X = 2.0
INVERTER_X = 7.0
RIGHT_GATE_X = 12.0
WIDTH = 14.8
HEIGHT = 26.0


def bridge(canvas, lower, upper):
    """Joins a column of the nmos row to the one above it in the pmos row, on met1."""
    middle = (lower.top + upper.bottom) / 2
    extend(canvas, lower, middle + 0.1)
    extend(canvas, upper, middle - 0.1)


# transmission gate: nmos under pmos, fingers on one vertical line

def transmission_gate(canvas, x):
    nmos = devices.mos(canvas, "n", x, NMOS_TOP - GATE_WIDTH, GATE_WIDTH, 0.15, 1, gates=("bottom",))
    pmos = devices.mos(canvas, "p", x - 0.05, PMOS_BOTTOM, GATE_WIDTH, 0.2, 1, gates=("top",))
    for index in (0, 1):
        bridge(canvas, nmos.sd[index], pmos.sd[index])
    return nmos, pmos


def draw(layout):
    cell = layout.create_cell("refmux")
    canvas = devices.Canvas(layout, cell)

    # devices
    low_n, low_p = transmission_gate(canvas, LEFT_GATE_X)
    high_n, high_p = transmission_gate(canvas, RIGHT_GATE_X)
    inverter_n = devices.mos(canvas, "n", INVERTER_X, NMOS_TOP - 1.0, 1.0, 0.15, 1, gates=("top",))
    inverter_p = devices.mos(canvas, "p", INVERTER_X - 0.05, PMOS_BOTTOM, 3.0, 0.2, 1, gates=("bottom",))

    # supplies
    vssa_y, vdda_y = 0.9, 24.6
    canvas.rect("met1", Box(0.0, vssa_y - 0.4, WIDTH, vssa_y + 0.4))
    canvas.rect("met1", Box(0.0, vdda_y - 0.4, WIDTH, vdda_y + 0.4))
    vssa = canvas.rect("met4", Box(0.0, 0.0, WIDTH, 2.0))
    vdda = canvas.rect("met4", Box(0.0, HEIGHT - 2.0, WIDTH, HEIGHT))
    for device in (low_n, high_n, inverter_n):
        for column in device.body:
            extend(canvas, column, vssa_y)
    for device in (low_p, high_p, inverter_p):
        for column in device.body:
            extend(canvas, column, vdda_y)
    extend(canvas, inverter_n.sd[0], vssa_y)
    extend(canvas, inverter_p.sd[0], vdda_y)
    for x in (0.6, 4.2, 11.0, 14.2):
        via_at(canvas, x, vssa_y, "met1", "met4", 0.6)
        via_at(canvas, x, vdda_y, "met1", "met4", 0.6)

    # select inverter
    canvas.rect("met1", Box(inverter_n.gate_top.left, inverter_n.gate_top.bottom,
                            inverter_p.gate_bottom.right, inverter_p.gate_bottom.top))
    select_y = 12.0
    select_x = inverter_n.gate_top.left - 0.3
    canvas.rect("met1", Box(select_x - 0.13, select_y - 0.1, inverter_n.gate_top.left + 0.05, select_y + 0.1))
    via1(canvas, select_x, select_y)
    via2(canvas, select_x, select_y)
    output_x = center_x(inverter_n.sd[1])
    via1(canvas, output_x, NMOS_TOP - 0.5)
    via1(canvas, output_x, PMOS_BOTTOM + 2.0)
    vwire(canvas, "met2", output_x, NMOS_TOP - 0.5, PMOS_BOTTOM + 2.0, 0.26, extended=True)

    # select lines: sel_b to the low nmos and high pmos, ref_sel to the others
    sel_b_x, ref_sel_x = 5.0, 9.7
    bottom_y, top_low_y, top_high_y = 1.9, 22.2, 22.9
    hwire(canvas, "met2", PMOS_BOTTOM + 2.0, output_x, sel_b_x, 0.3, extended=True)
    via2(canvas, sel_b_x, PMOS_BOTTOM + 2.0)
    hwire(canvas, "met3", select_y, select_x, ref_sel_x, 0.4, extended=True)
    vwire(canvas, "met3", sel_b_x, bottom_y, top_low_y, 0.4, extended=True)
    canvas.rect("met3", Box(ref_sel_x - 0.25, 0.0, ref_sel_x + 0.25, top_high_y))
    for gate, track_x, track_y in ((low_n.gate_bottom, sel_b_x, bottom_y), (high_n.gate_bottom, ref_sel_x, bottom_y),
                                   (high_p.gate_top, sel_b_x, top_low_y), (low_p.gate_top, ref_sel_x, top_high_y)):
        x = center_x(gate)
        extend(canvas, gate, track_y + (0.16 if track_y > gate.top else -0.16))
        via1(canvas, x, track_y)
        hwire(canvas, "met2", track_y, x, track_x, 0.3, extended=True)
        via2(canvas, track_x, track_y)

    # reference output, joined between the gates on the pmos side
    vref_y = 19.0
    inner_low, inner_high = low_p.sd[1], high_p.sd[0]
    via1(canvas, center_x(inner_low), vref_y)
    via1(canvas, center_x(inner_high), vref_y)
    hwire(canvas, "met2", vref_y, center_x(inner_low), center_x(inner_high), 0.3, extended=True)
    middle = (center_x(inner_low) + center_x(inner_high)) / 2
    via2(canvas, middle, vref_y)
    canvas.rect("met3", Box(middle - 0.25, vref_y - 0.2, middle + 0.25, HEIGHT))

    # inputs, down to the bottom edge from the nmos side
    pins = {"vref": [("met3", Box(middle - 0.25, HEIGHT - 1.0, middle + 0.25, HEIGHT))],
            "ref_sel": [("met3", Box(ref_sel_x - 0.25, 0.0, ref_sel_x + 0.25, 1.0))]}
    for name, column in (("vref_lo", low_n.sd[0]), ("vref_hi", high_n.sd[1])):
        x, y = center_x(column), NMOS_TOP - 4.0
        via1(canvas, x, y)
        via2(canvas, x, y)
        canvas.rect("met3", Box(x - 0.25, 0.0, x + 0.25, y + 0.2))
        pins[name] = [("met3", Box(x - 0.25, 0.0, x + 0.25, 1.0))]

    pins["vdda"] = [("met4", vdda)]
    pins["vssa"] = [("met4", vssa)]
    return Block(cell, pins)
