# int1 layout
import os
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
if not pya.Library.library_by_name("SG13_dev", "sg13g2"):
    raise SystemExit("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH to its klayout folder")


def um(value):
    """Microns to database units, on the 5 nm drawing grid."""
    return int(round(value * 200)) * 5


def layer(name, purpose=0):
    number, _ = LAYERS[name]
    return layout.layer(number, purpose)


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


PINS = {}


def label(cell, name, x1, y1, x2, y2, text):
    PINS.setdefault(cell.name, {})[text] = (name, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    rect(cell, name, x1, y1, x2, y2)
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(name, 2)).insert(box)
    cell.shapes(layer(name, 25)).insert(pya.Text(text, pya.Trans(box.center().x, box.center().y)))


def cuts(cell, name, x1, y1, x2, y2, size, space):
    """Fill a box with a centred array of square cuts."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
    bottom = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, name, x, y, x + size, y + size)


def via(cell, x1, y1, x2, y2, lower, upper):
    """Join two metals over a box, with pads on every metal between."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        if CUTS[level] == "TopVia1":
            cuts(cell, "TopVia1", x1 + 0.45, y1 + 0.45, x2 - 0.45, y2 - 0.45, 0.42, 0.5)
        else:
            cuts(cell, CUTS[level], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.19, 0.31)


def device(name, **parameters):
    """One PCell variant at a time, with sizes as strings such as '2u'."""
    values = {key: str(value) for key, value in parameters.items()}
    return layout.create_cell(name, "SG13_dev", values)


def place(parent, child, x, y, rotation=0, mirror=False):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, mirror, um(x), um(y))))


def stamp(cell, piece, *transforms):
    """Copy a scratch cell's shapes into a cell once for each transform, then drop the scratch cell."""
    for index in layout.layer_indexes():
        for shape in piece.shapes(index).each():
            for transform in transforms:
                cell.shapes(index).insert(shape, transform)
    layout.delete_cell(piece.cell_index())


# draw the capacitor arrays

UNIT = 31.6
GAP_X, GAP_Y = 8.0, 7.2
PITCH_X, PITCH_Y = UNIT + GAP_X, UNIT + GAP_Y
TRACK = 2.0


def tie_dummy(cell, x, y, size, side):
    """Short a dummy's plates through a tab on one side, out of the MIM."""
    reach, half = 4.0, min(6.0, size / 2)
    cx, cy = x + size / 2, y + size / 2
    if side == "down":
        box = (cx - half, y - reach, cx + half, y)
    elif side == "up":
        box = (cx - half, y + size, cx + half, y + size + reach)
    elif side == "left":
        box = (x - reach, cy - half, x, cy + half)
    else:
        box = (x + size, cy - half, x + size + reach, cy + half)
    x1, y1, x2, y2 = box
    rect(cell, "Metal5", x1, y1, x2, y2)
    grow = {"down": (0, 0, 0, 1), "up": (0, -1, 0, 0), "left": (0, 0, 1, 0), "right": (-1, 0, 0, 0)}[side]
    rect(cell, "TopMetal1", x1 + grow[0], y1 + grow[1], x2 + grow[2], y2 + grow[3])
    inner = {"down": (x1, y1, x2, y2 - 1.6), "up": (x1, y1 + 1.6, x2, y2),
             "left": (x1, y1, x2 - 1.6, y2), "right": (x1 + 1.6, y1, x2, y2)}[side]
    cuts(cell, "TopVia1", inner[0] + 0.45, inner[1] + 0.45, inner[2] - 0.45, inner[3] - 0.45, 0.42, 0.5)
    return box


def escape(cell, gap_left, y, size, bottom_end, stub_y=None):
    """Bring a unit's plates out down a channel: top plate on Metal4, bottom plate on Metal3.

    The unit lies right of the channel whose Metal5 gap starts at gap_left. The two lines run on
    opposite sides of the channel, because their coupling adds straight to the unit.
    """
    plate = gap_left + GAP_X - 1.2
    top_y = y + size - 3.0 if stub_y is None else stub_y
    bottom_y = top_y - 3.2
    # take the top plate through TopVia1 to a Metal5 pad and down on Metal4
    rect(cell, "TopMetal1", gap_left + 4.4, top_y - 0.85, plate + 1.0, top_y + 0.85)
    rect(cell, "Metal5", gap_left + 4.8, top_y - 0.45, gap_left + 5.6, top_y + 0.45)
    cuts(cell, "TopVia1", gap_left + 4.99, top_y - 0.21, gap_left + 5.41, top_y + 0.21, 0.42, 0.5)
    via(cell, gap_left + 4.8, top_y - 0.45, gap_left + 5.6, top_y + 0.45, "Metal4", "Metal5")
    rect(cell, "Metal4", gap_left + 4.8, top_y + 0.45, gap_left + 5.6, bottom_end)
    # take the bottom plate down to Metal3 and across to the far side
    rect(cell, "Metal5", gap_left + 5.9, bottom_y - 0.6, plate + 0.6, bottom_y + 0.6)
    via(cell, gap_left + 5.9, bottom_y - 0.45, gap_left + 6.5, bottom_y + 0.45, "Metal3", "Metal5")
    rect(cell, "Metal3", gap_left + 0.4, bottom_y - 0.3, gap_left + 6.5, bottom_y + 0.3)
    rect(cell, "Metal3", gap_left + 0.4, bottom_end, gap_left + 1.0, bottom_y + 0.3)
    return (gap_left + 4.8, gap_left + 5.6), (gap_left + 0.4, gap_left + 1.0)


def ring_side(row, column, rows, columns):
    if row == 0:
        return "down"
    if row == rows - 1:
        return "up"
    return "left" if column == 0 else "right"


def integrating_array():
    """CI1 (32 units) and CS1 (2 units) in a 6 x 6 checkerboard inside a ring of dummies."""
    cell = layout.create_cell("int1_caps_ci")
    unit = device("cmim", w="31.6u", l="31.6u")
    rows = columns = 8
    centre_x = ((columns - 1) * PITCH_X + UNIT) / 2
    centre_y = ((rows - 1) * PITCH_Y + UNIT) / 2

    def corner(row, column):
        return column * PITCH_X, row * PITCH_Y

    def gap(k):
        """Left edge of the Metal5 gap between columns k-1 and k."""
        return (k - 1) * PITCH_X + UNIT + 0.6

    def channel(k):
        """Bottom edge of the MIM gap between rows k-1 and k."""
        return (k - 1) * PITCH_Y + UNIT

    kinds = {}
    for row in range(rows):
        for column in range(columns):
            x, y = corner(row, column)
            place(cell, unit, x, y)
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            if not inner:
                kinds[row, column] = "dummy"
            elif (row, column) == (3, 3):
                kinds[row, column] = "sample_p"
            elif (row, column) == (3, 4):
                kinds[row, column] = "sample_n"
            elif (row, column) in ((4, 3), (4, 4)):
                kinds[row, column] = "inner_dummy"
            else:
                kinds[row, column] = "p" if (row + column) % 2 == 0 else "n"

    # give the odd channels AP and OUTN, the even ones AN and OUTP
    top_track = {k: "AP" if k % 2 else "AN" for k in range(1, rows)}
    bottom_track = {k: "OUTN" if k % 2 else "OUTP" for k in range(1, columns)}
    wanted_top = {"p": "AP", "n": "AN"}
    wanted_bottom = {"p": "OUTN", "n": "OUTP"}

    # join each unit to its channels
    used_columns = {k: [] for k in bottom_track}
    for (row, column), kind in kinds.items():
        if kind not in ("p", "n"):
            continue
        x, y = corner(row, column)
        cx, cy = x + UNIT / 2, y + UNIT / 2
        k = row if top_track[row] == wanted_top[kind] else row + 1
        track_low = channel(k) + 2.1
        if k == row:
            rect(cell, "TopMetal1", cx - 4, track_low, cx + 4, y + 1.0)
        else:
            rect(cell, "TopMetal1", cx - 4, y + UNIT - 1.0, cx + 4, track_low + 3.0)
        k = column if bottom_track[column] == wanted_bottom[kind] else column + 1
        used_columns[k].append(row)
        left = gap(k) + GAP_X / 2 - 0.6 - TRACK / 2
        if k == column:
            rect(cell, "Metal5", left, cy - 3, x, cy + 3)
        else:
            rect(cell, "Metal5", x + UNIT, cy - 3, left + TRACK, cy + 3)

    # draw the top-plate tracks and their side buses
    bus_left = (-12.0, -8.0)
    bus_right = ((columns - 1) * PITCH_X + UNIT + 8.0, (columns - 1) * PITCH_X + UNIT + 12.0)
    for k, net in top_track.items():
        low = channel(k) + 2.1
        if net == "AP":
            rect(cell, "TopMetal1", bus_left[0], low, (columns - 2) * PITCH_X + UNIT, low + 3.0)
        else:
            rect(cell, "TopMetal1", PITCH_X, low, bus_right[1], low + 3.0)
    ap = [channel(k) + 2.1 for k in top_track if top_track[k] == "AP"]
    an = [channel(k) + 2.1 for k in top_track if top_track[k] == "AN"]
    label(cell, "TopMetal1", bus_left[0], min(ap), bus_left[1], max(ap) + 3.0, "AP")
    label(cell, "TopMetal1", bus_right[0], min(an), bus_right[1], max(an) + 3.0, "AN")

    # draw the bottom-plate tracks and their buses
    bottom_bus = (-10.0, -7.0)
    top_bus = ((rows - 1) * PITCH_Y + UNIT + 7.0, (rows - 1) * PITCH_Y + UNIT + 10.0)
    for k, net in bottom_track.items():
        left = gap(k) + GAP_X / 2 - 0.6 - TRACK / 2
        if net == "OUTP":
            rect(cell, "Metal5", left, bottom_bus[0], left + TRACK, max(used_columns[k]) * PITCH_Y + UNIT / 2 + 3)
        else:
            rect(cell, "Metal5", left, min(used_columns[k]) * PITCH_Y + UNIT / 2 - 3, left + TRACK, top_bus[1])
    edges_p = [gap(k) + GAP_X / 2 - 0.6 - TRACK / 2 for k in bottom_track if bottom_track[k] == "OUTP"]
    edges_n = [gap(k) + GAP_X / 2 - 0.6 - TRACK / 2 for k in bottom_track if bottom_track[k] == "OUTN"]
    label(cell, "Metal5", min(edges_p), bottom_bus[0], max(edges_p) + TRACK, bottom_bus[1], "OUTP")
    label(cell, "Metal5", min(edges_n), top_bus[0], max(edges_n) + TRACK, top_bus[1], "OUTN")

    # short each dummy on its outer side and chain the ring
    for (row, column), kind in kinds.items():
        if kind == "dummy":
            x, y = corner(row, column)
            tie_dummy(cell, x, y, UNIT, ring_side(row, column, rows, columns))
    for column in range(columns - 1):
        for row in (0, rows - 1):
            x, y = corner(row, column)
            rect(cell, "TopMetal1", x + UNIT - 1, y + UNIT / 2 - 8, x + PITCH_X + 1, y + UNIT / 2 + 8)
    for row in range(rows - 1):
        for column in (0, columns - 1):
            x, y = corner(row, column)
            rect(cell, "Metal5", x + UNIT / 2 - 8, y + UNIT, x + UNIT / 2 + 8, y + PITCH_Y)

    # draw the P side's sampling unit and inner dummy, then mirror them for the N side
    whole, cell = cell, layout.create_cell("scratch")
    x, y = corner(3, 3)
    left = gap(3)
    tp, bp = escape(cell, left, y, UNIT, -18.0)
    # tie the inner dummy above through a Metal2 line down the channel to the ring
    x, y = corner(4, 3)
    stub_y = y + UNIT - 6.0
    rect(cell, "Metal5", left + 5.6, stub_y - 1.5, x, stub_y + 1.5)
    rect(cell, "TopMetal1", left + 4.4, stub_y - 1.5, x + 1.0, stub_y + 1.5)
    cuts(cell, "TopVia1", left + 6.0, stub_y - 0.21, left + 6.42, stub_y + 0.21, 0.42, 0.5)
    via(cell, left + 5.9, stub_y - 1.4, left + 6.5, stub_y - 0.6, "Metal2", "Metal5")
    jog = channel(4) + 3.0
    rect(cell, "Metal2", left + 5.9, jog, left + 6.5, stub_y - 0.6)
    rect(cell, "Metal2", left + 0.6, jog, left + 6.5, jog + 0.6)
    rect(cell, "Metal2", left + 0.6, -14.0, left + 1.4, jog + 0.6)
    rect(cell, "Metal2", -4.0, -14.0, left + 1.4, -13.2)
    x, y = corner(0, 0)
    rect(cell, "Metal2", -4.0, -14.0, -3.2, -2.0)
    via(cell, UNIT / 2 - 5.0, -3.6, UNIT / 2 - 3.0, -1.0, "Metal2", "Metal5")
    rect(cell, "Metal2", -4.0, -2.8, UNIT / 2 - 3.0, -2.0)
    cell = whole
    stamp(cell, layout.cell("scratch"), pya.Trans(), pya.Trans(2, True, um(2 * centre_x), 0))

    label(cell, "Metal4", tp[0], -18.0, tp[1], -17.0, "TP")
    label(cell, "Metal3", bp[0], -18.0, bp[1], -17.0, "BP")
    label(cell, "Metal4", 2 * centre_x - tp[1], -18.0, 2 * centre_x - tp[0], -17.0, "TN")
    label(cell, "Metal3", 2 * centre_x - bp[1], -18.0, 2 * centre_x - bp[0], -17.0, "BN")
    x, y = corner(0, 1)
    label(cell, "Metal5", x + UNIT / 2 - 6, y - 4.0, x + UNIT / 2 + 6, y - 2.5, "VSS")
    return cell


def resonator_array():
    """Cg: two 5 um units side by side inside a ring of ten dummies."""
    cell = layout.create_cell("int1_caps_cg")
    size = 5.0
    unit = device("cmim", w="5u", l="5u")
    pitch_x, pitch_y = size + GAP_X, size + GAP_Y
    rows, columns = 3, 4
    for row in range(rows):
        for column in range(columns):
            x, y = column * pitch_x, row * pitch_y
            place(cell, unit, x, y)
            if (row, column) not in ((1, 1), (1, 2)):
                tie_dummy(cell, x, y, size, ring_side(row, column, rows, columns))
    for column in range(columns - 1):
        for row in (0, rows - 1):
            x, y = column * pitch_x, row * pitch_y
            rect(cell, "TopMetal1", x + size - 1, y + 0.5, x + pitch_x + 1, y + size - 0.5)
    for row in range(rows - 1):
        for column in (0, columns - 1):
            x, y = column * pitch_x, row * pitch_y
            rect(cell, "Metal5", x + 0.5, y + size, x + size - 0.5, y + pitch_y)

    # bring out the left unit, then mirror it for the right one
    whole, cell = cell, layout.create_cell("scratch")
    left = size + 0.6
    tg, bg = escape(cell, left, pitch_y, size, -12.0, stub_y=pitch_y + size / 2 + 1.6)
    width = (columns - 1) * pitch_x + size
    cell = whole
    stamp(cell, layout.cell("scratch"), pya.Trans(), pya.Trans(2, True, um(width), 0))
    label(cell, "Metal4", tg[0], -12.0, tg[1], -11.0, "GTP")
    label(cell, "Metal3", bg[0], -12.0, bg[1], -11.0, "GP")
    label(cell, "Metal4", width - tg[1], -12.0, width - tg[0], -11.0, "GTN")
    label(cell, "Metal3", width - bg[1], -12.0, width - bg[0], -11.0, "GN")
    label(cell, "Metal5", 0.5, -4.0, size - 0.5, -2.5, "VSS")
    return cell


def lift_labels(parent, child, x, y):
    """Move a child's port labels into the parent, with the metal under them, so that the top cell holds them."""
    move = pya.Trans(um(x), um(y))
    for name in METALS:
        number, _ = LAYERS[name]
        pins, texts = layout.layer(number, 2), layout.layer(number, 25)
        for shape in child.shapes(pins).each():
            parent.shapes(pins).insert(shape.box.transformed(move))
            parent.shapes(layer(name)).insert(shape.box.transformed(move))
        for shape in child.shapes(texts).each():
            parent.shapes(texts).insert(shape.text.transformed(move))
        child.shapes(pins).clear()
        child.shapes(texts).clear()


def capacitors():
    cell = layout.create_cell("int1_caps")
    main, small = integrating_array(), resonator_array()
    place(cell, main, 0, 0)
    place(cell, small, 8 * PITCH_X + 20.0, 0)
    lift_labels(cell, main, 0, 0)
    lift_labels(cell, small, 8 * PITCH_X + 20.0, 0)
    return cell


# draw the transistor rows

FINGER_GAP = 0.38
TRACK_PITCH = 0.8


TOP_PLATES = ["TP", "TN", "GTP", "GTN", "AP", "AN"]
BOTTOM_PLATES = ["OUTP", "OUTN", "BP", "BN", "GP", "GN"]
PARTNER = {"TP": "BP", "TN": "BN", "GTP": "GP", "GTN": "GN"}
PARTNER.update({bottom: top for top, bottom in PARTNER.items()})


def arranged(nets):
    """Top-plate nets first and bottom-plate nets last, each with a free track beside it.

    Coupling between the two plates of a capacitor adds to it (1 fF is 2.6% of Cg), so they are kept apart.
    """
    order = []
    for net in [net for net in TOP_PLATES if net in nets] + [net for net in nets if net not in TOP_PLATES + BOTTOM_PLATES] + \
            [net for net in BOTTOM_PLATES if net in nets]:
        plate = net in TOP_PLATES + BOTTOM_PLATES + ["X"]
        if plate and order:
            order.append(f"_gap{len(order)}")
        order.append(net)
        if plate:
            order.append(f"_gap{len(order)}")
    return order


class Zone:
    """Metal3 tracks above a row of transistors, one for each net that the row uses."""

    def __init__(self, bottom, nets, tap=None):
        self.bottom = bottom
        nets = arranged([net for net in nets if net != tap]) + ([tap] if tap else [])
        # Put the tie strip right above the row, so that every device stays within 20 um of it (LU.a, LU.b).
        first = bottom + (2.0 if tap else 0.4)
        self.tap_y = bottom + 0.3
        self.tracks = {net: first + index * TRACK_PITCH for index, net in enumerate(nets)}
        self.top = first + len(nets) * TRACK_PITCH
        self.tap = tap
        self.left, self.right = {}, {}
        self.stubs = []

    def reach(self, net, x):
        self.left[net] = min(self.left.get(net, x), x - 0.3)
        self.right[net] = max(self.right.get(net, x), x + 0.3)

    def y(self, net):
        return self.tracks[net]


def outline(mos):
    """Strips, gate fingers and active area of a PCell variant, read from its shapes."""
    def boxes(name):
        found = {}
        for item in mos.begin_shapes_rec(layer(name)):
            box = item.shape().bbox().transformed(item.trans())
            found[box.left, box.bottom, box.right, box.top] = box
        return sorted(found.values(), key=lambda box: (box.left, box.bottom))
    strips = boxes("Metal1")
    active = pya.Box()
    for box in boxes("Activ"):
        active += box
    return strips, boxes("GatPoly"), active


def mos_width(kind, w, l, ng):
    _, _, active = outline(device(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng)))
    return active.right / 1000


def mos_height(kind, w, l, ng):
    _, gates, _ = outline(device(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng)))
    return max(gate.top for gate in gates) / 1000 + 0.8


def transistor(cell, kind, w, l, ng, x, y, drain, gate, source, zone):
    """A PCell with a gate bar on top, and Metal2 stubs from every strip to its track."""
    mos = device(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    place(cell, mos, x, y)
    strips, gates, active = outline(mos)
    right = x + active.right / 1000
    poly = y + max(finger.top for finger in gates) / 1000
    metal = y + max(strip.top for strip in strips) / 1000

    # join the gates by a bar and take it to a stub right of the device
    rect(cell, "GatPoly", x + 0.2, poly, right + 0.6, poly + 0.4)
    for finger in gates:
        centre = x + finger.center().x / 1000
        cuts(cell, "Cont", centre - 0.08, poly + 0.12, centre + 0.08, poly + 0.28, 0.16, 0.2)
    cuts(cell, "Cont", right + 0.22, poly + 0.12, right + 0.38, poly + 0.28, 0.16, 0.2)
    rect(cell, "Metal1", x + 0.2, poly + 0.07, right + 0.6, poly + 0.35)
    rect(cell, "Metal1", right + 0.15, poly + 0.07, right + 0.6, poly + 0.72)
    stub(cell, right + 0.375, poly + 0.32, zone, gate)

    # take every source and drain strip up to its track
    for index, strip in enumerate(strips):
        centre = x + strip.center().x / 1000
        net = source if index % 2 == 0 else drain
        rect(cell, "Metal1", centre - 0.125, metal - 0.4, centre + 0.125, metal)
        stub(cell, centre, metal - 0.2, zone, net)
    return right + 0.6


def stub(cell, x, y, zone, net, width=0.28):
    """Via1 at (x, y), then Metal2 up to the net's track and Via2 onto it."""
    track = zone.y(net)
    cuts(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, 0.19, 0.22)
    rect(cell, "Metal2", x - width / 2, y - 0.15, x + width / 2, track + 0.2)
    cuts(cell, "Via2", x - 0.095, track - 0.095, x + 0.095, track + 0.095, 0.19, 0.22)
    zone.reach(net, x)
    zone.stubs.append(x)


def tap(cell, kind, x1, x2, y, zone, net):
    """A tie strip 1 um high, tied up to its track at several places."""
    length = round(x2 - x1, 1)
    strip = device(kind, w="1u", l=f"{length:g}u")
    place(cell, strip, x1 + length, y, rotation=1)
    track = zone.y(net)
    spot, ties = x1 + 1.0, 0
    while spot < x2 - 1.0:
        if any(abs(spot - x) < 0.8 for x in zone.stubs):
            spot += 0.5
            continue
        rect(cell, "Metal2", spot - 0.2, y + 0.3, spot + 0.2, track + 0.2)
        cuts(cell, "Via1", spot - 0.095, y + 0.405, spot + 0.095, y + 0.595, 0.19, 0.22)
        cuts(cell, "Via2", spot - 0.095, track - 0.095, spot + 0.095, track + 0.095, 0.19, 0.22)
        zone.reach(net, spot)
        spot, ties = spot + 5.0, ties + 1
    assert ties, f"no room to tie the strip at y = {y}"


def tracks(cell, zones, ports, in_place=(), keep_out=()):
    """Draw every zone's tracks, and join a net's tracks in several zones by one Metal4 link.

    A link goes where the net's tracks overlap, or midway between them, moved sideways until it clears
    all Metal4 already drawn.
    """
    used = {}
    for zone in zones:
        for net in zone.left:
            used.setdefault(net, []).append(zone)
    taken = pya.Region(cell.begin_shapes_rec(layer("Metal4")))
    for box in keep_out:
        taken.insert(box)
    links = {}
    for net, where in sorted(used.items(), key=lambda item: item[0] not in TOP_PLATES + BOTTOM_PLATES):
        if len(where) < 2:
            continue
        plate = net in TOP_PLATES + BOTTOM_PLATES
        avoid = taken.sized(um(2.4), 0) if plate else taken.dup()
        if PARTNER.get(net) in links:
            x, low, high = links[PARTNER[net]]
            avoid.insert(pya.Box(um(x - 6.0), um(low), um(x + 6.0), um(high)))
        low, high = min(zone.y(net) for zone in where), max(zone.y(net) for zone in where)
        left, right = max(zone.left[net] for zone in where), min(zone.right[net] for zone in where)
        start = (left + right) / 2 if left <= right else sum((zone.left[net] + zone.right[net]) / 2 for zone in where) / len(where)
        start = round(start * 20) / 20
        for step in range(400):
            x = start + (step + 1) // 2 * 0.9 * (1 if step % 2 else -1)
            box = pya.Box(um(x - 0.6), um(low - 0.6), um(x + 0.6), um(high + 0.6))
            if avoid.interacting(pya.Region(box)).is_empty():
                break
        else:
            raise RuntimeError(f"no room for the link of {net}")
        links[net] = (x, low, high)
        rect(cell, "Metal4", x - 0.3, low - 0.3, x + 0.3, high + 0.3)
        side = 2.7 if plate else 0.3
        taken.insert(pya.Box(um(x - side), um(low - 0.3), um(x + side), um(high + 0.3)))
        for zone in where:
            y = zone.y(net)
            cuts(cell, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095, 0.19, 0.22)
            zone.reach(net, x)
    for zone in zones:
        for net, y in zone.tracks.items():
            if net in zone.left:
                rect(cell, "Metal3", zone.left[net], y - 0.2, zone.right[net], y + 0.2)

    # carry the ports out to the left edge on Metal3, or label them where they are
    edge = min(min(zone.left.values()) for zone in zones if zone.left) - 2.0
    for net in ports:
        zone = min(used[net], key=lambda zone: zone.y(net))
        y = zone.y(net)
        if net in in_place:
            label(cell, "Metal3", zone.left[net], y - 0.2, zone.left[net] + 1.0, y + 0.2, net)
            continue
        rect(cell, "Metal3", edge, y - 0.2, zone.left[net], y + 0.2)
        label(cell, "Metal3", edge, y - 0.2, edge + 1.0, y + 0.2, net)
    return edge


def dynamp():
    """The amplifier: NMOS rows below, PMOS rows above, zones joined by Metal4 links."""
    cell = layout.create_cell("dynamp")
    zones = []

    def stack(y, items, tap):
        zone = row(cell, y, items, tap)
        zones.append(zone)
        return zone

    # place the long diode and the dump diode
    zone = stack(0.0, [("nmos", 0.3, 60, 1, "X", "X", "CS"), ("nmos", 2, 0.5, 1, "DUMP", "DUMP", "VSS")], "VSS")

    # place the tail in two halves and its enable switch
    tail = ("nmos", 56, 2, 14, "TS", "VBN", "VSS")
    zone = stack(zone.top + 0.8, [tail, tail, ("nmos", 10, 0.13, 2, "CS", "EN", "TS")], "VSS")

    # interleave the input pair as ABBAABBA
    sides = {"A": ("nmos", 8, 0.5, 2, "D1", "INP", "CS"), "B": ("nmos", 8, 0.5, 2, "D2", "INN", "CS")}
    zone = stack(zone.top + 0.8, [sides[letter] for letter in "ABBAABBA"], "VSS")

    # place the cascodes
    cascodes = [("nmos", size, 0.3, 1, drain, "X", source)
                for drain, source, size in (("CN1", "D1", 2), ("OUTN", "CN1", 4), ("OUTP", "CN2", 4), ("CN2", "D2", 2))]
    cascode_zone = zone = stack(zone.top + 0.8, cascodes, "VSS")

    # place the PMOS switches
    well_bottom = zone.top + 0.6
    switches = [("pmos", size, 0.13, 1, drain, gate, source)
                for drain, gate, source, size in (("CN1", "ENB", "SA1", 4), ("DUMP", "DMPB", "SA1", 4), ("OUTN", "RSTB", "VDD", 6),
                                                  ("X", "ENB", "SX", 0.5), ("DUMP", "DMPB", "SX", 0.5),
                                                  ("OUTP", "RSTB", "VDD", 6), ("DUMP", "DMPB", "SA2", 4), ("CN2", "ENB", "SA2", 4))]
    zone = stack(well_bottom + 1.5, switches, "VDD")

    # interleave the branch mirror as ABBA groups, then the X current source
    sides = {"A": ("pmos", 4, 2, 2, "SA1", "VBA", "VDD"), "B": ("pmos", 4, 2, 2, "SA2", "VBA", "VDD")}
    zone = stack(zone.top + 0.8, [sides[letter] for letter in "ABBAABBAABBA"] + [("pmos", 4, 2, 2, "SX", "VBX", "VDD")], "VDD")
    well_top = zone.top - 0.3
    width = max(zone.width for zone in zones)

    # tie the substrate and the well
    for zone in zones:
        if zone.tap:
            kind = "ntap1" if zone.tap == "VDD" else "ptap1"
            tap(cell, kind, 0.0, round(width, 0), zone.tap_y, zone, zone.tap)
    rect(cell, "NWell", -0.8, well_bottom, width + 0.8, well_top)

    # place the feedback capacitors right of the cascodes
    left = width + 4.0
    base = cascode_zone.y("X") - 2.0
    for index, (top_net, bottom_net) in enumerate((("OUTP", "X"), ("OUTN", "X"))):
        cap = device("cmim", w="5.8u", l="5.8u")
        cx = left + index * 12.0
        place(cell, cap, cx, base + 3.0)
        # drop the top plate to its track
        rect(cell, "TopMetal1", cx + 1.0, base + 3.0 + 2.9 - 0.85, cx - 3.3, base + 3.0 + 2.9 + 0.85)
        rect(cell, "Metal5", cx - 2.9, base + 5.4, cx - 1.9, base + 6.4)
        cuts(cell, "TopVia1", cx - 2.61, base + 5.69, cx - 2.19, base + 6.11, 0.42, 0.5)
        track = cascode_zone.y(top_net)
        via(cell, cx - 2.9, track - 0.3, cx - 2.3, track + 0.3, "Metal3", "Metal4")
        rect(cell, "Metal4", cx - 2.9, min(track - 0.3, base + 5.4), cx - 2.3, max(track + 0.3, base + 6.4))
        cuts(cell, "Via4", cx - 2.8, base + 5.5, cx - 2.4, base + 6.3, 0.19, 0.22)
        cascode_zone.reach(top_net, cx - 2.3)
        # drop the bottom plate to X
        track = cascode_zone.y(bottom_net)
        rect(cell, "Metal5", cx + 2.4, base + 1.0, cx + 3.4, base + 3.0)
        via(cell, cx + 2.4, track - 0.3, cx + 3.0, track + 0.3, "Metal3", "Metal5")
        rect(cell, "Metal5", cx + 2.4, track - 0.3, cx + 3.0, base + 3.0)
        cascode_zone.reach(bottom_net, cx + 3.0)

    # draw the tracks, links and ports
    ports = ["INP", "INN", "OUTP", "OUTN", "X", "EN", "ENB", "DMPB", "RSTB", "VBN", "VBA", "VBX", "VDD", "VSS"]
    tracks(cell, zones, ports)
    return cell


# draw the integrator

def value(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9, "m": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def netlist(path):
    """Subcircuits of a SPICE file: {name: (ports, {device: (model, nets, parameters)})}."""
    found, current = {}, None
    for line in open(path):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], {})
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            found[current][1][words[0]] = (nets.pop(), nets, parameters)
    return found


def devices_of_int1(path):
    """int1's own devices with the servo's flattened into them, its inner nets prefixed."""
    circuits = netlist(path)
    ports, own = circuits["int1"]
    servo_ports, servo = circuits["cmservo"]
    table = {}
    for name, (model, nets, parameters) in own.items():
        if model == "cmservo":
            mapping = dict(zip(servo_ports, nets))
            for inner, (kind, inner_nets, inner_parameters) in servo.items():
                table["S" + inner] = (kind, [mapping.get(net, "s_" + net) for net in inner_nets], inner_parameters)
        elif model != "dynamp":
            table[name] = (model, nets, parameters)
    return ports, table


def entry(table, name):
    model, nets, parameters = table[name]
    if model.startswith("sg13g2_"):
        pins = ["Y", "A", "B"][:len(nets) - 2]
        return ("logic", model, dict(zip(pins, nets)))
    if model == "cap_cmim":
        return ("cap", value(parameters["w"]), nets[0], nets[1])
    kind = "nmos" if model.endswith("nmos") else "pmos"
    ng = int(parameters.get("ng", "1"))
    return (kind, value(parameters["w"]), value(parameters["l"]), ng, nets[0], nets[1], nets[2])


LOGIC = {}


def logic_cell(name):
    """A kit logic cell, copied once from the kit's GDS."""
    if name not in LOGIC:
        kit = pya.Layout()
        kit.read(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
        source = kit.cell(name)
        target = layout.create_cell(name)
        target.copy_tree(source)
        pins = {}
        texts = source.shapes(kit.layer(8, 25))
        for shape in texts.each():
            pins[shape.text_string] = (shape.text_pos.x / 1000, shape.text_pos.y / 1000)
        LOGIC[name] = (target, pins, source.bbox().right / 1000 - 0.24)
    return LOGIC[name]


def logic(cell, name, x, y, pins, zone):
    """A kit cell with Metal2 stubs from its pins, and its rails carried out to the right."""
    target, spots, width = logic_cell(name)
    place(cell, target, x, y)
    for pin, net in pins.items():
        px, py = spots[pin]
        stub(cell, x + px, y + py, zone, net, 0.24)
    rect(cell, "Metal1", x + width - 0.1, y - 0.22, x + width + 1.5, y + 0.22)
    rect(cell, "Metal1", x + width - 0.1, y + 3.56, x + width + 1.5, y + 4.0)
    stub(cell, x + width + 0.45, y, zone, "VSS")
    stub(cell, x + width + 1.15, y + 3.78, zone, "VDD")
    return x + width + 1.5


def row_height(item):
    if item[0] == "logic":
        return 4.6
    kind, w, l, ng = item[:4]
    return mos_height(kind, w, l, ng)


def row(cell, y, items, tap=None, gap=1.6, start=0.0):
    """One row of devices packed from the left, with its zone of tracks above."""
    nets = []
    for item in items:
        for net in (item[2].values() if item[0] == "logic" else item[4:]):
            if net not in nets:
                nets.append(net)
        if item[0] == "logic":
            nets += [net for net in ("VSS", "VDD") if net not in nets]
    zone = Zone(y + max(map(row_height, items)) + 0.4, nets, tap)
    x = start
    for item in items:
        if item[0] == "logic":
            x = logic(cell, item[1], x, y, item[2], zone) + gap
        else:
            x = transistor(cell, *item[:4], y=y, drain=item[4], gate=item[5], source=item[6], zone=zone, x=x) + gap
    zone.width = x
    return zone


def drop(cell, x, y, zone, net, start="Metal4"):
    """A Metal4 line from (x, y) to the net's track, joined at both ends."""
    track = zone.y(net)
    if start == "Metal3":
        cuts(cell, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095, 0.19, 0.22)
    elif start == "Metal5":
        rect(cell, "Metal5", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        cuts(cell, "Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095, 0.19, 0.22)
    rect(cell, "Metal4", x - 0.3, min(y, track) - 0.3, x + 0.3, max(y, track) + 0.3)
    cuts(cell, "Via3", x - 0.095, track - 0.095, x + 0.095, track + 0.095, 0.19, 0.22)
    zone.reach(net, x)
    zone.stubs.append(x)
    DROPS.append(x)


DROPS = []


def top_metal_down(cell, x, y_from, y_to, zone, net):
    """TopMetal1 from a bus down to y_to, then TopVia1 and a Metal4 drop to the track."""
    rect(cell, "TopMetal1", x - 1.5, y_to - 1.0, x + 1.5, y_from)
    rect(cell, "Metal5", x - 1.0, y_to - 1.0, x + 1.0, y_to + 1.0)
    cuts(cell, "TopVia1", x - 0.55, y_to - 0.55, x + 0.55, y_to + 0.55, 0.42, 0.5)
    drop(cell, x, y_to, zone, net, "Metal5")


def strip_cap(cell, x, y, size, top_net, bottom_net, zone):
    """A MIM cap above the global zone, each plate dropped on Metal4 to its track."""
    place(cell, device("cmim", w=f"{size:g}u", l=f"{size:g}u"), x, y)
    centre = y + size / 2
    half = min(0.85, size / 2 - 0.2)
    rect(cell, "TopMetal1", x - 3.3, centre - max(half, 0.85), x + min(1.0, size / 2), centre + max(half, 0.85))
    rect(cell, "Metal5", x - 2.9, centre - 0.5, x - 1.9, centre + 0.5)
    cuts(cell, "TopVia1", x - 2.61, centre - 0.21, x - 2.19, centre + 0.21, 0.42, 0.5)
    drop(cell, x - 2.4, centre, zone, top_net, "Metal5")
    rect(cell, "Metal5", x + size - 1.0, y - 2.5, x + size + 0.6, y)
    drop(cell, x + size - 0.2, y - 2.0, zone, bottom_net, "Metal5")


def int1(amplifier):
    """The integrator: rows of switches, servo and logic, the amplifier beside them, the arrays above."""
    cell = layout.create_cell("int1")
    ports, table = devices_of_int1("build/netlist/cells.spice")
    items = {name: entry(table, name) for name in table}

    # stack the rows from the bottom: the servo, then the switches and the logic
    plan = [
        ("ptap1", ["SXM72", "SXM33", "SXM40", "SXM48", "SXM56", "SXM64", "SXM74", "SXM35", "SXM42", "SXM50", "SXM58",
                   "SXM66", "SXM75", "SXM36", "SXM43", "SXM51", "SXM59", "SXM67", "SXM77", "SXM80", "SXM45", "SXM53",
                   "SXM61", "SXM69", "SXM79", "SXM39", "SXM47", "SXM55", "SXM63", "SXM71"]),
        ("ptap1", ["SXM1", "SXM2", "SXM4", "SXM11", "SXM12", "SXM13", "SXM14", "SXM9", "SXM10", "SXM16", "SXM18",
                   "SXM21", "SXM22", "SXM23", "SXM24", "SXM25", "SXM26", "SXM27", "SXM28", "SXM31", "SXM30"]),
        ("ntap1", ["SXM3", "SXM5", "SXM6", "SXM7", "SXM8", "SXM15", "SXM17", "SXM19", "SXM20", "SXM29", "SXM32",
                   "SXM73", "SXM76", "SXM78", "SXM34", "SXM37", "SXM38", "SXM41", "SXM44", "SXM46", "SXM49", "SXM52",
                   "SXM54", "SXM57", "SXM60", "SXM62", "SXM65", "SXM68", "SXM70"]),
        ("ptap1", ["XM37", "XM38"]),
        ("ptap1", ["XM7", "XM22", "XM5", "XM19", "XM1", "XM9", "XM11", "XM24", "XM25", "XM15", "XM13", "XM3",
                   "XM20", "XM6", "XM23", "XM8"]),
        ("ntap1", ["XM58", "XM62", "XM56", "XM60", "XM2", "XM10", "XM12", "XM17", "XM21", "XM35", "XM36",
                   "XM18", "XM14", "XM16", "XM4", "XM61", "XM57", "XM63", "XM59"]),
        (None, ["X1", "X2", "X3", "X4", "X9", "X10", "X11", "X12"]),
    ]
    drawn = {name for _, names in plan for name in names} | {"XM34"}
    missing = sorted(name for name, item in items.items() if item[0] in ("nmos", "pmos", "logic") and name not in drawn)
    assert not missing, f"devices left out: {missing}"
    zones, y, previous = [], 0.0, None
    for tap_kind, names in plan:
        well = tap_kind == "ntap1"
        if previous is not None and (well or previous == "ntap1" or tap_kind is None or previous is None):
            y += 1.7
        zone = row(cell, y, [items[name] for name in names], tap={"ptap1": "VSS", "ntap1": "VDD"}.get(tap_kind))
        if tap_kind:
            tap(cell, tap_kind, 0.0, round(zone.width, 0) + 2.0, zone.tap_y, zone, zone.tap)
        if well:
            rect(cell, "NWell", -0.8, y - 1.2, zone.width + 2.8, zone.top - 0.3)
        zones.append(zone)
        y, previous = zone.top + 0.8, tap_kind
    rows_right = max(zone.width for zone in zones)

    # place the amplifier right of the rows, its port drops clear of the array's drops
    array_x = 24.0
    ci, cg = PINS["int1_caps_ci"], PINS["int1_caps_cg"]
    resonator_x = array_x + 8 * PITCH_X + 30.0
    from_above = [array_x + (box[1] + box[3]) / 2 for box in ci.values()] + [resonator_x + (box[1] + box[3]) / 2 for box in cg.values()]
    from_above += [array_x + 4 * PITCH_X - GAP_X / 2, array_x + ci["AN"][3] + 5.5]
    pins = PINS["dynamp"]
    quiet = {"INP", "INN", "OUTP", "OUTN", "X"}
    slots, slot = {}, 0
    for port, box in sorted(pins.items(), key=lambda item: item[1][2]):
        slot += 3 if port in quiet and slots else 0
        slots[port] = slot
        slot += 3 if port in quiet else 1
    width = slot * 1.2
    band = rows_right + 2.0
    while any(band - 1.5 < spot < band + width + 1.5 for spot in from_above):
        band += 1.0
    edge = min(box[1] for box in pins.values())
    amplifier_x = band + width + 12.0 - edge
    amplifier_y = max(0.0, zones[-1].top - amplifier.bbox().top / 1000)
    place(cell, amplifier, amplifier_x, amplifier_y)
    amplifier_top = amplifier_y + amplifier.bbox().top / 1000
    # put the VBA reference XM34 right above the amplifier's branch mirror, centred on it
    mirror = pya.DBox()
    for inst in amplifier.each_inst():
        box = inst.dbbox()
        if inst.cell.name.startswith("pmos") and box.height() < 3.0 and box.width() > 4.0:
            mirror += box
    reference = items["XM34"]
    reference_x = amplifier_x + mirror.center().x - (mos_width(*reference[:4]) + 0.6) / 2
    reference_y = amplifier_top + 1.5
    zone = row(cell, reference_y, [reference], tap="VDD", start=reference_x)
    tap(cell, "ntap1", round(reference_x - 1.0, 0), round(zone.width, 0) + 2.0, zone.tap_y, zone, "VDD")
    rect(cell, "NWell", reference_x - 2.0, amplifier_top - 1.0, zone.width + 2.8, zone.top - 0.3)
    zones.append(zone)
    amplifier_top = zone.top

    mapping = {"INP": "AP", "INN": "AN", "EN": "TEN", "ENB": "E1B", "DMPB": "RDB", "RSTB": "RDB", "VBN": "VBT"}

    # gather the nets of the arrays, the amplifier and the capacitor strip in one zone
    global_nets = ["AP", "AN", "OUTP", "OUTN", "TP", "TN", "BP", "BN", "GTP", "GTN", "GP", "GN", "X", "TEN", "E1B",
                   "RDB", "VBT", "VBA", "VBX", "P2", "TENB", "s_sense", "s_reference", "s_drive", "s_packet",
                   "s_segment1", "s_segment2", "s_segment4", "s_segment8", "TRIM", "VDD", "VSS"]
    top = max(max(zone.top for zone in zones), amplifier_top) + 1.5
    hub = Zone(top, global_nets)
    zones.append(hub)
    for port, box in pins.items():
        x = band + slots[port] * 1.2
        y = amplifier_y + (box[2] + box[4]) / 2
        rect(cell, "Metal3", x - 0.3, y - 0.2, amplifier_x + box[1] + 0.5, y + 0.2)
        drop(cell, x, y, hub, mapping.get(port, port), "Metal3")

    # place the capacitor strip and the arrays above that zone
    strip_y = hub.top + 4.0
    array_y = strip_y + 36.0 + 38.0
    array = layout.cell("int1_caps_ci")
    resonator = layout.cell("int1_caps_cg")
    place(cell, array, array_x, array_y)
    place(cell, resonator, resonator_x, array_y)
    bus_y = array_y - 22.0

    # drop AP from its TopMetal1 bus
    _, x1, y1, x2, y2 = ci["AP"]
    top_metal_down(cell, array_x + (x1 + x2) / 2, array_y + y1 + 1.0, bus_y, hub, "AP")

    # carry AN on TopMetal1 and OUTN on Metal5 to just beside the amplifier's drops
    spots = list(from_above)
    for index in range(2):
        spot = band - 3.0
        while any(abs(spot - other) < 2.0 for other in spots):
            spot -= 1.0
        spots.append(spot)
    an_x, outn_x = spots[-2:]
    _, x1, y1, x2, y2 = ci["AN"]
    bus_x = array_x + (x1 + x2) / 2
    run_y = bus_y - 5.0
    rect(cell, "TopMetal1", bus_x - 1.5, run_y - 1.5, bus_x + 1.5, array_y + y1 + 1.0)
    rect(cell, "TopMetal1", an_x, run_y - 1.5, bus_x + 1.5, run_y + 1.5)
    top_metal_down(cell, an_x, run_y + 1.5, run_y, hub, "AN")
    _, x1, y1, x2, y2 = ci["OUTN"]
    side = array_x + ci["AN"][3] + 5.5
    run_y = bus_y - 10.0
    rect(cell, "Metal5", array_x + x2 - 1.0, array_y + y1, side + 1.5, array_y + y2)
    rect(cell, "Metal5", side - 1.5, run_y - 1.0, side + 1.5, array_y + y2)
    rect(cell, "Metal5", outn_x, run_y - 1.0, side + 1.5, run_y + 1.0)
    drop(cell, outn_x, run_y, hub, "OUTN", "Metal5")

    # drop OUTP, the sampling plates, the resonator plates and the dummy rings
    _, x1, y1, x2, y2 = ci["OUTP"]
    middle = array_x + 4 * PITCH_X - GAP_X / 2
    drop(cell, middle, array_y + (y1 + y2) / 2, hub, "OUTP", "Metal5")
    def drop_plates(pins, left, nets):
        for net in nets:
            name, x1, y1, x2, y2 = pins[net]
            if name == "Metal3":
                via(cell, left + x1, array_y + y1, left + x2, array_y + y1 + 0.6, "Metal3", "Metal4")
            drop(cell, left + (x1 + x2) / 2, array_y + y1 + 0.3, hub, net)
        _, x1, y1, x2, y2 = pins["VSS"]
        drop(cell, left + (x1 + x2) / 2, array_y + (y1 + y2) / 2, hub, "VSS", "Metal5")

    drop_plates(ci, array_x, ("TP", "TN", "BP", "BN"))
    drop_plates(cg, resonator_x, ("GTP", "GTN", "GP", "GN"))

    # place the small capacitors in the gaps between the drops
    caps = [("XC9", 36.0, "VDD", "VBA"), ("SXC10", 25.8, "TRIM", "VSS"), ("SXC1", 7.9, "s_sense", "OUTP"),
            ("SXC2", 7.9, "s_sense", "OUTN"), ("SXC3", 7.9, "s_reference", "VDD"), ("SXC4", 7.9, "s_reference", "VDD"),
            ("SXC5", 2.55, "s_packet", "s_drive"), ("SXC6", 2.55, "s_segment1", "s_drive"),
            ("SXC7", 3.62, "s_segment2", "s_drive"), ("SXC8", 5.15, "s_segment4", "s_drive"),
            ("SXC9", 7.3, "s_segment8", "s_drive"), ("XC53", 5.8, "P2", "VBA"), ("XC54", 4.5, "TENB", "VBT")]
    for name, size, top_net, bottom_net in caps:
        model, nets, parameters = table[name]
        assert (value(parameters["w"]), nets[0], nets[1]) == (size, top_net, bottom_net), name
    taken = list(DROPS)
    x = array_x
    for name, size, top_net, bottom_net in caps:
        while any(x - 5.0 < spot < x + size + 3.0 for spot in taken):
            x += 1.0
        strip_cap(cell, x, strip_y, size, top_net, bottom_net, hub)
        x += size + 8.0

    # draw the tracks, links and ports
    names = [port for port in ports if port != "E1"]
    amplifier_box = amplifier.bbox().moved(um(amplifier_x), um(amplifier_y)).enlarged(um(2.0), um(2.0))
    amplifier_box.left = um(band - 1.5)
    edge = tracks(cell, zones, names, in_place=("OUTP", "OUTN", "X"), keep_out=[amplifier_box])
    label(cell, "Metal3", edge, -3.0, edge + 1.0, -2.6, "E1")
    return cell


def write(cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)
    print(f"wrote {path}")


print("drawing the amplifier")
amplifier = dynamp()
write(amplifier, "build/gds/dynamp.gds")

print("drawing the capacitor arrays")
caps = capacitors()
write(caps, "build/gds/int1_caps.gds")

print("drawing int1")
top = int1(amplifier)
write(top, "build/gds/int1.gds")
