import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "tgo": (44, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "metal1_pin": (8, 2), "metal2_pin": (10, 2),
    "metal2_text": (10, 25),
}

# ARRAY GEOMETRY
UNIT = 12.86
GAP_X = 5.0  # vertical gaps carry the top-plate lines
GAP_Y = 2.0
PITCH_X = UNIT + GAP_X
PITCH_Y = UNIT + GAP_Y

# Grid (column, row) of the 3x3 core inside a ring of avss dummies. Unit 1 sits at the
# centre, the group of four on the edge middles and the group of two on opposite corners.
# Unit 0 takes the corner nearest the switches, and "z" is a dummy with both plates on z.
CORE = {(1, 3): 2, (2, 3): 4, (3, 3): "z",
        (1, 2): 5, (2, 2): 1, (3, 2): 6,
        (1, 1): 0, (2, 1): 7, (3, 1): 3}

# Tab side of each unit in its gap and the line slot in that gap (um from the gap's left edge).
# The y line keeps about 1.5 um from every other wire in its gap to hold down Cpy.
UNIT_ROUTE = {0: ("left", 1.8), 2: ("left", 3.6), 5: ("left", 4.15),
              4: ("left", 2.3), 1: ("left", 2.9),
              7: ("right", 2.4),
              6: ("right", 2.4), 3: ("right", 3.0)}
Z_SLOT = 3.6  # in the gap right of column 2

# STRIP GEOMETRY
AVSS_RAIL = (-3.0, -2.0)
N_ROW_BOTTOM = -6.1
TRACK_TOP = -7.2
TRACK_PITCH = 0.6
DEVICE_GAP = 0.6
TRACKS = ["avss", None, "y", None, "top1", "top2", "top3", "top4", "top5", "top6", "top7",
          "z", "x", "d", "ph1", "ph1b", "ph2", "ph2b", "rst", "reset", "reset_b",
          "code0", "code0_n", "select0", "code1", "code1_n", "select1", "code2", "code2_n", "select2", None, "y_pmos", None, "avdd"]
PORTS = ["x", "d", "ph1", "ph1b", "ph2", "ph2b", "rst", "code0", "code1", "code2", "avdd", "avss"]
PROBED = ["y", "z", "top1", "top2", "top3", "top4", "top5", "top6", "top7"]  # nets the benches probe
P_ROW_TOP = TRACK_TOP - TRACK_PITCH * (len(TRACKS) - 1) - 1.0
AVDD_RAIL = (P_ROW_TOP - 5.8, P_ROW_TOP - 4.8)

GROUP_CODE = {1: 0, 2: 1, 3: 1, 4: 2, 5: 2, 6: 2, 7: 2}


def device_list():
    """Devices in placement order: (kind, w, l, ng, strip nets, gate net)."""
    devices = [
        ("p", 1.0, 0.4, 1, ["avdd", "reset_b"], "rst"),
        ("n", 0.5, 0.45, 1, ["avss", "reset_b"], "rst"),
        ("p", 3.0, 0.4, 1, ["avdd", "reset"], "reset_b"),
        ("n", 1.0, 0.45, 1, ["avss", "reset"], "reset_b"),
        ("n", 5.0, 0.45, 2, ["avss", "x", "avss"], "reset"),
        ("n", 0.5, 0.45, 1, ["x", "y"], "ph2"),
        ("p", 2.0, 0.4, 2, ["x", "y", "x"], "ph2b"),
        ("n", 0.5, 0.45, 1, ["avdd", "y"], "ph1"),
        ("p", 8.0, 0.4, 2, ["avdd", "y", "avdd"], "ph1b"),
    ]
    for unit in range(1, 8):
        code = "code%d" % GROUP_CODE[unit]
        top = "top%d" % unit
        devices += [
            ("n", 0.5, 0.45, 1, ["y", top], "select%d" % GROUP_CODE[unit]),
            ("p", 0.5, 0.4, 1, ["y", top], code + "_n"),
        ]
    for unit in range(1, 8):
        code = "code%d" % GROUP_CODE[unit]
        devices.append(("n", 2.0, 0.45, 2, ["avss", "top%d" % unit, "avss"], code + "_n"))
    for bit in range(3):
        devices += [
            ("p", 1.0, 0.4, 1, ["avdd", "code%d_n" % bit], "code%d" % bit),
            ("n", 0.5, 0.45, 1, ["avss", "code%d_n" % bit], "code%d" % bit),
            ("p", 1.0, 0.4, 1, ["avdd", "select%d" % bit], "code%d_n" % bit),
            ("n", 0.5, 0.45, 1, ["avss", "select%d" % bit], "code%d_n" % bit),
        ]
    devices += [
        ("n", 0.5, 0.45, 1, ["d", "z"], "ph1"),
        ("p", 1.5, 0.4, 1, ["d", "z"], "ph1b"),
        ("n", 8.0, 0.45, 4, ["avss", "z", "avss", "z", "avss"], "ph2"),
    ]
    return devices


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.track_points = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params, x, y):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            raise RuntimeError("PCell %s not found in SG13_dev" % name)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(x, y))))

    def via_to_track(self, net, x, layer_from="metal1"):
        """Via from a vertical stub (metal1 or metal3) onto the net's metal2 track."""
        y = track_y(net)
        if layer_from == "metal1":
            self.box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            self.square("via1", x, y, 0.19)
        else:
            self.box("metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            self.square("via2", x, y, 0.19)
        self.track_points.setdefault(net, []).append(x)

    def tracks(self):
        for net, points in self.track_points.items():
            y = track_y(net)
            self.box("metal2", min(points) - 0.15, y - 0.15, max(points) + 0.15, y + 0.15)


def track_y(net):
    return TRACK_TOP - TRACK_PITCH * TRACKS.index(net)


def mim_origin(column, row):
    return column * PITCH_X, row * PITCH_Y


# CAPACITOR ARRAY
def draw_array(drawing):
    params = {"w": "%gu" % UNIT, "l": "%gu" % UNIT}
    for column in range(5):
        for row in range(5):
            x, y = mim_origin(column, row)
            drawing.pcell("cmim", params, x, y)

    # z bottom plates, one sheet a column, bridged across the gaps above the top row
    for column in (1, 2, 3):
        x, y = mim_origin(column, 1)
        drawing.box("metal5", x - 0.6, y - 0.6, x + UNIT + 0.6, y + 2 * PITCH_Y + UNIT + 0.6)
    for column in (1, 2):
        x, y = mim_origin(column, 3)
        drawing.box("metal5", x + UNIT, y + UNIT - 1.5, x + PITCH_X, y + UNIT + 0.6)

    # dummy ring plates
    left, bottom = mim_origin(0, 0)
    right, top = mim_origin(4, 4)
    drawing.box("metal5", left - 0.6, top - 0.6, right + UNIT + 0.6, top + UNIT + 0.6)
    drawing.box("metal5", left - 0.6, bottom - 0.6, left + UNIT + 0.6, top + UNIT + 0.6)
    drawing.box("metal5", right - 0.6, bottom - 0.6, right + UNIT + 0.6, top + UNIT + 0.6)

    for column in range(5):
        for row in range(5):
            if (column, row) not in CORE:
                draw_dummy_tie(drawing, column, row)

    for (column, row), unit in CORE.items():
        if unit == "z":
            draw_z_dummy_tie(drawing, column, row)
        else:
            draw_unit_tap(drawing, column, row, unit)

    # z line from the column 2 sheet
    x, y = mim_origin(2, 1)
    gap = x + UNIT
    via_x, via_y = gap + 0.3, y + 10.0
    drawing.square("via4", via_x, via_y, 0.19)
    drawing.box("metal4", via_x - 0.15, via_y - 0.15, gap + Z_SLOT + 0.15, via_y + 0.15)
    line_down(drawing, "z", gap + Z_SLOT, via_y)


def line_down(drawing, net, x, y):
    # y gets a second track beside the PMOS row, which keeps its drain stubs short
    tracks = [net, "y_pmos"] if net == "y" else [net]
    drawing.square("via3", x, y, 0.19)
    drawing.box("metal3", x - 0.15, y + 0.15, x + 0.15, track_y(tracks[-1]))
    for track in tracks:
        drawing.via_to_track(track, x, "metal3")


def draw_unit_tap(drawing, column, row, unit):
    """Top plate out through a TopMetal1 tab to a Metal5 island in the gap, then down."""
    side, slot = UNIT_ROUTE[unit]
    x, y = mim_origin(column, row)
    if side == "left":
        gap = x - GAP_X
        via_x = x - 1.39
        drawing.box("topmetal1", via_x - 0.63, y + 0.5, x + 0.13, y + 2.14)
    else:
        gap = x + UNIT
        via_x = gap + 1.39
        drawing.box("topmetal1", x + UNIT - 0.13, y + 0.5, via_x + 0.63, y + 2.14)
    via_y = y + 1.32
    drawing.square("topvia1", via_x, via_y, 0.42)
    drawing.square("metal5", via_x, via_y, 0.62)
    drawing.square("via4", via_x, via_y, 0.19)
    drawing.square("metal4", via_x, via_y, 0.62)
    line_x = gap + slot
    drawing.box("metal4", via_x, via_y - 0.15, line_x, via_y + 0.15)
    drawing.square("metal4", line_x, via_y, 0.3)
    net = "y" if unit == 0 else "top%d" % unit
    line_down(drawing, net, line_x, via_y)


def draw_z_dummy_tie(drawing, column, row):
    x, y = mim_origin(column, row)
    via_x, via_y = x + UNIT + 1.39, y + 1.32
    drawing.box("topmetal1", x + UNIT - 0.13, y + 0.5, via_x + 0.63, y + 2.14)
    drawing.square("topvia1", via_x, via_y, 0.42)
    drawing.box("metal5", x + UNIT, via_y - 0.31, via_x + 0.31, via_y + 0.31)


def draw_dummy_tie(drawing, column, row):
    """Both plates of a ring dummy on avss; the bottom row also drops to the avss rail."""
    x, y = mim_origin(column, row)
    middle_x, middle_y = x + UNIT / 2, y + UNIT / 2
    if row == 0:
        drawing.box("metal5", middle_x - 2.4, y - 0.6, middle_x + 2.4, AVSS_RAIL[0])
        drawing.box("topmetal1", middle_x - 1.0, y + 0.13, middle_x + 1.0, y - 1.74)
        drawing.square("topvia1", middle_x, y - 1.11, 0.42)
        stack_x, stack_y = middle_x + 1.6, sum(AVSS_RAIL) / 2
        for via in ("via4", "via3", "via2", "via1"):
            drawing.square(via, stack_x, stack_y, 0.19)
        for metal in ("metal4", "metal3", "metal2"):
            drawing.square(metal, stack_x, stack_y, 0.5)
    elif row == 4:
        drawing.box("metal5", middle_x - 2.4, y + UNIT, middle_x + 2.4, y + UNIT + 1.42)
        drawing.box("topmetal1", middle_x - 1.0, y + UNIT - 0.13, middle_x + 1.0, y + UNIT + 1.74)
        drawing.square("topvia1", middle_x, y + UNIT + 1.11, 0.42)
    elif column == 0:
        drawing.box("metal5", x - 1.42, middle_y - 2.4, x, middle_y + 2.4)
        drawing.box("topmetal1", x - 1.74, middle_y - 1.0, x + 0.13, middle_y + 1.0)
        drawing.square("topvia1", x - 1.11, middle_y, 0.42)
    else:
        drawing.box("metal5", x + UNIT, middle_y - 2.4, x + UNIT + 1.42, middle_y + 2.4)
        drawing.box("topmetal1", x + UNIT - 0.13, middle_y - 1.0, x + UNIT + 1.74, middle_y + 1.0)
        drawing.square("topvia1", x + UNIT + 1.11, middle_y, 0.42)


# TRANSISTOR STRIP
def draw_strip(drawing, x_start):
    x = x_start
    for kind, width, length, fingers, nets, gate in device_list():
        x = draw_device(drawing, kind, width, length, fingers, nets, gate, x)
    return x


def draw_device(drawing, kind, width, length, fingers, nets, gate, x):
    """One PCell with its strips and gates stubbed to the channel tracks; returns the next x."""
    finger_width = width / fingers
    pitch = length + 0.38
    name = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
    params = {"model": name, "w": "%gu" % width, "l": "%gu" % length, "ng": str(fingers)}
    if kind == "n":
        bottom, edge, direction = N_ROW_BOTTOM, N_ROW_BOTTOM, -1
        drawing.pcell("nmosHV", params, x, bottom)
    else:
        bottom, edge, direction = P_ROW_TOP - finger_width, P_ROW_TOP, 1
        drawing.pcell("pmosHV", params, x, bottom)

    for strip, net in enumerate(nets):
        if kind == "p" and net == "y":
            net = "y_pmos"
        strip_x = x + 0.15 + strip * pitch
        end = track_y(net) + direction * 0.145
        drawing.box("metal1", strip_x - 0.08, edge, strip_x + 0.08, end)
        drawing.via_to_track(net, strip_x)

    for finger in range(fingers):
        gate_x = x + 0.34 + length / 2 + finger * pitch
        head = edge + direction * 0.53
        drawing.box("poly", gate_x - length / 2, edge + direction * 0.1, gate_x + length / 2, head)
        contact_y = edge + direction * 0.38
        drawing.square("cont", gate_x, contact_y, 0.16)
        end = track_y(gate) + direction * 0.145
        drawing.box("metal1", gate_x - 0.08, contact_y - direction * 0.13, gate_x + 0.08, end)
        drawing.via_to_track(gate, gate_x)
    return x + fingers * pitch + 0.3 + DEVICE_GAP


def draw_supplies(drawing, x_left, x_right):
    # rails with their taps
    drawing.box("metal1", x_left, AVSS_RAIL[0], x_right, AVSS_RAIL[1])
    drawing.box("metal1", x_left - 1.0, AVDD_RAIL[0], x_right + 1.0, AVDD_RAIL[1])
    tap_y = sum(AVSS_RAIL) / 2
    well_tap_y = sum(AVDD_RAIL) / 2
    x = x_left + 0.5
    while x + 1.0 < x_right:
        drawing.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x, tap_y - 0.39)
        drawing.pcell("ntap1", {"w": "1u", "l": "0.78u"}, x, well_tap_y - 0.39)
        x += 8.0

    # straps from the rails to the channel tracks at both ends
    for strap_x in (x_left + 0.25, x_right - 0.25):
        drawing.box("metal1", strap_x - 0.08, AVSS_RAIL[0], strap_x + 0.08, track_y("avss") - 0.145)
        drawing.via_to_track("avss", strap_x)
    for strap_x in (x_left - 0.75, x_right + 0.75):
        drawing.box("metal1", strap_x - 0.08, AVDD_RAIL[1], strap_x + 0.08, track_y("avdd") + 0.145)
        drawing.via_to_track("avdd", strap_x)

    # wells and implants over the whole strip
    drawing.box("tgo", x_left - 2.0, AVSS_RAIL[1] + 0.6, x_right + 2.0, AVDD_RAIL[0] - 1.0)
    drawing.box("nwell", x_left - 1.8, P_ROW_TOP + 0.8, x_right + 1.8, AVDD_RAIL[0] - 0.7)
    drawing.box("psd", x_left - 0.5, P_ROW_TOP + 0.8, x_right + 0.5, P_ROW_TOP - 4.5)


def draw_sampler(layout):
    cell = layout.create_cell("sampler")
    drawing = Drawing(layout, cell)
    draw_array(drawing)
    x_left = 1.0
    x_right = draw_strip(drawing, x_left + 1.0) + 0.5
    draw_supplies(drawing, x_left, x_right)
    drawing.tracks()

    for port in PORTS:
        points = drawing.track_points[port]
        y = track_y(port)
        x = min(points)
        drawing.box("metal2_pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        drawing.label("metal2_pin", x, y, port)

    # INNER NET NAMES
    # Text alone, so that the flat extracted netlist keeps the names that the benches probe
    # (xbank/top1 becomes xbank_top1).
    for net in PROBED:
        name = net if net in ("y", "z") else "xbank_" + net
        drawing.label("metal2_text", min(drawing.track_points[net]), track_y(net), name)
    return cell
