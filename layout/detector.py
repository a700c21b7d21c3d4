"""Detector: tap capacitors, the detector, replica and bias copy in one row, hold filters, sinks and control."""

import devices
from devices import Block, Box, center_x, extend, hwire, lane, rect, strip, via1, via2, via3, via_at, vwire

HEIGHT = 88.0
AXIS = 44.0            # the detector half lies below, the replica half above, mirrored
WIDTH = 159.0

# columns
TAP_X = 2.0            # tap capacitors
ROW_X = 27.6           # detector, replica and copy
SINK_X = 52.3          # sinks at the axis
REF_X = 74.2           # bias resistors, upright, xrref over the sinks, xrrest under them, xrsink beside them
REST_X = 78.6
SINK_RES_X = 80.6
GATE_CAP_X = 84.5      # gate filter capacitors
ARRAY_X = 124.5        # hold and middle capacitor arrays

TANK_Y = (19.6, 22.6)
UNIT = 7.0             # the comparator's plate
UNIT_PITCH = 8.3
ROW_UNIT = (11.0, 0.5, 2)   # w, l, nf: four fingers of 11 um make each 44 um device
ROW_ROLES = ["dummy", "det", "rep", "copy", "copy", "rep", "det", "dummy"]
# One detector unit against three replica units has no common centroid in one row without a dummy. This order
# leaves the replica's centroid a third of a pitch (1.8 um) from the detector's.
SINK_ROLES = ["rep", "ref", "det", "rep", "rep"]
SWITCH_W = {-1: 2.0, 1: 6.0}   # sink switches, the replica's for three units

# bars across the row, as distances from the axis: (near, far), the detector's below and the replica's above
DRAIN_BAR = (4.4, 5.2)
PEAK_BAR = (2.7, 3.9)
COPY_BAR = (0.8, 1.6)
COPY_BAR_Y = 1.2
CLEAR_BRANCH_Y = 8.0
GATE_STRIP = (5.85, 6.3)
TIE_RAIL = (6.6, 7.2)
GATE_LINE = 7.8        # gate lines leave the row here, clear of the sinks

# met3 lanes through the row
TEST_X = 34.8
BIAS_X = 36.6
SINK_GATE_X = 60.5
DRAIN_X = {-1: 42.0, 1: 45.0}

BIAS_CAP = Box(27.0, 4.0, 47.0, 24.0)
SINK_CAP = Box(50.5, 4.0, 66.5, 20.0)

# control strip under the vdda bar: nmos tops, input lines, resistor lines, pmos tops
NMOS_TOP = 68.5
PMOS_TOP = 84.0
JOG_Y = 64.5            # lanes from below end here and jog on met2
LINES = {"test_en": 70.6, "det_clear": 71.4, "enable_b": 72.2,
         "sink_top": 76.2, "sink_gate": 76.9, "ref_top": 77.6, "bias": 78.3}
TEST_EN_X = 68.95
DET_CLEAR_X = 69.75
SPINE = (69.4, 73.0)    # vssa on met4 up to the sinks' and the control strip's rails
SPINE_STACK_X = 71.4

# gap between the gate capacitors and the arrays
# met3 lanes stand at least 1.2 um clear of the gate capacitors' bottom plates
GAP_STACK_X = 122.0
PASS_X = 117.7
CLEAR_B_X = 118.065     # over the pass switches' gate straps
GAP_RES_X = 119.6
GAP_MID = 12.45         # distances of the middle and hold unit rows from the axis
GAP_HOLD = 20.75
GAP_REST_X = 118.75
GAP_CLEAR_X = 121.0
TIE_X = 119.7           # clear switches
CLEAR_B_Y = 79.0        # clear_b from its inverter to the gap, above the replica's gate capacitor


def side_box(side, left, near, right, far):
    """A box between two distances from the axis, on the detector (side -1) or replica (side +1) half."""
    a, b = AXIS + side * near, AXIS + side * far
    return Box(left, min(a, b), right, max(a, b))


def side_y(side, distance):
    return AXIS + side * distance


def side_mos(canvas, kind, x, side, near, w, l, nf, strap="far"):
    """A MOS whose diffusion spans near..near+w from the axis, its gate strap on the far or the near side."""
    bottom = AXIS - near - w if side < 0 else AXIS + near
    below = (side < 0) == (strap == "far")
    return devices.mos(canvas, kind, x, bottom, w, l, nf, gates=("bottom" if below else "top",))


def side_res(canvas, x, side, near, length):
    """An upright res_high_po whose body starts near from the axis; returns its (near, far) ends."""
    bottom = AXIS - near - length if side < 0 else AXIS + near
    resistor = devices.res_high_po(canvas, x, bottom, 0.35, length)
    return (resistor.ends[1], resistor.ends[0]) if side < 0 else (resistor.ends[0], resistor.ends[1])


def strap_of(device):
    return device.gate_top or device.gate_bottom


def plate(canvas, capm):
    """cap_mim_m3_1 over capm: met3 bottom plate 0.2 around, met4 top plate through via3."""
    canvas.rect("capm", capm)
    bottom = canvas.rect("met3", capm.grown(0.2))
    devices.cut_array(canvas, "via3", capm.grown(-0.2), 0.2, 0.2)
    top = canvas.rect("met4", capm.grown(-0.05))
    return top, bottom


def draw(layout):
    cell = layout.create_cell("detector")
    canvas = devices.Canvas(layout, cell)
    taps = draw_taps(canvas)
    row = draw_row(canvas)
    sides = {side: draw_side(canvas, side, row) for side in (-1, 1)}
    draw_sinks(canvas, sides)
    draw_gate_caps(canvas, row)
    draw_bias_caps(canvas)
    array = draw_arrays(canvas)
    draw_gap(canvas, sides)
    draw_lanes(canvas)
    resistors = draw_resistors(canvas)
    control = draw_control(canvas, resistors)
    supplies = draw_supplies(canvas)
    pins = {
        "tank": [("met4", taps["tank"])],
        "vdet": [("met3", array["vdet"])],
        "vrep": [("met3", array["vrep"])],
        "det_clear": [("met3", control["det_clear"])],
        "test_en": [("met3", control["test_en"])],
        "vdda": [("met4", supplies["vdda"])],
        "vssa": [("met4", supplies["vssa"])],
    }
    return Block(cell, pins)


def draw_taps(canvas):
    """xctap (tank over peak) and xctaprep (vdda over peak_rep), mirrored; the tank pin is on xctap's top plate."""
    plate(canvas, side_box(-1, TAP_X, 3.0, TAP_X + 22.0, 25.0))
    top = plate(canvas, side_box(1, TAP_X, 3.0, TAP_X + 22.0, 25.0))[0]
    rect(canvas, "met4", TAP_X + 5.0, top.top - 0.5, TAP_X + 17.0, HEIGHT - 1.0)
    return {"tank": rect(canvas, "met4", 0, TANK_Y[0], 3.0, TANK_Y[1])}


def draw_row(canvas):
    """Dummy, det, rep, copy, copy, rep, det, dummy: two fingers a unit, drains outside, source in the middle."""
    w, l, nf = ROW_UNIT
    units = []
    x = ROW_X
    for role in ROW_ROLES:
        gate = "top" if role == "rep" else "bottom"
        unit = devices.mos(canvas, "n", x, AXIS - w / 2, w, l, nf, gates=(gate,))
        unit.role = role
        units.append(unit)
        x = unit.diff.right + 0.94
    det = [unit for unit in units if unit.role == "det"]
    rep = [unit for unit in units if unit.role == "rep"]
    copy = [unit for unit in units if unit.role == "copy"]
    left, right = det[0].sd[0].left - 0.03, det[-1].sd[2].right + 0.03

    # drain and source bars, the same length on both halves
    def bar(group, indices, distances, side, x0=left, x1=right):
        box = side_box(side, x0, distances[0], x1, distances[1])
        for unit in group:
            unit.join(canvas, [unit.sd[index] for index in indices], box.bottom, box.top)
        return canvas.rect("met2", box)

    bar(det, (0, 2), DRAIN_BAR, -1)
    bar(rep, (0, 2), DRAIN_BAR, 1)
    bar(det, (1,), PEAK_BAR, -1)
    bar(rep, (1,), PEAK_BAR, 1)
    copy_left = copy[0].sd[0].left - 0.03
    bar(copy, (0, 2), COPY_BAR, -1, copy_left, copy[-1].sd[2].right + 0.03)
    rest = bar(copy, (1,), COPY_BAR, 1, copy_left, units[-1].body[1].right + 0.6)

    # copy: gate on its drains
    for unit in copy:
        strap = unit.gate_bottom
        for index in (0, 2):
            extend(canvas, unit.sd[index], strap.bottom)
        rect(canvas, "met1", unit.sd[0].left, strap.bottom, unit.sd[2].right, strap.top)

    # gate strips of the detector and the replica
    gate_det = strip(canvas, [unit.gate_bottom for unit in det], *sorted(side_y(-1, d) for d in GATE_STRIP))
    gate_rep = strip(canvas, [unit.gate_top for unit in rep], *sorted(side_y(1, d) for d in GATE_STRIP))

    # dummies and ties on vssa, joined by a met1 rail on each side
    for side in (-1, 1):
        rail = side_box(side, units[0].body[0].left, TIE_RAIL[0], units[-1].body[1].right, TIE_RAIL[1])
        canvas.rect("met1", rail)
        for unit in units[1:-1]:
            for column in unit.body:
                extend(canvas, column, rail.bottom if side < 0 else rail.top)
    for unit in (units[0], units[-1]):
        rect(canvas, "met1", unit.body[0].left, side_y(-1, TIE_RAIL[1]), unit.body[1].right,
             side_y(1, TIE_RAIL[1]))

    # the tie rails join the sinks' rail, which reaches the vssa spine
    rect(canvas, "met1", units[-1].body[1].right - 0.3, side_y(-1, TIE_RAIL[1]), SINK_X - 0.4, AXIS - 5.8)

    # rest on to the resistor column and the clear switches
    hwire(canvas, "met2", AXIS + COPY_BAR_Y, rest.right - 0.5, GAP_REST_X, 0.3, extended=True)

    # peak lines from the tap plates
    peak_x = center_x(det[0].sd[1])
    for side in (-1, 1):
        middle = sum(PEAK_BAR) / 2
        canvas.rect("met3", side_box(side, TAP_X + 21.9, PEAK_BAR[0] + 0.2, peak_x + 0.4, PEAK_BAR[1] - 0.2))
        devices.cut_array(canvas, "via2", side_box(side, peak_x - 0.3, middle - 0.3, peak_x + 0.3, middle + 0.3),
                          0.2, 0.2)
    return {"peak_x": peak_x, "gate_det": gate_det, "gate_rep": gate_rep}


def draw_side(canvas, side, row):
    """Sink switch, first filter resistor and gate filter resistor of one half, beside its peak line."""
    peak_x = row["peak_x"]
    switch_far = 11.0 + SWITCH_W[side]
    switch = side_mos(canvas, "n", peak_x - 0.145, side, 11.0, SWITCH_W[side], 0.15, 1)
    peak_end, mid_end = side_res(canvas, 33.8, side, 13.0, 2.0)
    gate_end, bias_end = side_res(canvas, 37.5, side, 9.6, 4.3)

    # peak: down from the row to the switch's drain and the filter
    y = side_y(side, 12.0)
    vwire(canvas, "met3", peak_x, side_y(side, sum(PEAK_BAR) / 2), y, 0.6, extended=True)
    via2(canvas, peak_x, y)
    hwire(canvas, "met2", y, peak_x, center_x(peak_end), 0.3, extended=True)
    via1(canvas, peak_x, y)
    via1(canvas, center_x(peak_end), y)

    # sink node, out beside the switch
    column = switch.sd[1]
    sink_y = side_y(side, 10.6)
    extend(canvas, column, side_y(side, 10.45))
    via1(canvas, center_x(column), sink_y)

    for tie_column in switch.body:
        extend(canvas, tie_column, side_y(side, TIE_RAIL[1] - 0.1))

    # test_en on the switch gate
    strap = extend(canvas, strap_of(switch), side_y(side, switch_far + 0.85))
    test_y = side_y(side, switch_far + 0.6)
    via1(canvas, center_x(strap), test_y)
    hwire(canvas, "met2", test_y, center_x(strap), TEST_X, 0.3, extended=True)
    via2(canvas, TEST_X, test_y)

    # gate filter: near end onto the gate strip, far end to the bias lane
    x = center_x(gate_end)
    via1(canvas, x, side_y(side, 8.0))
    vwire(canvas, "met2", x, side_y(side, 8.0), side_y(side, GATE_STRIP[0] + 0.2), 0.3, extended=True)
    bias_y = side_y(side, 15.2)
    via1(canvas, center_x(bias_end), bias_y)
    hwire(canvas, "met2", bias_y, BIAS_X, center_x(bias_end), 0.3, extended=True)
    via2(canvas, BIAS_X, bias_y)

    # middle node: the line to the array
    mid_y = side_y(side, 16.3)
    via1(canvas, center_x(mid_end), mid_y)
    return {"sink": (center_x(column), sink_y), "mid_y": mid_y, "mid_x": center_x(mid_end)}


def draw_sinks(canvas, sides):
    """xrepsink1..3, xsinkref and xdetsink in one row at the axis, gates on one strap."""
    units = []
    x = SINK_X
    for role in SINK_ROLES:
        unit = devices.mos(canvas, "n", x, AXIS - 5.0, 10.0, 4.0, 1, gates=("top",))
        unit.role = role
        units.append(unit)
        x = unit.diff.right + 0.94
    det = [unit for unit in units if unit.role == "det"]
    rep = [unit for unit in units if unit.role == "rep"]
    strap = rect(canvas, "met1", units[0].gate_top.left, units[0].gate_top.bottom, units[-1].gate_top.right,
                 AXIS + 5.85)
    for unit in units:
        if unit.role == "ref":
            extend(canvas, unit.sd[1], strap.bottom + 0.1)

    # sources and ties down to a vssa rail
    rail = rect(canvas, "met1", units[0].body[0].left, AXIS - 6.4, units[-1].body[1].right, AXIS - 5.8)
    via_at(canvas, SPINE_STACK_X, AXIS - 6.1, "met1", "met4")
    for unit in units:
        extend(canvas, unit.sd[0], rail.top - 0.1)
        for column in unit.body:
            extend(canvas, column, rail.top - 0.1)

    # drains to the switches' sink nodes: a met2 bar over the replica's, one met3 lane each side
    for group, side in ((det, -1), (rep, 1)):
        y = side_y(side, 3.5)
        for unit in group:
            via1(canvas, center_x(unit.sd[1]), y)
        x = center_x(group[0].sd[1])
        hwire(canvas, "met2", y, x, center_x(group[-1].sd[1]), 0.3, extended=True)
        source_x, sink_y = sides[side]["sink"]
        lane(canvas, x, y, sink_y)
        hwire(canvas, "met2", sink_y, source_x, x, 0.3, extended=True)


def draw_gate_caps(canvas, row):
    """xcgdet and xcgrep, mirrored, their bottom plates joined across the axis."""
    for side, strip_box in ((-1, row["gate_det"]), (1, row["gate_rep"])):
        plate(canvas, side_box(side, GATE_CAP_X, 1.4, GATE_CAP_X + 32.0, 33.4))
        y = side_y(side, GATE_LINE)
        wire = rect(canvas, "met2", strip_box.right - 0.5, min(y, (strip_box.bottom + strip_box.top) / 2) - 0.15,
                    strip_box.right, max(y, (strip_box.bottom + strip_box.top) / 2) + 0.15)
        hwire(canvas, "met2", y, wire.left + 0.15, GATE_CAP_X - 1.7, 0.3, extended=True)
        via_at(canvas, GATE_CAP_X - 1.7, y, "met2", "met4")
        hwire(canvas, "met4", y, GATE_CAP_X - 1.7, GATE_CAP_X + 0.5, 0.5, extended=True)
    rect(canvas, "met3", GATE_CAP_X - 0.2, AXIS - 1.5, GATE_CAP_X + 32.2, AXIS + 1.5)
    rect(canvas, "met3", GATE_CAP_X + 20.0, 0.3, GATE_CAP_X + 30.0, AXIS - 1.0)
    devices.cut_array(canvas, "via3", Box(GATE_CAP_X + 20.2, 0.5, GATE_CAP_X + 29.8, 2.2), 0.2, 0.2)


def draw_arrays(canvas):
    """Hold and middle capacitors: 7x7 units on one vssa bottom plate, dummy rows at both ends."""
    bottom = AXIS - UNIT / 2 - 4.5 * UNIT_PITCH
    sheet = rect(canvas, "met3", ARRAY_X - 0.2, bottom - 0.2, ARRAY_X + 3 * UNIT_PITCH + UNIT + 0.2,
                 bottom + 9 * UNIT_PITCH + UNIT + 0.2)
    nets = {}
    for row_index in range(10):
        for column in range(4):
            nets[row_index, column] = array_net(row_index, column)
    tops = {}
    for (row_index, column), net in nets.items():
        capm = Box(ARRAY_X + column * UNIT_PITCH, bottom + row_index * UNIT_PITCH,
                   ARRAY_X + column * UNIT_PITCH + UNIT, bottom + row_index * UNIT_PITCH + UNIT)
        canvas.rect("capm", capm)
        devices.cut_array(canvas, "via3", capm.grown(-0.2), 0.2, 0.2)
        tops[row_index, column] = canvas.rect("met4", capm.grown(-0.05))

    # top plates of one net joined across the gaps
    for (row_index, column), net in nets.items():
        top = tops[row_index, column]
        if nets.get((row_index, column + 1)) == net:
            rect(canvas, "met4", top.right - 0.5, top.bottom + 2.0, top.right + UNIT_PITCH - UNIT + 0.5, top.top - 2.0)
        if nets.get((row_index + 1, column)) == net:
            rect(canvas, "met4", top.left + 2.0, top.top - 0.5, top.right - 2.0, top.top + UNIT_PITCH - UNIT + 0.5)

    # dummies onto the sheet in the gaps between them, the lower row onto the vssa bar
    for row_index in (0, 9):
        for column in range(3):
            top = tops[row_index, column]
            gap = Box(top.right + 0.05, top.bottom + 2.0, top.right + UNIT_PITCH - UNIT - 0.05, top.top - 2.0)
            devices.cut_array(canvas, "via3", gap.grown(-0.35, 0), 0.2, 0.2)
    for column in range(4):
        top = tops[0, column]
        rect(canvas, "met4", top.left + 1.0, 1.0, top.right - 1.0, top.bottom + 0.5)

    # entries from the gap on the left, hold nodes out to the right edge
    pins = {}
    for mid_row, hold_row, name in ((3, 2, "vdet"), (6, 7, "vrep")):
        for row_index in (mid_row, hold_row):
            top = tops[row_index, 0]
            y = (top.bottom + top.top) / 2
            via_at(canvas, GAP_STACK_X, y, "met2", "met4")
            hwire(canvas, "met4", y, GAP_STACK_X, top.left + 0.5, 0.6, extended=True)
        top = tops[hold_row, 3]
        y = (top.bottom + top.top) / 2
        hwire(canvas, "met4", y, top.right - 0.5, WIDTH - 0.9, 0.6, extended=True)
        via3(canvas, WIDTH - 0.9, y)
        pins[name] = rect(canvas, "met3", WIDTH - 1.2, y - 0.4, WIDTH, y + 0.4)
    return {"tops": tops, "sheet": sheet, **pins}


def draw_bias_caps(canvas):
    """xcbias under the detector half, xcsink beside it; bottom plates down onto the vssa bar."""
    for capm, lane_x in ((BIAS_CAP, BIAS_X), (SINK_CAP, SINK_GATE_X)):
        top = plate(canvas, capm)[0]
        y = capm.top + 1.6
        via3(canvas, lane_x, y)
        rect(canvas, "met4", lane_x - 0.3, top.top - 0.5, lane_x + 0.3, y + 0.165)
        rect(canvas, "met3", capm.left + 2.0, 0.3, capm.right - 2.0, capm.bottom)
        devices.cut_array(canvas, "via3", Box(capm.left + 2.2, 0.5, capm.right - 2.2, 2.2), 0.2, 0.2)


def draw_gap(canvas, sides):
    """Pass switches, second filter resistors and clear switches in the gap between the gate capacitors and the
    arrays."""
    for side in (-1, 1):
        mid_y, hold_y = side_y(side, GAP_MID), side_y(side, GAP_HOLD)
        hwire(canvas, "met2", sides[side]["mid_y"], sides[side]["mid_x"], GAP_STACK_X, 0.3, extended=True)
        vwire(canvas, "met2", GAP_STACK_X, sides[side]["mid_y"], mid_y, 0.3, extended=True)

        # pass switch: the middle line taps its source on the way to the array, its drain feeds the resistor
        switch = side_mos(canvas, "n", PASS_X, side, 15.0, 2.0, 0.15, 1, strap="near")
        via1(canvas, center_x(switch.sd[0]), sides[side]["mid_y"])
        pass_y = side_y(side, 15.6)
        via1(canvas, center_x(switch.sd[1]), pass_y)
        extend(canvas, strap_of(switch), side_y(side, 14.2))
        via1(canvas, CLEAR_B_X, side_y(side, 14.45))
        via2(canvas, CLEAR_B_X, side_y(side, 14.45))

        # its ties joined on the far side and onto the gate capacitor's bottom plate
        bar_y = side_y(side, 17.5)
        for column in switch.body:
            extend(canvas, column, side_y(side, 17.65))
        rect(canvas, "met1", switch.body[0].left, bar_y - 0.15, switch.body[1].right, bar_y + 0.15)
        tie_x = center_x(switch.body[0])
        via1(canvas, tie_x, bar_y)
        via2(canvas, tie_x, bar_y)
        rect(canvas, "met3", GATE_CAP_X + 32.0, bar_y - 0.165, tie_x + 0.165, bar_y + 0.165)

        pass_end, hold_end = side_res(canvas, GAP_RES_X, side, 17.3, 1.6)
        hwire(canvas, "met2", pass_y, center_x(switch.sd[1]), center_x(pass_end), 0.3, extended=True)
        via1(canvas, center_x(pass_end), pass_y)
        via1(canvas, center_x(hold_end), hold_y)
        hwire(canvas, "met2", hold_y, center_x(hold_end), GAP_STACK_X, 0.3, extended=True)

        # clear switch: hold node to rest while det_clear is high
        switch = side_mos(canvas, "n", TIE_X, side, 27.5, 1.0, 0.15, 1)
        y = side_y(side, 28.0)
        for column in switch.sd:
            via1(canvas, center_x(column), y)
        vwire(canvas, "met2", center_x(switch.sd[1]), y, hold_y, 0.3, extended=True)
        hwire(canvas, "met2", y, GAP_REST_X, center_x(switch.sd[0]), 0.3, extended=True)
        via2(canvas, GAP_REST_X, y)
        strap = extend(canvas, strap_of(switch), side_y(side, 29.35))
        y = side_y(side, 29.1)
        via1(canvas, center_x(strap), y)
        hwire(canvas, "met2", y, center_x(strap), GAP_CLEAR_X, 0.3, extended=True)
        via2(canvas, GAP_CLEAR_X, y)

        # body ties onto the array's bottom plate, between its first rows
        tie_column = switch.body[1]
        gap_y = side_y(side, 24.9)
        extend(canvas, tie_column, gap_y)
        via1(canvas, center_x(tie_column), gap_y)
        hwire(canvas, "met2", gap_y, center_x(tie_column), ARRAY_X + 1.0, 0.4, extended=True)
        via2(canvas, ARRAY_X + 1.0, gap_y)
    vwire(canvas, "met3", GAP_REST_X, side_y(-1, 28.0), side_y(1, 28.0), 0.3, extended=True)
    via2(canvas, GAP_REST_X, AXIS + COPY_BAR_Y)
    vwire(canvas, "met3", GAP_CLEAR_X, CLEAR_BRANCH_Y, side_y(1, 29.1), 0.3, extended=True)
    via2(canvas, GAP_CLEAR_X, CLEAR_BRANCH_Y)
    vwire(canvas, "met3", CLEAR_B_X, side_y(-1, 14.45), CLEAR_B_Y, 0.3, extended=True)


def draw_resistors(canvas):
    """xrsink and xrref upright, each in two equal pieces joined at the bottom; xrrest whole under the sinks."""
    pieces = []
    for x, body, length in ((SINK_RES_X, 41.25, 34.75), (REF_X, 52.75, 24.25)):
        pieces.append([devices.res_high_po(canvas, x + 2.2 * index, body, 0.35, length) for index in range(2)])
    (sink_a, sink_b), (ref_a, ref_b) = pieces
    for a, b in pieces:
        rect(canvas, "met1", a.ends[0].left, a.ends[0].bottom + 0.5, b.ends[0].right, a.ends[0].top - 0.5)

    # xrrest: vssa from its lower end down to the bar, rest up a met3 lane from its upper end
    rest = devices.res_high_po(canvas, REST_X, 4.5, 0.35, 25.0)
    rest_x = center_x(rest.ends[0])
    via_at(canvas, rest_x, 3.5, "met1", "met4")
    rect(canvas, "met4", rest_x - 0.3, 2.0, rest_x + 0.3, 3.5)
    via1(canvas, rest_x, 30.5)
    lane(canvas, rest_x, 30.5, AXIS + COPY_BAR_Y)

    # upper ends onto the control lines
    ends = {}
    for resistor, net in ((sink_a, "sink_top"), (sink_b, "sink_gate"), (ref_a, "ref_top"), (ref_b, "bias")):
        end = resistor.ends[1]
        y = LINES[net]
        rect(canvas, "met1", end.left, end.top - 0.5, end.right, max(end.top, y + 0.2))
        via1(canvas, center_x(end), y)
        via2(canvas, center_x(end), y)
        ends[net] = center_x(end)
    return ends


def draw_control(canvas, resistors):
    """Enable and clear inverters, the enable-gated switches and the drain switches, in one strip."""
    slots = {}
    for name, x, nmos_w, pmos_w in (("clear", 29.5, 0.5, 1.5), ("enable", 32.5, 0.5, 1.5), ("bias", 36.0, 0.5, 3.0),
                                    ("det", 43.5, 0, 3.0), ("rep", 46.5, 0, 3.0), ("sink", 59.9, 0.5, 3.0)):
        slots[name] = slot(canvas, x, nmos_w, pmos_w)
    pmos = [slot["p"] for slot in slots.values()]
    nmos = [slot["n"] for slot in slots.values() if slot["n"]]
    rect(canvas, "nwell", pmos[0].body[0].left - 0.25, PMOS_TOP - 3.3, pmos[-1].body[1].right + 0.25,
         PMOS_TOP + 0.3)

    # rails
    vdda_rail = rect(canvas, "met1", pmos[0].body[0].left, PMOS_TOP + 0.5, pmos[-1].body[1].right, PMOS_TOP + 1.2)
    vssa_rail = rect(canvas, "met1", nmos[0].body[0].left, NMOS_TOP - 3.3, SPINE_STACK_X + 0.5, NMOS_TOP - 2.7)
    for device in pmos:
        for column in [device.sd[0]] + device.body:
            extend(canvas, column, vdda_rail.bottom + 0.1)
    for device in nmos:
        for column in [device.sd[0]] + device.body:
            extend(canvas, column, vssa_rail.top - 0.1)
    for x in (31.0, 41.0, 52.0, 62.0):
        via_at(canvas, x, (vdda_rail.bottom + vdda_rail.top) / 2, "met1", "met4")
        rect(canvas, "met4", x - 0.3, vdda_rail.bottom, x + 0.3, HEIGHT - 2.0)
    via_at(canvas, SPINE_STACK_X, (vssa_rail.bottom + vssa_rail.top) / 2, "met1", "met4")

    # inputs up from the pins, then west
    pins = {}
    for net, x in (("test_en", TEST_EN_X), ("det_clear", DET_CLEAR_X)):
        y = LINES[net]
        rect(canvas, "met3", x - 0.25, 0, x + 0.25, y + 0.15)
        pins[net] = Box(x - 0.25, 0, x + 0.25, 1.0)
    gate(canvas, slots["enable"], "test_en", TEST_EN_X)
    gate(canvas, slots["clear"], "det_clear", DET_CLEAR_X)
    via2(canvas, DET_CLEAR_X, CLEAR_BRANCH_Y)
    hwire(canvas, "met2", CLEAR_BRANCH_Y, DET_CLEAR_X, GAP_CLEAR_X, 0.3, extended=True)

    # enable_b from its inverter to the enable-gated switches
    enable_x = slots["enable"]["out_x"]
    via2(canvas, enable_x, LINES["enable_b"])
    hwire(canvas, "met3", LINES["enable_b"], enable_x, slots["sink"]["gate_x"], 0.3, extended=True)
    for name in ("bias", "det", "rep", "sink"):
        gate(canvas, slots[name], "enable_b", None)

    # outputs: clear_b along the top to the gap, the others down to the lanes
    for name in ("clear", "enable"):
        out = slots[name]
        vwire(canvas, "met2", (out["n_x"] + out["p_x"]) / 2, NMOS_TOP - 0.25, out["p_y"], 0.36, extended=True)
    clear_x = (slots["clear"]["n_x"] + slots["clear"]["p_x"]) / 2
    via2(canvas, clear_x, CLEAR_B_Y)
    hwire(canvas, "met3", CLEAR_B_Y, clear_x, CLEAR_B_X, 0.3, extended=True)
    jog(canvas, slots["bias"]["n_x"], NMOS_TOP - 0.25, BIAS_X)
    jog(canvas, slots["sink"]["n_x"], NMOS_TOP - 0.25, SINK_GATE_X)
    jog(canvas, slots["det"]["p_x"], slots["det"]["p_y"], DRAIN_X[-1])
    jog(canvas, slots["rep"]["p_x"], slots["rep"]["p_y"], DRAIN_X[1])

    # pmos drains and resistor ends on the lines
    for name, net in (("bias", "ref_top"), ("sink", "sink_top")):
        x = slots[name]["p_x"]
        via2(canvas, x, LINES[net])
        vwire(canvas, "met2", x, LINES[net], slots[name]["p_y"], 0.26, extended=True)
        hwire(canvas, "met3", LINES[net], x, resistors[net], 0.3, extended=True)
    for net, x in (("bias", BIAS_X + 0.9), ("sink_gate", SINK_GATE_X + 2.0)):
        via2(canvas, x, LINES[net])
        vwire(canvas, "met2", x, LINES[net], JOG_Y, 0.3, extended=True)
        hwire(canvas, "met2", JOG_Y, x, BIAS_X if net == "bias" else SINK_GATE_X, 0.3, extended=True)
        hwire(canvas, "met3", LINES[net], x, resistors[net], 0.3, extended=True)
    return pins


def slot(canvas, x, nmos_w, pmos_w):
    """An nmos under a pmos with their gates joined on met1 and a pad for the gate line on the left."""
    pmos = devices.mos(canvas, "p", x, PMOS_TOP - pmos_w, pmos_w, 0.2, 1, gates=("bottom",))
    nmos = devices.mos(canvas, "n", x, NMOS_TOP - nmos_w, nmos_w, 0.15, 1, gates=("top",)) if nmos_w else None
    bottom = nmos.gate_top.bottom if nmos else LINES["test_en"] - 0.3
    rect(canvas, "met1", pmos.gate_bottom.left, bottom, pmos.gate_bottom.right, pmos.gate_bottom.top)
    rect(canvas, "met1", x - 0.45, LINES["test_en"] - 0.3, pmos.gate_bottom.right, LINES["enable_b"] + 0.3)
    result = {"n": nmos, "p": pmos, "gate_x": x - 0.2, "p_x": center_x(pmos.sd[1]),
              "p_y": PMOS_TOP - pmos_w / 2}
    via1(canvas, result["p_x"], result["p_y"])
    if nmos:
        result["n_x"] = center_x(nmos.sd[1])
        via1(canvas, result["n_x"], NMOS_TOP - nmos_w / 2)
        result["out_x"] = result["n_x"]
    return result


def gate(canvas, slot_, net, from_x):
    """A gate pad of a slot onto its line; the line runs from from_x when given."""
    x, y = slot_["gate_x"], LINES[net]
    via1(canvas, x, y)
    via2(canvas, x, y)
    if from_x is not None:
        hwire(canvas, "met3", y, x, from_x, 0.3, extended=True)


def jog(canvas, device_x, device_y, lane_x):
    """A device's drain down on met2 to the top of its lane from below, with a met2 jog across."""
    vwire(canvas, "met2", device_x, JOG_Y, device_y, 0.26, extended=True)
    hwire(canvas, "met2", JOG_Y, device_x, lane_x, 0.3, extended=True)
    via2(canvas, lane_x, JOG_Y)


def draw_lanes(canvas):
    """Vertical met3 lanes through the row: test_en, bias, sink_gate and the two drains."""
    vwire(canvas, "met3", TEST_X, side_y(-1, 13.6), LINES["test_en"], 0.3, extended=True)
    vwire(canvas, "met3", BIAS_X, BIAS_CAP.top + 1.6, JOG_Y, 0.3, extended=True)
    via2(canvas, BIAS_X, AXIS - COPY_BAR_Y)
    vwire(canvas, "met3", SINK_GATE_X, SINK_CAP.top + 1.6, JOG_Y, 0.3, extended=True)
    via1(canvas, SINK_GATE_X, AXIS + 5.55)
    via2(canvas, SINK_GATE_X, AXIS + 5.55)
    for side in (-1, 1):
        lane(canvas, DRAIN_X[side], side_y(side, sum(DRAIN_BAR) / 2), JOG_Y)


def draw_supplies(canvas):
    vssa = rect(canvas, "met4", 0, 0, WIDTH, 2.5)
    vdda = rect(canvas, "met4", 0, HEIGHT - 2.5, WIDTH, HEIGHT)
    rect(canvas, "met4", SPINE[0], 0, SPINE[1], NMOS_TOP - 2.0)
    return {"vssa": vssa, "vdda": vdda}


def array_net(row_index, column):
    """The net of each array unit: the replica half mirrors the detector half about the axis."""
    if row_index in (0, 9):
        return "vssa"
    det_row = row_index if row_index <= 4 else 9 - row_index
    names = ("det_mid", "vdet") if row_index <= 4 else ("rep_mid", "vrep")
    if det_row == 4 or (det_row == 3 and column < 2):
        return names[0]
    return names[1]
