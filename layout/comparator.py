"""Comparator: sampling switches and capacitors, auto-zeroed preamplifier, StrongARM latch and its logic."""

import devices
from devices import Block, Box, center_x, extend, hwire, lane, mos, via1, via2, via_at, vwire

WIDTH, HEIGHT = 78.0, 62.5
AXIS = 28.0           # preamplifier pair, sampling capacitors and switches mirror about this x
LATCH_AXIS = 62.9

# rows, bottom up
SWITCH_TOP = 25.6     # tops of the sampling, reference and vref_cm switches
CAP_BOTTOM = 27.0     # capm of the sampling capacitor row
PAIR_BOTTOM = 37.8    # preamplifier pair
TAIL_BOTTOM = 43.2    # tail, mirror and bias switches
LOAD_ROWS = (49.2, 51.6, 54.0, 56.4)   # dummy, out_n, out_p, dummy
BIAS_RESISTOR_Y = 59.0

# left and right supply spines on met4
LEFT_VDDA, LEFT_VSSA = 1.0, 3.6
RIGHT_VSSA, RIGHT_VDDA = 74.5, 77.0

# vertical met3 lanes in the corridors left and right of the capacitor row
HOLD_LEFT_X, ENABLE_X, FIRE_A_X, BIAS_TOP_X = 5.4, 6.4, 4.5, 2.3
HOLD_RIGHT_X, FIRE_X, TEST_EN_X = 50.3, 51.0, 52.1
FIRE_RC_X = 15.2

# preamplifier pair fingers: each device of the schematic is two of these
PAIR_W, PAIR_L = 2.8, 0.35

# drain column of each unit in a common-centroid row (dummy, A, B, B, A, dummy): A's drains face B's drains
# across the ties, so each output sees the other output and not the shared source
DRAIN_SIDE = (None, 1, 0, 1, 0, None)


class Row:
    """A row of gates: nmos tops and pmos bottoms aligned, met1 rails, met2 channels above and below."""

    def __init__(self, rail_ss, nmos_top, pmos_bottom, rail_dd):
        self.rail_ss, self.nmos_top, self.pmos_bottom, self.rail_dd = rail_ss, nmos_top, pmos_bottom, rail_dd
        self.middle = (nmos_top + pmos_bottom) / 2


LOGIC = Row(1.0, 5.7, 7.7, 15.4)
LOGIC_BELOW = (1.9, 2.5, 3.1, 3.7)          # test_en, fire_rc, fire_a, enable_b
LOGIC_ABOVE = (13.1, 13.6, 14.1, 14.6)      # hold, early, delayed, fire
OUTPUT = Row(21.2, 24.6, 26.6, 32.2)
OUTPUT_BELOW = (22.0, 22.6)                 # cmp, cmp_b
OUTPUT_ABOVE = (30.8, 31.4)                 # state, state_b
OUTPUT_X = [52.35 + 2.4 * index for index in range(10)]
BUFFER_OFFSET = 6.0                         # latch output buffers' inputs, either side of the latch axis


# small pieces

def via12(canvas, x, y):
    via1(canvas, x, y)
    via2(canvas, x, y)


def edge_pin(x):
    """The end of a 0.5 um met3 lane at the bottom edge."""
    return Box(x - 0.25, 0.0, x + 0.25, 1.0)


def rail(canvas, row_y, left, right):
    canvas.rect("met1", Box(left, row_y - 0.24, right, row_y + 0.24))


def tie_gate(canvas, device, strap):
    """Ties a dummy's gate to its left body tie, under the source column."""
    tie = device.body[0]
    extend(canvas, tie, strap.bottom)
    canvas.rect("met1", Box(tie.left, strap.bottom, strap.right, strap.top))


def merge_ties(canvas, row):
    """Fills the implant (and well) between the facing body ties of neighbours, which sit closer than the
    implant spacing."""
    for left, right in zip(row, row[1:]):
        a, b = left.body[1], right.body[0]
        implant = "psdm" if left.kind == "n" else "nsdm"
        canvas.rect(implant, Box(a.right + 0.19, max(a.bottom, b.bottom) - 0.075, b.left - 0.19,
                                 min(a.top, b.top) + 0.075))
        if left.kind == "p":
            canvas.rect("nwell", Box(a.right, max(a.bottom, b.bottom) - 0.13, b.left, min(a.top, b.top) + 0.13))


# gates of the logic rows, one device pair per slot

class Slot:
    def __init__(self, canvas, row, x, nmos_w, pmos_w, pmos_l=0.18):
        self.row = row
        self.n = mos(canvas, "n", x, row.nmos_top - nmos_w, nmos_w, 0.15, 1, gates=("top",))
        self.p = mos(canvas, "p", x - (pmos_l - 0.15), row.pmos_bottom, pmos_w, pmos_l, 1, gates=("bottom",))
        canvas.rect("met1", Box(self.n.gate_top.left, self.n.gate_top.bottom, self.p.gate_bottom.right,
                                self.p.gate_bottom.top))
        self.pad = (x - 0.25, row.middle)
        canvas.rect("met1", Box(x - 0.38, row.middle - 0.1, self.n.gate_top.left + 0.1, row.middle + 0.1))
        via1(canvas, *self.pad)
        self.out_x = center_x(self.n.sd[1])
        for column in self.n.body:
            extend(canvas, column, row.rail_ss)
        for column in self.p.body:
            extend(canvas, column, row.rail_dd)

    def output(self, canvas):
        """The met2 column joining the nmos and pmos drains."""
        via1(canvas, self.out_x, self.row.nmos_top - 0.2)
        via1(canvas, self.out_x, self.row.pmos_bottom + 0.2)
        vwire(canvas, "met2", self.out_x, self.row.nmos_top - 0.2, self.row.pmos_bottom + 0.2, 0.26, extended=True)


def inverter(canvas, row, x, nmos_w, pmos_w):
    slot = Slot(canvas, row, x, nmos_w, pmos_w)
    extend(canvas, slot.n.sd[0], row.rail_ss)
    extend(canvas, slot.p.sd[0], row.rail_dd)
    slot.output(canvas)
    return slot


def nand2(canvas, row, x):
    """Input b on the first slot, a on the second; the output column is on the second."""
    first, second = Slot(canvas, row, x, 1.0, 1.2), Slot(canvas, row, x + 2.4, 1.0, 1.2)
    extend(canvas, first.n.sd[0], row.rail_ss)
    for slot in (first, second):
        extend(canvas, slot.p.sd[0], row.rail_dd)
    middle_y = row.nmos_top - 0.75
    via1(canvas, first.out_x, middle_y)
    via1(canvas, center_x(second.n.sd[0]), middle_y)
    hwire(canvas, "met2", middle_y, first.out_x, center_x(second.n.sd[0]), 0.26, extended=True)
    second.output(canvas)
    via1(canvas, first.out_x, row.pmos_bottom + 0.2)
    hwire(canvas, "met2", row.pmos_bottom + 0.2, first.out_x, second.out_x, 0.26, extended=True)
    return first, second


def nor(canvas, row, x, inputs):
    """Inputs a, b (and c) on the slots from the left, their pmos in series from vdda; the output column is on the
    last slot."""
    slots = [Slot(canvas, row, x + 2.4 * index, 1.0, 3.6) for index in range(inputs)]
    for slot in slots:
        extend(canvas, slot.n.sd[0], row.rail_ss)
    extend(canvas, slots[0].p.sd[0], row.rail_dd)
    middle_y = row.pmos_bottom + 3.2
    for upper, lower in zip(slots, slots[1:]):
        via1(canvas, upper.out_x, middle_y)
        via1(canvas, center_x(lower.p.sd[0]), middle_y)
        hwire(canvas, "met2", middle_y, upper.out_x, center_x(lower.p.sd[0]), 0.26, extended=True)
    slots[-1].output(canvas)
    for slot in slots[:-1]:
        via1(canvas, slot.out_x, row.nmos_top - 0.2)
    hwire(canvas, "met2", row.nmos_top - 0.2, slots[0].out_x, slots[-1].out_x, 0.26, extended=True)
    return slots


def chain(canvas, source, target):
    hwire(canvas, "met2", source.row.middle, source.out_x, target.pad[0], 0.26, extended=True)


# phase logic, fire chain and enable, along the bottom

def draw_logic(canvas):
    row = LOGIC
    x = [9.0 + 2.4 * index for index in range(17)]
    test_en_y, fire_rc_y, fire_a_y, enable_b_y = LOGIC_BELOW
    hold_y, early_y, delayed_y, fire_y = LOGIC_ABOVE
    nets = {}

    enable = inverter(canvas, row, x[0], 0.5, 1.2)
    gate_b, gate_a = nand2(canvas, row, x[1])
    hold = inverter(canvas, row, x[3], 1.0, 2.4)
    stages = [inverter(canvas, row, x[index], 0.42, 1.0) for index in range(4, 8)]
    ref_b, ref_a = nand2(canvas, row, x[8])
    ref_on = inverter(canvas, row, x[10], 1.0, 2.4)
    det_a, det_b = nor(canvas, row, x[11], 2)
    fire_1 = inverter(canvas, row, x[13], 0.5, 1.2)
    fire_2 = inverter(canvas, row, x[14], 0.5, 1.2)
    fire_3 = inverter(canvas, row, x[15], 0.5, 1.2)
    fire_4 = inverter(canvas, row, x[16], 2.0, 4.8)
    slots = [enable, gate_b, gate_a, hold] + stages + [ref_b, ref_a, ref_on, det_a, det_b, fire_1, fire_2, fire_3,
                                                      fire_4]
    merge_ties(canvas, [slot.n for slot in slots])
    merge_ties(canvas, [slot.p for slot in slots])

    chain(canvas, gate_a, hold)
    chain(canvas, hold, stages[0])
    for source, target in zip(stages, stages[1:] + [ref_b]):
        chain(canvas, source, target)
    chain(canvas, ref_a, ref_on)
    chain(canvas, fire_2, fire_3)
    chain(canvas, fire_3, fire_4)

    # rails, clear of the pins
    rail(canvas, row.rail_ss, 0.0, WIDTH)
    rail(canvas, row.rail_dd, 0.5, WIDTH - 0.5)
    for position in (15.17, 19.97, 27.17, 31.97, 36.77, 43.97, 46.37, 55.0, 60.0, 65.0, 70.0):
        via_at(canvas, position, row.rail_ss, "met1", "met4")
    via_at(canvas, LEFT_VDDA, row.rail_dd, "met1", "met4")
    via_at(canvas, RIGHT_VDDA, row.rail_dd, "met1", "met4")

    # test_en and strobe pins, test_en on to the output row
    via2(canvas, *enable.pad)
    canvas.rect("met3", Box(enable.pad[0] - 0.25, 0.0, enable.pad[0] + 0.25, row.middle))
    nets["test_en"] = edge_pin(enable.pad[0])
    via2(canvas, enable.pad[0], test_en_y)
    hwire(canvas, "met2", test_en_y, enable.pad[0], TEST_EN_X, 0.3, extended=True)
    lane(canvas, gate_b.pad[0], test_en_y, row.middle)
    via2(canvas, *gate_a.pad)
    canvas.rect("met3", Box(gate_a.pad[0] - 0.25, 0.0, gate_a.pad[0] + 0.25, row.middle))
    nets["strobe"] = edge_pin(gate_a.pad[0])

    # enable_b to the bias switches, out to the left
    hwire(canvas, "met2", row.nmos_top - 0.2, enable.out_x, ENABLE_X, 0.26, extended=True)
    via2(canvas, ENABLE_X, row.nmos_top - 0.2)

    # hold to the auto-zero switches on both sides and to the reference gate
    top = row.pmos_bottom + 0.2
    lane(canvas, hold.out_x, top, hold_y)
    hwire(canvas, "met2", hold_y, HOLD_LEFT_X, HOLD_RIGHT_X, 0.3, extended=True)
    lane(canvas, ref_a.pad[0], hold_y, row.middle)

    # early and delayed
    lane(canvas, stages[1].out_x, top, early_y)
    hwire(canvas, "met2", early_y, stages[1].out_x, det_a.pad[0], 0.3, extended=True)
    lane(canvas, det_a.pad[0], early_y, row.middle)
    lane(canvas, stages[3].out_x, top, delayed_y)
    hwire(canvas, "met2", delayed_y, stages[3].out_x, fire_1.pad[0], 0.3, extended=True)
    lane(canvas, det_b.pad[0], delayed_y, row.middle)
    lane(canvas, fire_1.pad[0], delayed_y, row.middle)

    # fire chain through the resistor and capacitor at the left
    bottom = row.nmos_top - 0.2
    lane(canvas, fire_1.out_x, bottom, fire_a_y)
    hwire(canvas, "met2", fire_a_y, FIRE_A_X, fire_1.out_x, 0.3, extended=True)
    via2(canvas, FIRE_A_X, fire_a_y)
    hwire(canvas, "met2", fire_rc_y, FIRE_RC_X, fire_2.pad[0], 0.3, extended=True)
    via2(canvas, FIRE_RC_X, fire_rc_y)
    lane(canvas, fire_2.pad[0], fire_rc_y, row.middle)
    lane(canvas, fire_4.out_x, top, fire_y)
    hwire(canvas, "met2", fire_y, fire_4.out_x, FIRE_X, 0.3, extended=True)

    # latch reset at the right end: run from det_clear and enable_b, reset straight up to the set-reset latch,
    # so the inverter's output column stands under the pad of its third input
    reset_x = OUTPUT_X[5] - 0.25 - 0.585
    run = nor(canvas, row, reset_x - 4.8, 2)
    reset = inverter(canvas, row, reset_x, 0.5, 1.2)
    merge_ties(canvas, [slot.n for slot in run + [reset]])
    merge_ties(canvas, [slot.p for slot in run + [reset]])
    chain(canvas, run[1], reset)
    via2(canvas, *run[0].pad)
    canvas.rect("met3", Box(run[0].pad[0] - 0.25, 0.0, run[0].pad[0] + 0.25, row.middle))
    nets["det_clear"] = edge_pin(run[0].pad[0])
    vwire(canvas, "met2", enable.out_x, enable_b_y, row.nmos_top - 0.2, 0.26, extended=True)
    hwire(canvas, "met2", enable_b_y, enable.out_x, run[1].pad[0], 0.3, extended=True)
    lane(canvas, run[1].pad[0], enable_b_y, row.middle)

    nets["ref_on"] = (ref_on.out_x, top)
    nets["det_on"] = (det_b.out_x, top)
    nets["reset"] = (reset.out_x, top)
    return nets


# fire delay: 10 kohm and 35 fF, under the left dummy capacitor

def draw_fire_delay(canvas):
    devices.res_high_po(canvas, 4.9, 23.9, 0.35, 10.0, vertical=False)
    cap = devices.mim(canvas, 8.5, 19.4, 4.0, 4.0)
    y = 23.9 + 0.175
    via_at(canvas, FIRE_A_X, y, "met1", "met3", 0.2)
    canvas.rect("met3", Box(FIRE_A_X - 0.15, LOGIC_BELOW[2], FIRE_A_X + 0.15, y))
    via_at(canvas, FIRE_RC_X, y, "met1", "met4", 0.2)
    canvas.rect("met3", Box(FIRE_RC_X - 0.15, LOGIC_BELOW[1], FIRE_RC_X + 0.15, y))

    # top plate to the resistor end, over the plate's top edge
    canvas.rect("met4", Box(10.5, cap.top.top - 0.5, 11.1, y + 0.3))
    canvas.rect("met4", Box(10.5, y - 0.3, FIRE_RC_X + 0.2, y + 0.3))

    # bottom plate to the left vssa spine, under the capacitor
    strip = cap.bottom_m4
    canvas.rect("met4", Box(strip.left, 18.3, strip.right, strip.bottom + 0.5))
    canvas.rect("met4", Box(LEFT_VSSA - 1.0, 18.3, strip.right, 18.9))


# sampling, reference and vref_cm switches

def draw_switches(canvas, nets):
    top = SWITCH_TOP
    rail_y = 16.8
    vrep_y, det_on_y, ref_on_y = 19.1, 19.8, 20.5

    def switch(x, w):
        return mos(canvas, "n", x, top - w, w, 0.15, 1, gates=("bottom",))

    det = switch(AXIS - 5.9, 1.0)
    ref = switch(AXIS - 3.5, 4.0)
    cm = switch(AXIS + 2.77, 4.0)
    rep = switch(AXIS + 5.17, 1.0)
    merge_ties(canvas, [det, ref])
    merge_ties(canvas, [cm, rep])

    # vssa rail, under the switches and the vref_cm nmos
    rail(canvas, rail_y, LEFT_VSSA - 1.0, 43.0)
    via_at(canvas, LEFT_VSSA, rail_y, "met1", "met4")
    for device in (det, ref, cm, rep):
        for column in device.body:
            extend(canvas, column, rail_y)

    # plates: the inner columns, joined above the row
    plates = {}
    for name, (a, b) in (("plate_p", (det.sd[1], ref.sd[1])), ("plate_n", (cm.sd[0], rep.sd[0]))):
        for column in (a, b):
            extend(canvas, column, top + 0.5)
        bar = canvas.rect("met1", Box(a.left, top + 0.3, b.right, top + 0.5))
        plates[name] = (center_x(bar), top + 0.4)

    # gates from the phase logic
    for device, y in ((det, det_on_y), (rep, det_on_y), (ref, ref_on_y), (cm, ref_on_y)):
        strap = device.gate_bottom
        extend(canvas, strap, y - 0.16)
        via1(canvas, center_x(strap), y)
    ref_x, det_x = nets["ref_on"][0], nets["det_on"][0]
    hwire(canvas, "met2", ref_on_y, center_x(ref.gate_bottom), ref_x, 0.3, extended=True)
    hwire(canvas, "met2", det_on_y, center_x(det.gate_bottom), det_x, 0.3, extended=True)
    lane(canvas, ref_x, nets["ref_on"][1], ref_on_y)
    lane(canvas, det_x, nets["det_on"][1], det_on_y)

    # inputs: vdet and vrep from the left edge, vref from the bottom edge
    pins = {}
    via1(canvas, center_x(det.sd[0]), top - 0.5)
    hwire(canvas, "met2", top - 0.5, 0.15, center_x(det.sd[0]), 0.3, extended=True)
    pins["vdet"] = canvas.rect("met2", Box(0.0, top - 0.75, 1.0, top - 0.25))
    rep_x = center_x(rep.body[1]) + 0.2
    via1(canvas, center_x(rep.sd[1]), top - 0.5)
    hwire(canvas, "met2", top - 0.5, center_x(rep.sd[1]), rep_x, 0.3, extended=True)
    lane(canvas, rep_x, top - 0.5, vrep_y)
    hwire(canvas, "met2", vrep_y, 0.15, rep_x, 0.3, extended=True)
    pins["vrep"] = canvas.rect("met2", Box(0.0, vrep_y - 0.25, 1.0, vrep_y + 0.25))
    vref_x, vref_y = 24.77, top - 3.0
    via12(canvas, center_x(ref.sd[0]), vref_y)
    canvas.rect("met3", Box(center_x(ref.sd[0]) - 0.15, vref_y - 0.15, vref_x, vref_y + 0.15))
    canvas.rect("met3", Box(vref_x - 0.25, 0.0, vref_x + 0.25, vref_y + 0.15))
    pins["vref"] = edge_pin(vref_x)

    # vref_cm path: one closed and one open gate of the reference mux size
    fn = mos(canvas, "n", 39.0, top - 8.0, 8.0, 0.15, 1, gates=("top",))
    on = mos(canvas, "n", 41.4, top - 8.0, 8.0, 0.15, 1, gates=("top",))
    fp = mos(canvas, "p", 44.15, top - 8.0, 8.0, 0.2, 1, gates=("top",))
    op = mos(canvas, "p", 46.55, top - 8.0, 8.0, 0.2, 1, gates=("top",))
    merge_ties(canvas, [fn, on])
    merge_ties(canvas, [fp, op])
    for device in (fn, on):
        for column in device.body:
            extend(canvas, column, rail_y)
    for device in (fp, op):
        for column in device.body:
            extend(canvas, column, LOGIC.rail_dd)
    tie_gate(canvas, fn, fn.gate_top)
    canvas.rect("met1", Box(fn.body[0].left, fn.body[0].top, fn.body[0].right, top + 0.49))
    canvas.rect("met1", Box(fn.body[0].left, fn.gate_top.bottom, fn.gate_top.right, fn.gate_top.top))
    extend(canvas, fp.body[0], fp.gate_top.top)
    canvas.rect("met1", Box(on.gate_top.left, on.gate_top.bottom, fp.gate_top.right, fp.gate_top.top))
    low_y = top + 0.9
    extend(canvas, op.gate_top, low_y + 0.16)
    via1(canvas, center_x(op.gate_top), low_y)
    extend(canvas, fn.body[0], low_y + 0.16)
    via1(canvas, center_x(fn.body[0]), low_y)
    hwire(canvas, "met2", low_y, center_x(fn.body[0]), center_x(op.gate_top), 0.3, extended=True)

    cm_y, vref_cm_y = top - 2.0, top - 6.0
    for device in (fn, on, fp, op):
        via1(canvas, center_x(device.sd[0]), vref_cm_y)
        via1(canvas, center_x(device.sd[1]), cm_y)
    hwire(canvas, "met2", vref_cm_y, center_x(fn.sd[0]), center_x(op.sd[0]), 0.3, extended=True)
    via1(canvas, center_x(cm.sd[1]), cm_y)
    hwire(canvas, "met2", cm_y, center_x(cm.sd[1]), center_x(op.sd[1]), 0.3, extended=True)
    vref_cm_x = 41.57
    via2(canvas, vref_cm_x, vref_cm_y)
    canvas.rect("met3", Box(vref_cm_x - 0.25, 0.0, vref_cm_x + 0.25, vref_cm_y + 0.15))
    pins["vref_cm"] = edge_pin(vref_cm_x)
    return plates, pins


# sampling capacitors: dummy, csp, csn, dummy, mirrored about the axis

def draw_capacitors(canvas, plates):
    # The gates are on the top plates, which the bottom plates screen from the substrate. The contact strips
    # face inward, so the driven plates and not the other gate lie beside each top plate.
    dummy_left = devices.mim(canvas, AXIS - 18.0, CAP_BOTTOM, 7.0, 7.0, mirrored=True)
    sample_p = devices.mim(canvas, AXIS - 9.46, CAP_BOTTOM, 7.0, 7.0)
    sample_n = devices.mim(canvas, AXIS + 2.46, CAP_BOTTOM, 7.0, 7.0, mirrored=True)
    dummy_right = devices.mim(canvas, AXIS + 11.0, CAP_BOTTOM, 7.0, 7.0)

    # plates from the switches up to the bottom plates
    for (x, y), unit in ((plates["plate_p"], sample_p), (plates["plate_n"], sample_n)):
        via1(canvas, x, y)
        via2(canvas, x, y)
        canvas.rect("met3", Box(x - 0.3, y - 0.165, x + 0.3, unit.bottom.bottom + 0.5))

    # dummies: both plates on vssa, out to the spines
    low = dummy_left.top.bottom
    canvas.rect("met4", Box(dummy_left.bottom_m4.left, low, dummy_left.top.left + 0.5, low + 1.0))
    canvas.rect("met4", Box(dummy_right.top.right - 0.5, low, dummy_right.bottom_m4.right, low + 1.0))
    canvas.rect("met4", Box(LEFT_VSSA - 1.0, 30.0, dummy_left.bottom_m4.right, 31.0))
    canvas.rect("met4", Box(dummy_right.bottom_m4.left, 30.0, RIGHT_VSSA + 1.0, 31.0))
    return sample_p, sample_n


# preamplifier pair, auto-zero switches, gate and output tracks

def draw_pair(canvas, sample_p, sample_n):
    y0 = PAIR_BOTTOM
    # the tail track runs between the two outputs and screens one from the other
    vssa_y, out_p_y, tail_y, out_n_y, vdda_y = y0 + 0.35, y0 + 0.95, y0 + 1.6, y0 + 2.25, y0 + 3.4
    gate_p_y, gate_n_y = y0 - 2.0, y0 - 1.0

    names = ["dummy", "p", "n", "n", "p", "dummy"]
    units = []
    for index, name in enumerate(names):
        x = AXIS + (index - 2.5) * 2.7 - (0.29 + PAIR_L / 2)
        units.append((name, mos(canvas, "n", x, y0, PAIR_W, PAIR_L, 1, gates=("bottom",))))
    merge_ties(canvas, [unit for _, unit in units])

    # The auto-zero switches end the gate tracks below the pair, so the floating gates run past nothing but
    # the pair. The p gates spread two pitches wider than the n gates, so the n switch stands one pitch further
    # out than the mirror image of the p switch, and the two tracks are equally long.
    switch_x = AXIS - 7.7
    switch_p = mos(canvas, "p", switch_x, gate_p_y - 0.25, 0.5, 0.2, 1, gates=("top",))
    switch_n = mos(canvas, "p", 2 * AXIS - switch_x - switch_p.diff.width + 2.7, gate_n_y - 0.25, 0.5, 0.2, 1,
                   gates=("top",))

    for index, (name, unit) in enumerate(units):
        for column in unit.body:
            via1(canvas, center_x(column), vssa_y)
        strap = unit.gate_bottom
        if name == "dummy":
            via1(canvas, center_x(unit.sd[0]), vssa_y)
            via1(canvas, center_x(unit.sd[1]), vssa_y)
            tie_gate(canvas, unit, strap)
            continue
        drain, source = unit.sd[DRAIN_SIDE[index]], unit.sd[1 - DRAIN_SIDE[index]]
        via1(canvas, center_x(drain), out_p_y if name == "p" else out_n_y)
        via1(canvas, center_x(source), tail_y)
        gate_y = gate_p_y if name == "p" else gate_n_y
        extend(canvas, strap, gate_y - 0.16)
        via1(canvas, center_x(strap), gate_y)

    # auto-zero switches: gate side inward on its track; the output side steps outward and rises on met3, so
    # the output does not run beside the gate (that coupling sees the preamplifier's gain)
    gate_p_x, gate_n_x = center_x(switch_p.sd[1]), center_x(switch_n.sd[0])
    via1(canvas, gate_p_x, gate_p_y)
    via1(canvas, gate_n_x, gate_n_y)
    out_p_x, out_n_x = center_x(switch_p.sd[0]) - 0.9, center_x(switch_n.sd[1]) + 0.9
    rise = out_n_y - gate_p_y
    for column, x, y in ((switch_p.sd[0], out_p_x, gate_p_y), (switch_n.sd[1], out_n_x, gate_n_y)):
        via1(canvas, center_x(column), y)
        hwire(canvas, "met2", y, center_x(column), x, 0.3, extended=True)
        via2(canvas, x, y)
        vwire(canvas, "met3", x, y, y + rise, 0.3, extended=True)
    via2(canvas, out_p_x, out_p_y)
    via2(canvas, out_n_x, out_n_y)

    # wells on vdda through the outer ties; the inner ties share their wells
    for column in (switch_p.body[0], switch_n.body[1]):
        extend(canvas, column, vdda_y + 0.16)
        via1(canvas, center_x(column), vdda_y)

    # hold from its lanes on both sides
    for device, lane_x in ((switch_p, HOLD_LEFT_X), (switch_n, HOLD_RIGHT_X)):
        strap = device.gate_top
        hold_y = (strap.bottom + strap.top) / 2
        via1(canvas, center_x(strap), hold_y)
        hwire(canvas, "met2", hold_y, center_x(strap), lane_x, 0.3, extended=True)
        lane(canvas, lane_x, LOGIC_ABOVE[0], hold_y)

    # tracks
    hwire(canvas, "met2", gate_p_y, gate_p_x, center_x(units[4][1].gate_bottom), 0.2, extended=True)
    hwire(canvas, "met2", gate_n_y, center_x(units[2][1].gate_bottom), gate_n_x, 0.2, extended=True)
    hwire(canvas, "met2", tail_y, out_p_x, out_n_x, 0.3, extended=True)
    # vssa and vdda run on to the latch beside the outputs, so each output has one supply track alongside
    hwire(canvas, "met2", vssa_y, LEFT_VSSA, RIGHT_VSSA, 0.3, extended=True)
    hwire(canvas, "met2", vdda_y, LEFT_VDDA, RIGHT_VDDA, 0.3, extended=True)
    for x in (LEFT_VSSA, RIGHT_VSSA):
        via_at(canvas, x, vssa_y, "met2", "met4")
    for x in (LEFT_VDDA, RIGHT_VDDA):
        via_at(canvas, x, vdda_y, "met2", "met4")
    out_end = LATCH_AXIS + 4.3
    hwire(canvas, "met2", out_p_y, out_p_x, out_end, 0.3, extended=True)
    hwire(canvas, "met2", out_n_y, out_p_x, out_end, 0.3, extended=True)

    # gates down to the capacitor top plates
    for unit, x, y in ((sample_p, AXIS - 5.0, gate_p_y), (sample_n, AXIS + 5.0, gate_n_y)):
        via_at(canvas, x, y, "met2", "met4")
        canvas.rect("met4", Box(x - 0.2, unit.top.top - 0.5, x + 0.2, y))

    return {"tail": (AXIS, tail_y), "out_p_y": out_p_y, "out_n_y": out_n_y, "vssa_y": vssa_y}


# tail, mirror and bias switches

def draw_tail(canvas, pair):
    y = TAIL_BOTTOM
    vssa_y, tail_y, bias_top_y, tail_gate_y, enable_y = y + 0.5, y + 1.2, y + 2.5, y + 3.75, y + 4.8
    vdda_y = PAIR_BOTTOM + 3.4

    tail_left = mos(canvas, "n", 19.495, y, 4.0, 1.0, 4, gates=("top",))
    mirror = mos(canvas, "n", AXIS - 1.435, y, 4.0, 1.0, 2, gates=("top",))
    tail_right = mos(canvas, "n", 31.055, y, 4.0, 1.0, 4, gates=("top",))
    merge_ties(canvas, [tail_left, mirror, tail_right])
    pull_down = mos(canvas, "n", 12.0, y + 3.5, 0.5, 0.15, 1, gates=("top",))
    enable = mos(canvas, "p", 15.45, y + 1.0, 3.0, 0.2, 1, gates=("top",))

    for device in (tail_left, tail_right):
        for index, column in enumerate(device.sd):
            via1(canvas, center_x(column), tail_y if index % 2 else vssa_y)
    for index in (0, 2):
        via1(canvas, center_x(mirror.sd[index]), vssa_y)
    via1(canvas, center_x(mirror.sd[1]), tail_gate_y)
    for device in (tail_left, mirror, tail_right):
        for column in device.body:
            via1(canvas, center_x(column), vssa_y)
    canvas.rect("met1", Box(tail_left.gate_top.left, tail_left.gate_top.bottom, tail_right.gate_top.right,
                            tail_left.gate_top.top))
    strap_x = AXIS - 0.6
    canvas.rect("met1", Box(strap_x - 0.13, mirror.gate_top.bottom, strap_x + 0.13, enable_y + 0.16))
    via1(canvas, strap_x, enable_y)
    vwire(canvas, "met2", strap_x, enable_y, tail_gate_y, 0.26, extended=True)

    # bias switches: pull-down of tail_gate and the resistor's supply, both on enable_b
    extend(canvas, pull_down.sd[0], vssa_y - 0.16)
    via1(canvas, center_x(pull_down.sd[0]), vssa_y)
    for column in pull_down.body:
        extend(canvas, column, vssa_y - 0.16)
        via1(canvas, center_x(column), vssa_y)
    via1(canvas, center_x(pull_down.sd[1]), tail_gate_y)
    for column in [enable.sd[0]] + enable.body:
        extend(canvas, column, vdda_y - 0.16)
        via1(canvas, center_x(column), vdda_y)
    canvas.rect("met1", Box(pull_down.gate_top.left, pull_down.gate_top.bottom, enable.gate_top.right,
                            pull_down.gate_top.top))
    extend(canvas, pull_down.gate_top, enable_y + 0.16)
    via1(canvas, center_x(pull_down.gate_top), enable_y)
    hwire(canvas, "met2", enable_y, ENABLE_X, center_x(pull_down.gate_top), 0.3, extended=True)
    lane(canvas, ENABLE_X, LOGIC.nmos_top - 0.2, enable_y)
    via1(canvas, center_x(enable.sd[1]), bias_top_y)
    hwire(canvas, "met2", bias_top_y, BIAS_TOP_X, center_x(enable.sd[1]), 0.3, extended=True)

    # tracks
    hwire(canvas, "met2", vssa_y, LEFT_VSSA, center_x(tail_right.body[1]), 0.3, extended=True)
    via_at(canvas, LEFT_VSSA, vssa_y, "met2", "met4")
    hwire(canvas, "met2", tail_y, center_x(tail_left.sd[1]), center_x(tail_right.sd[3]), 0.3, extended=True)
    lane(canvas, pair["tail"][0], pair["tail"][1], tail_y)
    tail_gate_x = 49.2
    hwire(canvas, "met2", tail_gate_y, center_x(pull_down.sd[1]), tail_gate_x, 0.3, extended=True)
    return {"vssa_y": vssa_y, "bias_top_y": bias_top_y, "tail_gate": (tail_gate_x, tail_gate_y)}


# loads and the bias resistor

def draw_resistors(canvas, pair, tail):
    # the output ends sit well right of the hold turn beside the right auto-zero switch
    x0 = 16.1
    rows = [devices.res_high_po(canvas, x0, y, 1.0, 27.0, vertical=False) for y in LOAD_ROWS]
    dummy_low, load_n, load_p, dummy_high = rows
    head_left, head_right = x0 - 1.0, x0 + 28.0

    # supply ends of the loads, down from the top bar
    left_x = head_left - 0.5
    canvas.rect("met1", Box(left_x - 0.2, LOAD_ROWS[1] + 0.5, left_x + 0.2, LOAD_ROWS[2] + 0.5))
    middle = (LOAD_ROWS[1] + LOAD_ROWS[2]) / 2 + 0.5
    via_at(canvas, left_x, middle, "met1", "met4")
    canvas.rect("met4", Box(left_x - 0.5, middle - 0.3, left_x + 0.5, HEIGHT - 1.0))

    # outputs down to the pair's tracks, equal lengths
    top = LOAD_ROWS[2] + 0.5
    for resistor, x, track_y in ((load_p, head_right + 0.7, pair["out_p_y"]),
                                 (load_n, head_right - 0.7, pair["out_n_y"])):
        y = resistor.ends[1].center[1]
        via12(canvas, x, y)
        via2(canvas, x, track_y)
        vwire(canvas, "met3", x, top, pair["out_p_y"], 0.3, extended=True)

    # dummies: both ends on vssa
    vssa_x = head_left + 0.5
    for resistor in (dummy_low, dummy_high):
        y = resistor.ends[0].center[1]
        via12(canvas, vssa_x, y)
        via1(canvas, head_right, y)
        hwire(canvas, "met2", y, vssa_x, head_right, 0.26, extended=True)
    lane(canvas, vssa_x, dummy_high.ends[0].center[1], tail["vssa_y"])

    # bias resistor: enable switch on the left, tail_gate on the right
    devices.res_high_po(canvas, 2.9, BIAS_RESISTOR_Y, 0.35, 46.0, vertical=False)
    y = BIAS_RESISTOR_Y + 0.175
    via_at(canvas, BIAS_TOP_X, y, "met1", "met3", 0.2)
    lane(canvas, BIAS_TOP_X, tail["bias_top_y"], y)
    x, tail_gate_y = tail["tail_gate"]
    via_at(canvas, x, y, "met1", "met3", 0.2)
    lane(canvas, x, tail_gate_y, y)


# StrongARM latch, mirrored about its own axis

def draw_latch(canvas, pair):
    axis = LATCH_AXIS
    fire_y, tail_vssa_y = 35.3, pair["vssa_y"]
    input_y = 41.4
    # latch_tail runs midway between the node tracks, and each node track is as far from its supply track
    # (vdda below, vssa above) as the other
    node_2_y, latch_tail_y, node_1_y, vssa_y = input_y + 0.45, input_y + 1.35, input_y + 2.25, input_y + 2.9
    cross_bottom, cross_vssa_y = 45.5, 45.8
    top_bottom = 49.5
    gap_low, gap_high = 48.1, 48.9
    vdda_link_y, drain_y, fire_top_y, rail_y = top_bottom + 0.27, top_bottom + 0.89, 52.3, 53.0

    # tail
    tail = mos(canvas, "n", axis - 0.585, 36.4, 2.0, 0.15, 2, gates=("bottom",))
    for column in [tail.sd[0], tail.sd[2]] + tail.body:
        via1(canvas, center_x(column), tail_vssa_y)
    # the lane runs on past latch_tail, so it crosses both node tracks
    via12(canvas, axis, 37.3)
    via2(canvas, axis, latch_tail_y)
    vwire(canvas, "met3", axis, 37.3, node_1_y, 0.3, extended=True)
    extend(canvas, tail.gate_bottom, fire_y - 0.16)
    via1(canvas, axis, fire_y)
    # fire comes in under the latch and rises in two lanes mirrored about its axis, since any coupling
    # from fire that one side sees more than the other shows up as offset
    fire_lanes = (axis - 8.4, axis + 8.4)
    hwire(canvas, "met2", fire_y, FIRE_X, fire_lanes[1], 0.3, extended=True)
    lane(canvas, FIRE_X, LOGIC_ABOVE[3], fire_y)
    for lane_x in fire_lanes:
        lane(canvas, lane_x, fire_y, fire_top_y)

    # input pair: dummy, xlinp, xlinn, xlinn, xlinp, dummy
    names = ["dummy", "p", "n", "n", "p", "dummy"]
    units = []
    for index, name in enumerate(names):
        x = axis + (index - 2.5) * 2.7 - 0.54
        units.append((name, mos(canvas, "n", x, input_y, 2.0, 0.5, 1, gates=("bottom",))))
    merge_ties(canvas, [unit for _, unit in units])
    for index, (name, unit) in enumerate(units):
        supplies = unit.body + ([unit.sd[0], unit.sd[1]] if name == "dummy" else [])
        for column in supplies:
            extend(canvas, column, vssa_y + 0.16)
            via1(canvas, center_x(column), vssa_y)
        if name == "dummy":
            tie_gate(canvas, unit, unit.gate_bottom)
            continue
        node_y = node_1_y if name == "p" else node_2_y
        drain, source = unit.sd[DRAIN_SIDE[index]], unit.sd[1 - DRAIN_SIDE[index]]
        for column in (drain, source):
            extend(canvas, column, node_1_y + 0.16)
        via1(canvas, center_x(drain), node_y)
        via1(canvas, center_x(source), latch_tail_y)
        extend(canvas, unit.gate_bottom, pair["out_p_y"] - 0.16)
        via1(canvas, center_x(unit.gate_bottom), pair["out_n_y"] if name == "p" else pair["out_p_y"])
    hwire(canvas, "met2", vssa_y, center_x(units[0][1].body[0]), RIGHT_VSSA, 0.3, extended=True)
    via_at(canvas, RIGHT_VSSA, vssa_y, "met2", "met4")
    hwire(canvas, "met2", latch_tail_y, center_x(units[1][1].sd[0]), center_x(units[4][1].sd[1]), 0.3, extended=True)

    # cross-coupled inverters
    n_left = mos(canvas, "n", axis - 2.0, cross_bottom, 2.0, 0.15, 1, gates=("top",))
    n_right = mos(canvas, "n", axis + 1.27, cross_bottom, 2.0, 0.15, 1, gates=("top",))
    p_left = mos(canvas, "p", axis - 2.0, top_bottom, 2.0, 0.15, 1, gates=("bottom",))
    p_right = mos(canvas, "p", axis + 1.27, top_bottom, 2.0, 0.15, 1, gates=("bottom",))
    for device in (n_left, n_right):
        for column in device.body:
            via1(canvas, center_x(column), cross_vssa_y)
    hwire(canvas, "met2", cross_vssa_y, center_x(n_left.body[0]), RIGHT_VSSA, 0.3, extended=True)
    via_at(canvas, RIGHT_VSSA, cross_vssa_y, "met2", "met4")
    for column, y in ((n_left.sd[0], node_1_y), (n_right.sd[1], node_2_y)):
        x = center_x(column)
        via12(canvas, x, cross_bottom + 1.1)
        vwire(canvas, "met3", x, cross_bottom + 1.1, node_2_y, 0.3, extended=True)
        via2(canvas, x, y)

    outputs = []
    for n, p, index in ((n_left, p_left, 1), (n_right, p_right, 0)):
        canvas.rect("met1", Box(n.gate_top.left, n.gate_top.bottom, p.gate_bottom.right, p.gate_bottom.top))
        x = center_x(n.sd[index])
        via1(canvas, x, cross_bottom + 1.8)
        via1(canvas, x, top_bottom + 0.2)
        vwire(canvas, "met2", x, cross_bottom + 1.8, top_bottom + 0.2, 0.26, extended=True)
        outputs.append(x)
    # both inputs sit at mid-gap, equally far from the node and supply columns, and the crossing jogs on met3
    middle = (gap_low + gap_high) / 2
    left_pad = (n_left.gate_top.left - 0.35, middle)
    right_pad = (n_right.gate_top.right + 0.35, middle)
    canvas.rect("met1", Box(left_pad[0] - 0.13, middle - 0.16, n_left.gate_top.left + 0.1, middle + 0.16))
    canvas.rect("met1", Box(n_right.gate_top.right - 0.1, middle - 0.16, right_pad[0] + 0.13, middle + 0.16))
    for pad in (left_pad, right_pad):
        via12(canvas, *pad)
    via2(canvas, outputs[0], gap_high)
    via2(canvas, outputs[1], gap_low)
    hwire(canvas, "met3", gap_high, outputs[0], right_pad[0], 0.33, extended=True)
    vwire(canvas, "met3", right_pad[0], middle, gap_high, 0.33, extended=True)
    hwire(canvas, "met3", gap_low, left_pad[0], outputs[1], 0.33, extended=True)
    vwire(canvas, "met3", left_pad[0], gap_low, middle, 0.33, extended=True)

    # reset switches, gates on top
    resets = [mos(canvas, "p", axis + offset, top_bottom, 1.0, 0.15, 1, gates=("top",))
              for offset in (-6.8, -4.4, 3.67, 6.07)]
    far_left, near_left, near_right, far_right = resets
    merge_ties(canvas, [far_left, near_left, p_left, p_right, near_right, far_right])
    for device, supply, tie, drain in ((far_left, 0, 0, 1), (near_left, 0, 0, 1), (near_right, 1, 1, 0),
                                       (far_right, 1, 1, 0)):
        via1(canvas, center_x(device.sd[supply]), vdda_link_y)
        via1(canvas, center_x(device.body[tie]), vdda_link_y)
        hwire(canvas, "met2", vdda_link_y, center_x(device.sd[supply]), center_x(device.body[tie]), 0.26, extended=True)
        via1(canvas, center_x(device.sd[drain]), drain_y)
        extend(canvas, device.gate_top, fire_top_y + 0.16)
        via1(canvas, center_x(device.gate_top), fire_top_y)
        for column in device.body:
            extend(canvas, column, rail_y)
    hwire(canvas, "met2", fire_top_y, fire_lanes[0], fire_lanes[1], 0.3, extended=True)

    # latch outputs come down between the input pair's outer units and dummies, then step out to the buffers
    # on met3, since a via pair for a 0.6 um step would stand closer than the met3 spacing
    jog_y = 33.6
    for sign, x_out in ((-1, outputs[0]), (1, outputs[1])):
        via1(canvas, x_out, drain_y)
        lane_x, buffer_x = axis + sign * 5.4, axis + sign * BUFFER_OFFSET
        hwire(canvas, "met2", drain_y, lane_x, x_out, 0.26, extended=True)
        via2(canvas, lane_x, drain_y)
        vwire(canvas, "met3", lane_x, drain_y, jog_y, 0.3, extended=True)
        hwire(canvas, "met3", jog_y, lane_x, buffer_x, 0.3, extended=True)
        vwire(canvas, "met3", buffer_x, jog_y, OUTPUT.middle, 0.3, extended=True)
        via2(canvas, buffer_x, OUTPUT.middle)

    # internal nodes to the reset switches
    for device, index, y in ((far_left, 1, node_1_y), (far_right, 0, node_2_y)):
        x = center_x(device.sd[index])
        via2(canvas, x, drain_y)
        vwire(canvas, "met3", x, drain_y, node_2_y, 0.3, extended=True)
        via2(canvas, x, y)
    hwire(canvas, "met2", node_1_y, center_x(far_left.sd[1]), center_x(units[4][1].sd[0]), 0.3, extended=True)
    # node_2 collects from the inner units, so its track is lengthened on the left until its extracted
    # capacitance matches node_1's
    hwire(canvas, "met2", node_2_y, 2 * axis - center_x(units[4][1].sd[0]) + 0.5, center_x(far_right.sd[0]), 0.3,
          extended=True)

    # supply
    for device in (p_left, p_right):
        for column in device.body:
            extend(canvas, column, rail_y)
    extend(canvas, p_left.sd[0], rail_y)
    extend(canvas, p_right.sd[1], rail_y)
    rail(canvas, rail_y, far_left.body[0].left, far_right.body[1].right)
    for x in (center_x(near_left.body[0]), center_x(near_right.body[1])):
        via_at(canvas, x, rail_y, "met1", "met4")
        canvas.rect("met4", Box(x - 0.5, rail_y - 0.3, x + 0.5, HEIGHT - 1.0))


# set-reset latch and output gate

def draw_output(canvas, nets):
    row = OUTPUT
    x = OUTPUT_X
    cmp_y, cmp_b_y = OUTPUT_BELOW
    state_y, state_b_y = OUTPUT_ABOVE

    out_b, out_a = nand2(canvas, row, x[0])
    clear = inverter(canvas, row, x[2], 1.0, 2.4)
    sr1 = nor(canvas, row, x[3], 3)
    drive = inverter(canvas, row, x[6], 1.0, 2.4)
    setting = inverter(canvas, row, x[7], 1.0, 2.4)
    sr2 = nor(canvas, row, x[8], 2)
    slots = [out_b, out_a, clear, *sr1, drive, setting, *sr2]
    merge_ties(canvas, [slot.n for slot in slots])
    merge_ties(canvas, [slot.p for slot in slots])
    chain(canvas, clear, sr1[0])
    chain(canvas, setting, sr2[0])

    rail(canvas, row.rail_ss, x[0] - 1.0, x[-1] + 1.6)
    rail(canvas, row.rail_dd, x[0] - 1.0, RIGHT_VDDA + 0.3)
    via_at(canvas, RIGHT_VSSA, row.rail_ss, "met1", "met4")
    via_at(canvas, RIGHT_VDDA, row.rail_dd, "met1", "met4")

    lane(canvas, TEST_EN_X, LOGIC_BELOW[0], row.middle)
    top, bottom = row.pmos_bottom + 0.2, row.nmos_top - 0.2
    lane(canvas, sr1[-1].out_x, top, state_y)
    hwire(canvas, "met2", state_y, out_a.pad[0], sr2[1].pad[0], 0.3, extended=True)
    lane(canvas, out_a.pad[0], state_y, row.middle)
    lane(canvas, sr2[1].pad[0], state_y, row.middle)
    lane(canvas, sr2[1].out_x, top, state_b_y)
    # state_b reaches left past the latch_1 lane, so both latch outputs cross both state tracks
    hwire(canvas, "met2", state_b_y, clear.pad[0] - 0.5, sr2[1].out_x, 0.3, extended=True)
    lane(canvas, sr1[1].pad[0], state_b_y, row.middle)

    # reset from the logic row
    reset_x, reset_y = nets["reset"]
    lane(canvas, reset_x, reset_y, row.middle)

    # cmp_b under the row to the driver, cmp on to the right edge
    lane(canvas, out_a.out_x, bottom, cmp_b_y)
    hwire(canvas, "met2", cmp_b_y, out_a.out_x, drive.pad[0], 0.3, extended=True)
    lane(canvas, drive.pad[0], cmp_b_y, row.middle)
    lane(canvas, drive.out_x, bottom, cmp_y)
    hwire(canvas, "met2", cmp_y, drive.out_x, WIDTH - 0.15, 0.3, extended=True)
    return canvas.rect("met2", Box(WIDTH - 1.0, cmp_y - 0.25, WIDTH, cmp_y + 0.25))


def draw(layout):
    cell = layout.create_cell("comparator")
    canvas = devices.Canvas(layout, cell)

    nets = draw_logic(canvas)
    draw_fire_delay(canvas)
    plates, pins = draw_switches(canvas, nets)
    sample_p, sample_n = draw_capacitors(canvas, plates)
    pair = draw_pair(canvas, sample_p, sample_n)
    tail = draw_tail(canvas, pair)
    draw_resistors(canvas, pair, tail)
    draw_latch(canvas, pair)
    cmp_pin = draw_output(canvas, nets)

    # supplies
    vssa = canvas.rect("met4", Box(0.0, 0.0, WIDTH, 2.0))
    vdda = canvas.rect("met4", Box(0.0, HEIGHT - 2.0, WIDTH, HEIGHT))
    canvas.rect("met4", Box(LEFT_VDDA - 1.0, LOGIC.rail_dd - 0.5, LEFT_VDDA + 1.0, HEIGHT))
    canvas.rect("met4", Box(LEFT_VSSA - 1.0, 0.0, LEFT_VSSA + 1.0, 58.0))
    canvas.rect("met4", Box(RIGHT_VSSA - 1.0, 0.0, RIGHT_VSSA + 1.0, 55.0))
    canvas.rect("met4", Box(RIGHT_VDDA - 1.0, LOGIC.rail_dd - 0.5, RIGHT_VDDA + 1.0, HEIGHT))

    pins = {
        "vdet": [("met2", pins["vdet"])],
        "vrep": [("met2", pins["vrep"])],
        "vref": [("met3", pins["vref"])],
        "vref_cm": [("met3", pins["vref_cm"])],
        "strobe": [("met3", nets["strobe"])],
        "test_en": [("met3", nets["test_en"])],
        "det_clear": [("met3", nets["det_clear"])],
        "cmp": [("met2", cmp_pin)],
        "vdda": [("met4", vdda)],
        "vssa": [("met4", vssa)],
    }
    return Block(cell, pins)
