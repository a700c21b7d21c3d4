"""Bias: constant-gm replica loop, error amplifier, start-up, power-down switches and the vbias capacitor."""

import devices
import lna
from devices import Block, Box, center_x, extend, hwire, lane, rect, strip, tie, via1, via2, via_at, vwire

WIDTH = 99.5
HEIGHT = 40.8

# pins on the top edge, under the amplifier's own
VBIAS_X = (0.5, 1.3)
VCAS_X = (34.5, 35.3)
PDN_X = 62.5

# rows
RAIL = (0.6, 1.4)       # vssa on met1, under the vssa bar
VBIAS_Y = (2.6, 3.09)   # vbias strip on met2, under the replica's gates
Y_MIRROR = 4.0
Y_PAIR = 11.0
Y_FOLLOWER = 17.3
Y_LOWER = 3.4           # replica of M1
Y_UPPER = 11.4          # replica of M2, one unit row above
Y_SINK = (24.0, 26.2)
Y_TAIL = 28.6
FEED_Y = (30.0, 30.6)
Y_SWITCH = 32.5
CLUSTER_TOP = 10.5      # start-up and clamps, top aligned
FEED_BRANCH = 7.5       # feed to the injector, off the loads' lane

X_MIRROR = 4.0
X_PAIR = 3.5
X_FOLLOWER = 4.92
X_REPLICA = 22.0
X_DEGEN = 44.7
X_LOADS = 45.0
X_CLUSTER = 51.9
X_CAP = 65.5

# a unit's ties are shared with the next one when it starts this far past the unit's diffusion
TIE_PITCH = 0.94


# devices

def row(canvas, kind, x, y, units, gates, top_aligned=False):
    """MOS units side by side, each tie shared with the next unit. units: (w, l, nf) each."""
    placed = []
    for index, (w, l, nf) in enumerate(units):
        bottom = y - w if top_aligned else y
        unit = devices.mos(canvas, kind, x, bottom, w, l, nf, gates=gates)
        placed.append(unit)
        # Ties of unequal height would overlap with their contacts out of line, so they stand apart with the
        # implant filled between them.
        following = units[index + 1][0] if index + 1 < len(units) else w
        x = unit.diff.right + (TIE_PITCH if following == w else TIE_PITCH + 0.74)
        if following != w:
            low = y - min(w, following) if top_aligned else y
            implant = "psdm" if kind == "n" else "nsdm"
            rect(canvas, implant, unit.diff.right + 0.7, low - 0.125, x - 0.7, low + min(w, following) + 0.125)
    return placed


def abutted(canvas, kind, x, y, w, l, units):
    """MOS units in one diffusion, each sharing its end column with the next. units: (nf, gate side) each."""
    pitch = l + 0.29
    placed = []
    for nf, side in units:
        placed.append(devices.mos(canvas, kind, x, y, w, l, nf, gates=(side,), taps=False))
        x += nf * pitch
    return placed


def dummy_plate(canvas, unit, bottom, top):
    """Ties every terminal of a dummy together with one met1 plate from tie to tie."""
    return rect(canvas, "met1", unit.body[0].left, bottom, unit.body[1].right, top)


def draw(layout):
    cell = layout.create_cell("bias")
    canvas = devices.Canvas(layout, cell)
    replica = draw_replica(canvas)
    amplifier = draw_amplifier(canvas)
    followers = draw_followers(canvas, amplifier)
    loads = draw_loads(canvas, replica, followers)
    switches = draw_switches(canvas, followers)
    draw_cluster(canvas, switches, loads)
    draw_capacitor(canvas)
    supplies = draw_supplies(canvas)

    pins = {
        "vbias": [("met2", Box(VBIAS_X[0], HEIGHT - 1.0, VBIAS_X[1], HEIGHT))],
        "vcas": [("met3", Box(VCAS_X[0], HEIGHT - 1.0, VCAS_X[1], HEIGHT))],
        "pdn": [("met3", Box(PDN_X - 0.25, 0, PDN_X + 0.25, 1.0))],
        "vdda": [("met4", supplies["vdda"])],
        "vssa": [("met4", supplies["vssa"])],
    }
    return Block(cell, pins)


def draw_replica(canvas):
    """One tenth of M1 and M2 (unit a) and four times that (units b): dummy, b, b, a, b, b, dummy, in two rows."""
    # M1's and M2's own finger widths, four fingers a unit
    lower = row(canvas, "n", X_REPLICA, Y_LOWER, [(lna.M1_FINGER_WIDTH, lna.M1_LENGTH, 4)] * 7, ("bottom",))
    upper = row(canvas, "n", X_REPLICA, Y_UPPER, [(lna.M2_FINGER_WIDTH, lna.M1_LENGTH, 4)] * 7, ("top",))
    b_units = [1, 2, 4, 5]
    a_unit = 3
    upper_top = upper[0].diff.top

    # dummies: every terminal on vssa, down to the rail
    for index in (0, 6):
        dummy_plate(canvas, lower[index], RAIL[0], upper[index].gate_top.top)
        dummy_plate(canvas, upper[index], RAIL[0], upper[index].gate_top.top)

    # shared ties, from the top row down to the rail
    for unit in lower[1:6]:
        for column in unit.body:
            rect(canvas, "met1", column.left, RAIL[0], column.right, upper_top + 0.05)

    # vbias: the lower gates, on a met2 strip that runs to the amplifier and the capacitor
    strip(canvas, [lower[k].gate_bottom for k in range(1, 6)], VBIAS_Y[0], VBIAS_Y[1])

    # sources of the lower row: b on degen, a on vssa through its ties
    for k in b_units:
        bar = lower[k].join(canvas, lower[k].sd[0::2], Y_LOWER + 0.3, Y_LOWER + 2.3)
        devices.cut_array(canvas, "via2", Box(bar.left + 0.3, Y_LOWER + 1.0, bar.right - 0.3, Y_LOWER + 1.6), 0.2, 0.2)
    lower[a_unit].join(canvas, lower[a_unit].sd[0::2] + lower[a_unit].body, Y_LOWER + 0.3, Y_LOWER + 2.3)
    degen = rect(canvas, "met3", lower[1].diff.left - 0.1, Y_LOWER + 0.9, X_DEGEN + 5.4, Y_LOWER + 1.7)

    # sa and sb: lower drains to upper sources, one met2 plate a unit; the b plates joined on met3
    for k in b_units + [a_unit]:
        lower[k].join(canvas, lower[k].sd[1::2], Y_LOWER + 3.0, Y_LOWER + 6.9)
        upper[k].join(canvas, upper[k].sd[0::2], Y_UPPER + 0.05, Y_UPPER + 1.8)
        rect(canvas, "met2", upper[k].sd[0].left - 0.03, Y_LOWER + 3.0, upper[k].sd[4].right + 0.03, Y_UPPER + 1.8)
    for k in b_units:
        x = center_x(lower[k].diff)
        devices.cut_array(canvas, "via2", Box(x - 0.7, Y_LOWER + 7.15, x + 0.7, Y_LOWER + 7.85), 0.2, 0.2)
    rect(canvas, "met3", lower[1].diff.left - 0.1, Y_LOWER + 7.1, lower[5].diff.right + 0.1, Y_LOWER + 7.9)

    # xa and xb: upper drains; b on a met3 strip, a on a met2 riser up to the follower lines
    for k in b_units + [a_unit]:
        upper[k].join(canvas, upper[k].sd[1::2], Y_UPPER + 2.4, Y_UPPER + 4.4)
    for k in b_units:
        x = center_x(upper[k].diff)
        devices.cut_array(canvas, "via2", Box(x - 0.5, Y_UPPER + 2.9, x + 0.5, Y_UPPER + 3.7), 0.2, 0.2)
    rect(canvas, "met3", lower[1].diff.left - 0.1, Y_UPPER + 2.8, lower[5].diff.right + 0.1, Y_UPPER + 3.8)
    xa_x = center_x(upper[a_unit].diff)
    xb_x = center_x(upper[2].diff)

    # vcas: the upper gates on one met1 strap, up to the pin on met3
    straps = [upper[k].gate_top for k in range(1, 6)]
    vcas_strap = rect(canvas, "met1", straps[0].left, straps[0].bottom, straps[-1].right, Y_UPPER + 5.35)
    vcas_x = sum(VCAS_X) / 2
    via1(canvas, vcas_x, Y_UPPER + 5.05)
    via2(canvas, vcas_x, Y_UPPER + 5.05)
    return {"xa_x": xa_x, "xa_bottom": Y_UPPER + 2.4, "xb_x": xb_x, "xb_bottom": Y_UPPER + 3.3,
            "vcas_y": Y_UPPER + 5.05, "degen": degen, "strap": vcas_strap}


def draw_amplifier(canvas):
    """Error amplifier: the mirror row under the PMOS pair, whose well sits on tail."""
    # mirror: dummy, xna and xnb on one shared source, dummy
    mirror = row(canvas, "n", X_MIRROR, Y_MIRROR, [(4.0, 1.0, 1), (4.0, 1.0, 2), (4.0, 1.0, 1)], ("top",))
    dummy_left, pair, dummy_right = mirror
    for dummy in (dummy_left, dummy_right):
        dummy_plate(canvas, dummy, RAIL[0], dummy.gate_top.top)
    extend(canvas, pair.sd[1], RAIL[0])
    strap = pair.gate_top
    extend(canvas, pair.sd[0], strap.top)
    rect(canvas, "met1", pair.sd[0].left, strap.bottom, strap.left + 0.1, strap.top)
    mirror_bar = pair.join(canvas, [pair.sd[0]], Y_MIRROR + 0.4, Y_MIRROR + 3.6)
    vbias_bar = pair.join(canvas, [pair.sd[2]], Y_MIRROR + 0.4, Y_MIRROR + 3.6)
    rect(canvas, "met2", vbias_bar.left, VBIAS_Y[0], vbias_bar.right, vbias_bar.top)
    rect(canvas, "met2", vbias_bar.left, VBIAS_Y[0], X_REPLICA + 3.0, VBIAS_Y[1])

    # pair: dummy, a, b b, a a, b b, a, dummy in one diffusion; a (xpa) gates on top, b (xpb) below
    units = [(2, "bottom"), (2, "top"), (4, "bottom"), (4, "top"), (4, "bottom"), (2, "top"), (2, "bottom")]
    pmos = abutted(canvas, "p", X_PAIR, Y_PAIR, 4.0, 0.18, units)
    diff_right = pmos[-1].diff.right
    left_tie = tie(canvas, "p", X_PAIR - 0.64, Y_PAIR, 4.0)
    right_tie = tie(canvas, "p", diff_right + 0.3, Y_PAIR, 4.0)
    rect(canvas, "nwell", left_tie.left - 0.25, Y_PAIR - 0.3, right_tie.right + 0.25, Y_PAIR + 4.3)
    a_units, b_units = [pmos[1], pmos[3], pmos[5]], [pmos[2], pmos[4]]
    a_drains = [unit.sd[index] for unit in a_units for index in range(1, len(unit.sd), 2)]
    b_drains = [unit.sd[index] for unit in b_units for index in range(1, len(unit.sd), 2)]
    sources = pmos[0].sd + pmos[-1].sd + [column for unit in a_units + b_units for column in unit.sd[0::2]]

    # dummies: gate, drain and source on tail, like the well
    rect(canvas, "met1", left_tie.left, pmos[0].gate_bottom.bottom, pmos[0].sd[-1].right, Y_PAIR + 4.05)
    rect(canvas, "met1", pmos[-1].sd[0].left, pmos[-1].gate_bottom.bottom, right_tie.right, Y_PAIR + 4.05)

    pmos[0].join(canvas, [left_tie] + sources + [right_tie], Y_PAIR + 0.2, Y_PAIR + 1.1)
    tail_x = right_tie.right + 0.4
    rect(canvas, "met2", right_tie.right, Y_PAIR + 0.2, tail_x + 0.25, Y_PAIR + 1.1)
    pmos[0].join(canvas, a_drains, Y_PAIR + 1.5, Y_PAIR + 2.4)
    pmos[0].join(canvas, b_drains, Y_PAIR + 2.8, Y_PAIR + 3.8)
    rect(canvas, "met2", VBIAS_X[0], Y_PAIR + 2.8, b_drains[0].left, Y_PAIR + 3.8)
    rect(canvas, "met2", VBIAS_X[0], Y_PAIR + 2.8, VBIAS_X[1], HEIGHT)

    ya = strip(canvas, [unit.gate_top for unit in a_units], Y_PAIR + 4.35, Y_PAIR + 4.8)
    yb = strip(canvas, [unit.gate_bottom for unit in b_units], Y_PAIR - 0.8, Y_PAIR - 0.35)

    # mirror and vbias up from the mirror row
    lane(canvas, center_x(mirror_bar), Y_MIRROR + 2.0, Y_PAIR + 1.95)
    lane(canvas, center_x(vbias_bar), Y_MIRROR + 2.0, Y_PAIR + 3.3)
    return {"ya_top": ya.top, "yb_y": (yb.bottom + yb.top) / 2,
            "tail": (tail_x, Y_PAIR + 0.65)}


def draw_followers(canvas, amplifier):
    """Followers xsfa and xsfb between dummies, drains on feed; sinks and the tail resistor above them."""
    units = row(canvas, "n", X_FOLLOWER, Y_FOLLOWER, [(4.0, 0.5, 1)] * 4, ("top",))
    dummy_left, follower_a, follower_b, dummy_right = units
    for dummy in (dummy_left, dummy_right):
        dummy_plate(canvas, dummy, Y_FOLLOWER - 0.05, dummy.gate_top.top)
    y = Y_FOLLOWER

    # vssa: ties and dummies joined on met2, down the left spine on met4
    middle_tie = follower_a.body[1]
    for x in (dummy_left.body[1].left - 0.2, center_x(middle_tie), dummy_right.body[0].right + 0.2):
        via1(canvas, x, y + 2.3)
    hwire(canvas, "met2", y + 2.3, dummy_left.body[1].left - 0.2, dummy_right.body[0].right + 0.2, 0.5, extended=True)
    via_at(canvas, 4.75, y + 1.0, "met1", "met4", 0.6)
    rect(canvas, "met4", 3.8, 0, 5.2, y + 1.5)

    # feed on the drains
    follower_a.join(canvas, [follower_a.sd[0], follower_b.sd[0]], y + 0.3, y + 1.5)
    feed_x = 8.4

    # ya: down the column onto the pair's gate strap, and left to its sink
    ya_column = follower_a.sd[1]
    rect(canvas, "met1", ya_column.left, amplifier["ya_top"] - 0.3, ya_column.right, y)
    via1(canvas, center_x(ya_column), y + 3.2)
    hwire(canvas, "met2", y + 3.2, 4.2, center_x(ya_column), 0.3, extended=True)

    # yb: a met3 lane from the pair's lower strip up to its sink
    yb_x = center_x(follower_b.sd[1])
    via1(canvas, yb_x, y + 3.2)
    lane(canvas, yb_x, amplifier["yb_y"], y + 3.2)

    # gate lines to the replica and the loads
    a_strap, b_strap = follower_a.gate_top, follower_b.gate_top
    extend(canvas, a_strap, y + 4.85)
    extend(canvas, b_strap, y + 5.65)
    xa_y, xb_y = y + 4.55, y + 5.4
    via1(canvas, center_x(a_strap), xa_y)
    via1(canvas, center_x(b_strap), xb_y)

    # sinks: ya and yb on the left, vssa on the right
    sinks = [devices.res_high_po(canvas, 5.2, y_sink, 0.35, 40.0, vertical=False) for y_sink in Y_SINK]
    heads = [sink.ends[0] for sink in sinks]
    via1(canvas, 4.2, (heads[0].bottom + heads[0].top) / 2)
    lane(canvas, 4.2, y + 3.2, (heads[0].bottom + heads[0].top) / 2)
    yb_head_y = (heads[1].bottom + heads[1].top) / 2
    via1(canvas, 4.6, yb_head_y)
    lane(canvas, yb_x, y + 3.2, yb_head_y)
    hwire(canvas, "met2", yb_head_y, 4.6, yb_x, 0.3, extended=True)
    for sink in sinks:
        end = sink.ends[1]
        via_at(canvas, center_x(end) + 0.3, (end.bottom + end.top) / 2, "met1", "met4", 0.6)

    # tail resistor: tail on the left, feed on the right
    tail = devices.res_high_po(canvas, 15.2, Y_TAIL, 0.35, 20.0, vertical=False)
    tail_y = (tail.ends[0].bottom + tail.ends[0].top) / 2
    tail_x, tail_bottom = amplifier["tail"]
    via1(canvas, tail_x, tail_y)
    lane(canvas, tail_x, tail_bottom, tail_y)
    feed_right = center_x(tail.ends[1]) + 0.4
    via1(canvas, feed_right, tail_y)
    rect(canvas, "met2", feed_right - 0.15, tail_y, feed_right + 0.15, FEED_Y[1])
    return {"xa_y": xa_y, "xb_y": xb_y, "a_x": center_x(a_strap), "b_x": center_x(b_strap),
            "feed": (feed_x, y + 0.9)}


def draw_loads(canvas, replica, followers):
    """Loads xrloada and xrloadb between dummies; feed below, xa and xb above. Then Rdegen under them."""
    pitch = 3.3
    loads = [devices.res_high_po(canvas, X_LOADS + index * pitch, 14.0, 2.0, 6.0) for index in range(4)]
    dummy_left, load_a, load_b, dummy_right = loads

    # dummies on vssa, through the right spine on met4
    spine = rect(canvas, "met4", X_DEGEN + 0.3, 0, X_DEGEN + 2.1, Y_SINK[1] + 0.8)
    for dummy in (dummy_left, dummy_right):
        for end in dummy.ends:
            via_at(canvas, center_x(end), end.bottom + 0.5 if end.bottom > 15 else end.top - 0.5, "met1", "met4", 0.6)
    for end in (dummy_right.ends[0].top - 0.5, dummy_right.ends[1].bottom + 0.5):
        rect(canvas, "met4", spine.right - 0.5, end - 0.35, center_x(dummy_right.ends[0]) + 0.3, end + 0.35)

    # feed on the lower heads
    feed_y = 13.0
    for load in (load_a, load_b):
        via1(canvas, center_x(load.ends[0]), feed_y)
    feed_x = (load_a.ends[0].right + load_b.ends[0].left) / 2
    hwire(canvas, "met2", feed_y, center_x(load_a.ends[0]), center_x(load_b.ends[0]), 0.3, extended=True)
    lane(canvas, feed_x, FEED_BRANCH, sum(FEED_Y) / 2)
    via2(canvas, feed_x, feed_y)

    # xa and xb on the upper heads, lines back to the followers
    xa_y, xb_y = followers["xa_y"], followers["xb_y"]
    via1(canvas, center_x(load_a.ends[1]), xa_y)
    rect(canvas, "met1", load_b.ends[1].left, load_b.ends[1].top - 0.3, load_b.ends[1].right, xb_y + 0.25)
    via1(canvas, center_x(load_b.ends[1]), xb_y)
    hwire(canvas, "met2", xa_y, followers["a_x"], center_x(load_a.ends[1]), 0.4, extended=True)
    hwire(canvas, "met2", xb_y, followers["b_x"], center_x(load_b.ends[1]), 0.4, extended=True)
    rect(canvas, "met2", replica["xa_x"] - 0.3, replica["xa_bottom"], replica["xa_x"] + 0.3, xa_y)
    via2(canvas, replica["xb_x"], xb_y)
    vwire(canvas, "met3", replica["xb_x"], replica["xb_bottom"], xb_y, 0.3, extended=True)

    # Rdegen: degen below, vssa above
    degen = devices.res_high_po(canvas, X_DEGEN, Y_LOWER + 2.1, 5.73, 2.05)
    low, high = degen.ends
    devices.via(canvas, Box(low.left + 0.2, low.bottom + 0.3, low.right - 0.2, low.top - 0.3), "met1", "met3")
    devices.via(canvas, Box(high.left + 0.2, high.bottom + 0.3, spine.right - 0.3, high.top - 0.3), "met1", "met4")
    return {"feed_x": feed_x}


def draw_switches(canvas, followers):
    """xpsw, xpcas and xpkick in one well under the vdda bar, gates on the pdn strip."""
    y = Y_SWITCH
    switch = devices.mos(canvas, "p", 5.0, y, 5.0, 0.5, 32, gates=("bottom",))
    cascode = devices.mos(canvas, "p", 33.965, y, 1.0, 0.5, 1, gates=("bottom",))
    kick = devices.mos(canvas, "p", 37.5, y, 0.42, 16.0, 1, gates=("bottom",))
    rect(canvas, "nwell", switch.body[0].left - 0.25, y - 0.25, kick.body[1].right + 0.25, y + 5.25)

    # pdn strip under the gates, down the pdn lane to the pin
    pdn = strip(canvas, [switch.gate_bottom, cascode.gate_bottom, kick.gate_bottom], y - 0.8, y - 0.35)
    rect(canvas, "met2", pdn.right - 0.1, y - 0.8, PDN_X + 0.25, y - 0.35)
    via2(canvas, PDN_X, y - 0.575)
    rect(canvas, "met3", PDN_X - 0.25, 0, PDN_X + 0.25, y - 0.4)

    # sources and ties up to the vdda rail
    rail_y = (y + 5.4, y + 6.2)
    for column in switch.sd[0::2] + switch.body + [cascode.sd[0], kick.sd[0]] + cascode.body + kick.body:
        extend(canvas, column, rail_y[0] + 0.1)
    rect(canvas, "met1", switch.body[0].left, rail_y[0], kick.body[1].right, rail_y[1])

    # feed: the switch drains down to the feed line, and on to the followers and the tail resistor
    switch.join(canvas, switch.sd[1::2], y + 0.3, y + 1.8)
    rect(canvas, "met2", 8.1, FEED_Y[0], 51.3, FEED_Y[1])
    for x in (10.0, 18.0, 26.0):
        lane(canvas, x, sum(FEED_Y) / 2, y + 1.05, width=0.5)
    feed_x, feed_bottom = followers["feed"]
    lane(canvas, feed_x, feed_bottom, sum(FEED_Y) / 2)

    # vcas from the cascode switch's drain, down the pin's lane
    column = cascode.sd[1]
    via1(canvas, center_x(column), y + 0.5)
    via2(canvas, center_x(column), y + 0.5)
    rect(canvas, "met3", VCAS_X[0], Y_UPPER + 4.9, VCAS_X[1], HEIGHT)

    # kick from the pull-up's drain
    column = kick.sd[1]
    via1(canvas, center_x(column), y + 0.21)
    via2(canvas, center_x(column), y + 0.21)
    return {"rail": rail_y, "kick_x": center_x(column), "kick_y": y + 0.21}


def draw_cluster(canvas, switches, loads):
    """Start-up (xninject, xnsense) and the power-down clamps (xnbias, xncas, xnkickoff), top aligned."""
    top = CLUSTER_TOP
    units = [(4.0, 0.15, 1), (1.0, 0.5, 1), (1.0, 0.15, 1), (1.0, 0.15, 1), (0.42, 0.15, 1)]
    inject, sense, clamp_bias, clamp_cas, kickoff = row(canvas, "n", X_CLUSTER, top, units, ("top",),
                                                        top_aligned=True)

    # vssa: sources and ties down to the rail
    for unit in (inject, sense, clamp_bias, clamp_cas, kickoff):
        for column in unit.body:
            extend(canvas, column, RAIL[0])
    for unit in (sense, clamp_bias, clamp_cas, kickoff):
        extend(canvas, unit.sd[0], RAIL[0])

    # vbias: the injector's source and the bias clamp down onto the strip; the sense gate by a met3 lane
    for column in (inject.sd[0], clamp_bias.sd[1]):
        extend(canvas, column, VBIAS_Y[0])
        via1(canvas, center_x(column), sum(VBIAS_Y) / 2)
    rect(canvas, "met2", X_REPLICA, VBIAS_Y[0], X_CAP - 1.8, VBIAS_Y[1])
    sense_strap = extend(canvas, sense.gate_top, top + 0.85)
    x = center_x(sense_strap)
    via1(canvas, x, top + 0.6)
    lane(canvas, x, sum(VBIAS_Y) / 2, top + 0.6)

    # kick: the sense and kickoff drains, the injector's gate and the pull-up above
    kick_x, kick_y = switches["kick_x"], top - 0.21
    for column in (sense.sd[1], kickoff.sd[1]):
        via1(canvas, center_x(column), kick_y)
    hwire(canvas, "met2", kick_y, kick_x, center_x(kickoff.sd[1]), 0.26, extended=True)
    inject_strap = extend(canvas, inject.gate_top, top + 0.85)
    via1(canvas, center_x(inject_strap), top + 0.6)
    hwire(canvas, "met2", top + 0.6, center_x(inject_strap), kick_x, 0.3, extended=True)
    via2(canvas, kick_x, top + 0.6)
    lane(canvas, kick_x, kick_y, switches["kick_y"])

    # feed to the injector's drain, from the loads' lane
    column = inject.sd[1]
    via1(canvas, center_x(column), FEED_BRANCH)
    hwire(canvas, "met2", FEED_BRANCH, center_x(column), loads["feed_x"], 0.3, extended=True)

    # pdn on the three clamp gates
    pdn_strap = rect(canvas, "met1", clamp_bias.gate_top.left, clamp_bias.gate_top.bottom, kickoff.gate_top.right,
                     top + 0.85)
    via1(canvas, pdn_strap.right - 0.3, top + 0.6)
    hwire(canvas, "met2", top + 0.6, pdn_strap.right - 0.3, PDN_X, 0.3, extended=True)
    via2(canvas, PDN_X, top + 0.6)

    # vcas to its clamp, along a met2 line from the pin's lane
    column = clamp_cas.sd[1]
    vcas_y = 17.2
    via1(canvas, center_x(column), top - 0.75)
    via2(canvas, VCAS_X[0] + 0.4, vcas_y)
    hwire(canvas, "met2", vcas_y, VCAS_X[0] + 0.4, center_x(column), 0.3, extended=True)
    lane(canvas, center_x(column), top - 0.75, vcas_y)


def draw_capacitor(canvas):
    """xcbias: vbias on the top plate, vssa below."""
    cap = devices.mim(canvas, X_CAP, 5.5, 31.5, 31.5)
    x = X_CAP - 2.0
    rect(canvas, "met2", x - 0.2, VBIAS_Y[0], x + 0.2, 7.0)
    via_at(canvas, x, 6.5, "met2", "met4", 0.6)
    rect(canvas, "met4", x - 0.3, 6.0, cap.top.left + 0.5, 7.0)
    rect(canvas, "met4", cap.bottom_m4.left, 0, cap.bottom_m4.right, cap.bottom_m4.bottom + 0.5)


def draw_supplies(canvas):
    """vssa bar and rail along the bottom, vdda bar along the top."""
    vssa = rect(canvas, "met4", 0, 0, WIDTH, 3.0)
    rect(canvas, "met1", 2.8, RAIL[0], 61.8, RAIL[1])
    for x in (3.5, 12.0, 20.0, 43.5, 51.0, 58.0):
        via_at(canvas, x, sum(RAIL) / 2, "met1", "met4", 0.6)
    vdda = rect(canvas, "met4", 0, HEIGHT - 3.0, WIDTH, HEIGHT)
    for x in (7.0, 16.0, 23.0, 30.0, 40.0, 48.0):
        via_at(canvas, x, Y_SWITCH + 5.8, "met1", "met4", 0.6)
    return {"vssa": vssa, "vdda": vdda}
