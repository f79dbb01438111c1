# Mixer core layout

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# device sizes from the schematics, in um
SIZES = {
    "gm": ("npn13G2", {"Nx": 1}),
    "gm_emitter": ("rsil", {"w": 1, "l": 7.36}),
    "common": ("rsil", {"w": 20, "l": 33}),
    "linear": ("rsil", {"w": 12, "l": 16.2}),
    "switch": ("nmosHV", {"w": 200, "l": 0.45, "ng": 20}),
    "keep_alive": ("nmosHV", {"w": 50, "l": 1, "ng": 5}),
    "quad": ("npn13G2", {"Nx": 2}),
    "pair": ("npn13G2", {"Nx": 4}),
    "load": ("rsil", {"w": 5, "l": 79.4}),
    "shunt": ("rsil", {"w": 2, "l": 70}),
    "tail": ("npn13G2", {"Nx": 10}),
    "tail_emitter": ("rsil", {"w": 10, "l": 22.57}),
    "tail_keep_alive": ("nmosHV", {"w": 20, "l": 1, "ng": 2}),
    "tie": ("ptap1", {"w": 1, "l": 1}),
}

GRID = 0.005
LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0),
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0),
    "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0), "TV2": (133, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# via above each metal: layer, size, space, space across an array of more than 3 x 3, enclosure below and above
VIAS = {
    "M1": ("V1", 0.19, 0.22, 0.29, 0.05, 0.05),
    "M2": ("V2", 0.19, 0.22, 0.29, 0.05, 0.05),
    "M3": ("V3", 0.19, 0.22, 0.29, 0.05, 0.05),
    "M4": ("V4", 0.19, 0.22, 0.29, 0.05, 0.05),
    "M5": ("TV1", 0.42, 0.42, 0.42, 0.1, 0.42),
    "TM1": ("TV2", 0.9, 1.06, 1.06, 0.5, 0.5),
}

layout = db.Layout()
layout.dbu = 0.001
devices = {}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, metal, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*LAYERS[metal])).insert(box)
    return box


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(text, snap(x), snap(y)))


def via_array(cell, lower, x1, y1, x2, y2):
    """Fill a box with vias from the metal lower to the one above, inside both enclosures."""
    name, size, space, space_across, below, above = VIAS[lower]
    margin = max(below, above)
    x1, x2, y1, y2 = min(x1, x2) + margin, max(x1, x2) - margin, min(y1, y2) + margin, max(y1, y2) - margin
    columns = int((x2 - x1 + space + 1e-9) // (size + space))
    rows = int((y2 - y1 + space_across + 1e-9) // (size + space_across))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {name} in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
    left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y1 + y2 - rows * size - (rows - 1) * space_across) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space_across)
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal on every level from bottom to top over the box, joined by full via arrays."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(cell, metal, x1, y1, x2, y2)
    for lower in levels[:-1]:
        via_array(cell, lower, x1, y1, x2, y2)


def device(kind):
    if kind not in devices:
        name, params = SIZES[kind]
        values = {key: value * 1e-6 if key in "wl" else value for key, value in params.items()}
        devices[kind] = layout.create_cell(name, "SG13_dev", values)
    return devices[kind]


def place(cell, kind, x, y, flip=False, rotate=0):
    """Place a device, mirrored about its own x axis by flip and then turned by rotate quarter turns."""
    transform = db.DTrans(rotate, flip, db.DVector(snap(x), snap(y)))
    cell.insert(db.DCellInstArray(device(kind).cell_index(), transform))
    return transform


def at(x, y, flip, u1, v1, u2, v2):
    """A box in a device's own frame, for the device placed at (x, y) and perhaps flipped."""
    sign = -1 if flip else 1
    return x + u1, min(y + sign * v1, y + sign * v2), x + u2, max(y + sign * v1, y + sign * v2)


def rsil_heads(kind, transform):
    """The Metal1 heads of a placed rsil: the near one at its origin, then the far one."""
    width, length = SIZES[kind][1]["w"], SIZES[kind][1]["l"]
    heads = (db.DBox(0.02, -0.33, width - 0.02, -0.07), db.DBox(0.02, length + 0.07, width - 0.02, length + 0.33))
    return [transform * head for head in heads]


def wired_mos(kind, bus):
    """An nMOS cell with its gates on a poly bar, sources down to a Metal2 bus and drains up to a Metal3 bus."""
    cell = layout.create_cell(f"{kind}_wired")
    params = SIZES[kind][1]
    fingers, length = params["ng"], params["l"]
    finger = params["w"] / fingers
    pitch = length + 0.38
    place(cell, kind, 0, 0)
    strips = [0.15 + n * pitch for n in range(fingers + 1)]

    # join the gates
    left, right = 0.34, 0.34 + length + (fingers - 1) * pitch
    rect(cell, "GatPoly", left, finger + 0.18, right, finger + 0.62)
    count = int((right - left - 0.14 + 0.18) // 0.34)
    start = (left + right) / 2 - (count * 0.34 - 0.18) / 2
    for n in range(count):
        rect(cell, "Cont", start + n * 0.34, finger + 0.32, start + n * 0.34 + 0.16, finger + 0.48)
    rect(cell, "M1", -1.6, finger + 0.28, start + count * 0.34 - 0.13, finger + 0.52)
    gate = rect(cell, "M1", -1.6, finger - 0.1, -0.8, finger + 0.7)

    # strap sources and drains
    # The kit draws 0.16 um strips. Each is widened and doubled on a higher metal, because the switch's
    # inner strips carry two fingers' 0.77 mA.
    for n, x in enumerate(strips):
        rect(cell, "M1", x - 0.2, 0, x + 0.2, finger)
        if n % 2 == 0:
            rect(cell, "M2", x - 0.35, -1.0, x + 0.35, finger)
            via_array(cell, "M1", x - 0.2, 0, x + 0.2, finger)
        else:
            stack(cell, "M1", "M3", x - 0.2, 0, x + 0.2, finger)
            rect(cell, "M3", x - 0.35, 0, x + 0.35, finger + 1.2)
    source = rect(cell, "M2", strips[0] - 0.35, -1.0 - bus, strips[-1] + 0.35, -1.0)
    drain = rect(cell, "M3", strips[1] - 0.35, finger + 1.2, strips[-2] + 0.35, finger + 1.2 + bus)

    # tie the substrate under the source bus
    for x in range(0, int(strips[-1]) + 1, 2):
        place(cell, "tie", x, -1.5 - bus / 2)
        via_array(cell, "M1", x + 0.08, -1.42 - bus / 2, x + 0.92, -0.58 - bus / 2)
    return cell, {"gate": gate, "source": source, "drain": drain}


# gm pair in a 2-D common centroid of two modules, each a flipped row above its collector channel and a row below
GM_ROWS = ["1A 2A 1B 2B 1C 2C 1D 2D 1E 2E".split(),
           "2F 1F 2G 1G 2H 1H 2I 1I 2J 1J".split(),
           "1K 2K 1L 2L 1M 2M 1N 2N 1O 2O".split(),
           "2P 1P 2Q 1Q 2R 1R 2S 1S 2T 1T".split()]
GM_PITCH = 7.05
GM_ROW = 5.4


def gm_pair():
    cell = layout.create_cell("gm_pair")
    emitters = []
    left, right = -3.35, (len(GM_ROWS[0]) - 1) * GM_PITCH + 3.35
    keep_x = right + 14.6
    width, length = SIZES["gm_emitter"][1]["w"], SIZES["gm_emitter"][1]["l"]
    half = width / 2 - 0.02
    start, end = -6.6, -6.6 - length
    bus = GM_ROW - end + 5.6
    pitch = 2 * bus - 5.5
    modules = [0.0, -pitch]

    # lay the collector channels, gcp above each axis and gcn below
    # Each track carries its own module's ten devices, 5 mA, on 3 um.
    channels = [{"1": rect(cell, "M3", left, y + 0.5, keep_x - 1.5 if y == 0 else right, y + 3.5),
                 "2": rect(cell, "M3", left, y - 3.5, keep_x - 1.5 if y == 0 else right, y - 0.5)} for y in modules]

    # lay the base tracks, each net once outside and once inside
    bases = []
    inner, outer = GM_ROW + 2.6, GM_ROW + 4.0
    for y in modules:
        bases.append({"1": rect(cell, "M3", left - 6.2, y + outer, right + 6.2, y + outer + 1),
                      "2": rect(cell, "M3", left - 6.2, y + inner, right + 6.2, y + inner + 1)})
        bases.append({"1": rect(cell, "M3", left - 6.2, y - inner - 1, right + 6.2, y - inner),
                      "2": rect(cell, "M3", left - 6.2, y - outer - 1, right + 6.2, y - outer)})

    # lay the x buses, 5.5 um for the shared one's 10 mA
    shared = [rect(cell, "M3", left - 4.7, y - 5.5, right + 4.7, y) for y in (bus, -bus + 5.5, -pitch - bus + 5.5)]

    for row, names in enumerate(GM_ROWS):
        flip = row % 2 == 0
        channel = channels[row // 2]
        y = modules[row // 2] + (GM_ROW if flip else -GM_ROW)
        sign = -1 if flip else 1
        for column, name in enumerate(names):
            x = column * GM_PITCH
            side = name[0]
            place(cell, "gm", x, y, flip)

            # drop the collector into its track, each row on its own side of the column
            rect(cell, "M1", *at(x, y, flip, -1.9, 1.01, 1.9, 2.6))
            u1, u2 = (-1.9, -0.7) if flip else (0.7, 1.9)
            via_array(cell, "M1", *at(x, y, flip, u1, 1.06, u2, 2.6))
            track = channel[side]
            rect(cell, "M2", x + u1, y + sign * 1.06, x + u2, track.bottom if flip else track.top)
            via_array(cell, "M2", x + u1, track.bottom, x + u2, track.top)

            # take the base to its track
            rect(cell, "M1", *at(x, y, flip, 0.7, -2.2, 2.3, -1.02))
            via_array(cell, "M1", *at(x, y, flip, 0.75, -2.2, 2.3, -1.3))
            track = bases[row][side]
            rect(cell, "M2", x + 0.75, y - sign * 1.3, x + 2.3, track.top if flip else track.bottom)
            via_array(cell, "M2", x + 0.75, track.bottom, x + 2.3, track.top)

            # strap the emitter to its own resistor
            place(cell, "gm_emitter", x - width / 2, y + sign * start, not flip)
            stack(cell, "M1", "M2", *at(x, y, flip, -half, start + 0.07, half, start + 1.0))
            rect(cell, "M2", *at(x, y, flip, -0.5, start + 1.0, 0.5, 0))
            stack(cell, "M1", "M3", *at(x, y, flip, -half, end - 0.9, half, end - 0.07))
            emitters.append(("M2", f"e{side}{name[1].lower()}", x, y - sign * 3))

    # join the x buses at both ends
    # The spines bring the upper three rows' 15 mA down to the shared resistors, so each is 4 um wide.
    for x1 in (left - 4.7, right + 0.7):
        rect(cell, "M4", x1, shared[-1].bottom, x1 + 4, bus)
        for piece in shared:
            stack(cell, "M3", "M4", x1, piece.bottom, x1 + 4, piece.top)

    # run the base spines, bgp at the left end and bgn at the right
    low = shared[-1].bottom - 41.0
    spines = {"1": rect(cell, "M4", left - 6.2, low, left - 5.2, outer + 1), "2": rect(cell, "M4", right + 5.2, low, right + 6.2, outer + 1)}
    for side, spine in spines.items():
        for tracks in bases:
            stack(cell, "M3", "M4", spine.left, tracks[side].bottom, spine.right, tracks[side].top)

    # lay the ground bus and its spine at the right end
    ground = rect(cell, "M2", left - 4.7, low + 0.5, keep_x + 5.0, low + 4.5)
    rect(cell, "M4", keep_x + 3.0, ground.bottom, keep_x + 5.0, 14.7)
    stack(cell, "M2", "M4", keep_x + 3.0, ground.bottom, keep_x + 5.0, ground.top)

    # place the keep-alive sinks on the upper channel, mirrored about it with their gates outward
    mos, pins = wired_mos("keep_alive", 1.0)
    gates = []
    for turn in (db.DTrans(2, False, db.DVector(keep_x, 12.7)), db.DTrans(2, True, db.DVector(keep_x, -12.7))):
        cell.insert(db.DCellInstArray(mos.cell_index(), turn))
        gate, source = turn * pins["gate"], turn * pins["source"]
        stack(cell, "M1", "M4", gate.left, gate.bottom, gate.right, gate.top)
        rect(cell, "M2", source.left, source.bottom, keep_x + 5.0, source.top)
        stack(cell, "M2", "M4", keep_x + 3.0, source.bottom, keep_x + 5.0, source.top)
        gates.append(gate)
    reference = low + 6.0
    rect(cell, "M4", gate.left, reference, gate.right, max(gate.top for gate in gates))
    stack(cell, "M3", "M4", gate.left, reference, gate.right, reference + 1.0)
    iref = rect(cell, "M3", left - 12.0, reference, gate.right, reference + 1.0)

    # hang the shared resistor and the high-linearity leg from the lowest x bus
    top = shared[-1].bottom
    middle = (left + right) / 2
    common_x = middle - 18
    near, far = rsil_heads("common", place(cell, "common", common_x, top - 1.1 - SIZES["common"][1]["l"]))
    stack(cell, "M1", "M3", far.left, far.bottom, far.right, top + 2.4)
    stack(cell, "M1", "M2", near.left, ground.bottom + 0.5, near.right, near.top)

    linear_x = middle + 6
    near, far = rsil_heads("linear", place(cell, "linear", linear_x, top - 1.17 - SIZES["linear"][1]["l"]))
    stack(cell, "M1", "M3", far.left, far.bottom, far.right, top + 2.4)
    stack(cell, "M1", "M3", near.left, near.bottom - 0.9, near.right, near.top)

    # hang the mode switch from the leg, with 4 um buses for 7.7 mA
    mos, pins = wired_mos("switch", 4.0)
    drain, gate = pins["drain"], pins["gate"]
    switch_x, switch_y = linear_x + 6 - (drain.left + drain.right) / 2, near.bottom - 0.6 - drain.top
    cell.insert(db.DCellInstArray(mos.cell_index(), db.DTrans(db.DVector(switch_x, switch_y))))
    stack(cell, "M1", "M3", switch_x + gate.left, switch_y + gate.bottom, switch_x + gate.right, switch_y + gate.top)
    mode = rect(cell, "M3", left - 12.0, switch_y + gate.bottom, switch_x + gate.right, switch_y + gate.top)

    ports = {"bgp": spines["1"], "bgn": spines["2"], "iref": iref, "mode": mode, "gnd": ground}
    return cell, ports, channels, bus, emitters


# quad, with the gcp pair (XQ1, XQ2) on the left and the gcn pair (XQ3, XQ4) mirrored on the right.
# Row 0 is flipped above the output channel and row 1 lies below it.
QUAD_PITCH = 8.9
QUAD_ROW = 6.5
QUAD = {  # name: row, column, collector, base
    "XQ1A": (0, 0, "outp", "qbp"),
    "XQ2A": (0, 1, "outn", "qbn"),
    "XQ2B": (0, 2, "outn", "qbn"),
    "XQ1B": (0, 3, "outp", "qbp"),
    "XQ3A": (0, 4, "outn", "qbp"),
    "XQ4A": (0, 5, "outp", "qbn"),
    "XQ4B": (0, 6, "outp", "qbn"),
    "XQ3B": (0, 7, "outn", "qbp"),
    "XQ2C": (1, 0, "outn", "qbn"),
    "XQ1C": (1, 1, "outp", "qbp"),
    "XQ1D": (1, 2, "outp", "qbp"),
    "XQ2D": (1, 3, "outn", "qbn"),
    "XQ4C": (1, 4, "outp", "qbn"),
    "XQ3C": (1, 5, "outn", "qbp"),
    "XQ3D": (1, 6, "outn", "qbp"),
    "XQ4D": (1, 7, "outp", "qbn"),
}
# emitter straps, each onto the gcp or gcn bus of its own half row
QUAD_EMITTERS = {
    "XQ1A": "gcp",
    "XQ1B": "gcp",
    "XQ1C": "gcp",
    "XQ1D": "gcp",
    "XQ2A": "gcp",
    "XQ2B": "gcp",
    "XQ2C": "gcp",
    "XQ2D": "gcp",
    "XQ3A": "gcn",
    "XQ3B": "gcn",
    "XQ3C": "gcn",
    "XQ3D": "gcn",
    "XQ4A": "gcn",
    "XQ4B": "gcn",
    "XQ4C": "gcn",
    "XQ4D": "gcn",
}
LO_FEED = 18.5


def quad():
    cell = layout.create_cell("quad")
    edge = 3.5 * QUAD_PITCH + 4.275
    gap = 3.0

    def column_x(column):
        return (column - 3.5) * QUAD_PITCH

    # lay the output channel in quarters, outp on top at the left and below at the right
    # A quarter carries one switch, which takes half its pair's current on average, 6 mA on 3 um.
    outputs = {("outp", -1): rect(cell, "M3", -edge, 0.75, -gap, 3.75), ("outn", -1): rect(cell, "M3", -edge, -3.75, -gap, -0.75),
               ("outn", 1): rect(cell, "M3", gap, 0.75, edge, 3.75), ("outp", 1): rect(cell, "M3", gap, -3.75, edge, -0.75)}

    # lay the LO tracks, each net once outside and once inside
    spine = {"qbp": (-edge - 3.1, -edge - 1.6), "qbn": (-edge - 5.6, -edge - 4.1)}
    bases = [{"qbp": (11.5, 13.0), "qbn": (9.5, 11.0)}, {"qbp": (-11.0, -9.5), "qbn": (-13.0, -11.5)}]
    bases = [{net: rect(cell, "M3", spine[net][0], y1, edge, y2) for net, (y1, y2) in row.items()} for row in bases]

    # lay the emitter buses on Metal4 over each half row
    # The trunk splits a half row, so each side of it carries two devices' 6 mA on 3 um.
    emitters = {}
    for row in (0, 1):
        y = QUAD_ROW if row == 0 else -QUAD_ROW
        emitters[row, "gcp"] = rect(cell, "M4", column_x(0) - 1.85, y - 1.25, column_x(3) + 1.85, y + 1.75)
        emitters[row, "gcn"] = rect(cell, "M4", column_x(4) - 1.85, y - 1.25, column_x(7) + 1.85, y + 1.75)

    for name, (row, column, collector, base) in QUAD.items():
        flip = row == 0
        sign = -1 if flip else 1
        x, y = column_x(column) - 0.925, QUAD_ROW * -sign
        side = -1 if column < 4 else 1
        place(cell, "quad", x, y, flip)

        # drop the collector into its quarter, each row on its own side of the column
        rect(cell, "M1", *at(x, y, flip, -1.9, 1.02, 3.75, 2.6))
        u1, u2 = (-1.9, 0.35) if flip else (1.5, 3.75)
        via_array(cell, "M1", *at(x, y, flip, u1, 1.07, u2, 2.6))
        track = outputs[collector, side]
        rect(cell, "M2", x + u1, y + sign * 1.07, x + u2, track.bottom if flip else track.top)
        via_array(cell, "M2", max(x + u1, track.left), track.bottom, min(x + u2, track.right), track.top)

        # take the base to its LO track
        rect(cell, "M1", *at(x, y, flip, -0.975, -2.2, 2.825, -1.02))
        via_array(cell, "M1", *at(x, y, flip, 0.4, -2.2, 1.45, -1.3))
        track = bases[row][base]
        rect(cell, "M2", x + 0.4, y - sign * 1.3, x + 1.45, track.top if flip else track.bottom)
        via_array(cell, "M2", x + 0.4, track.bottom, x + 1.45, track.top)

    # strap each emitter up to its bus
    for name, net in QUAD_EMITTERS.items():
        row, column = QUAD[name][:2]
        x, y = column_x(column) - 0.925, QUAD_ROW if row == 0 else -QUAD_ROW
        bus = emitters[row, net]
        assert bus.left <= x - 0.925 and x + 2.775 <= bus.right, f"{name} is not over its {net} bus"
        stack(cell, "M2", "M4", *at(x, y, row == 0, -0.925, -0.785, 2.775, 0.77))

    # cross the outputs over, outp on Metal3 and outn on its mirror image on Metal4
    low, high = outputs["outp", 1], outputs["outp", -1]
    rect(cell, "M3", -gap, high.bottom, 1.0, high.top)
    rect(cell, "M3", -0.5, low.bottom, 1.0, high.top)
    rect(cell, "M3", -0.5, low.bottom, gap, low.top)
    low, high = outputs["outn", -1], outputs["outn", 1]
    stack(cell, "M3", "M4", -gap - 1.0, low.bottom, -gap, low.top)
    stack(cell, "M3", "M4", gap, high.bottom, gap + 1.0, high.top)
    rect(cell, "M4", -1.0, high.bottom, gap, high.top)
    rect(cell, "M4", -1.0, low.bottom, 0.5, high.top)
    rect(cell, "M4", -gap, low.bottom, 0.5, low.top)

    # raise the outputs to TopMetal2
    # 12 mA needs 30 vias a level, 9 TopVia1 and 2 TopVia2.
    risers = {}
    for net, side in (("outp", -1), ("outn", 1)):
        x1, x2 = sorted((side * (gap + 1.0), side * (gap + 4.0)))
        track = outputs[net, side]
        stack(cell, "M3", "TM2", x1, track.bottom, x2, track.top + 1.0)
        risers[net] = (x1, x2)

    # drop a trunk from each half toward the gm pair, 6 um of Metal4 for 12 mA
    trunks = {}
    for net, side in (("gcp", -1), ("gcn", 1)):
        x1, x2 = sorted((side * (2 * QUAD_PITCH - 3), side * (2 * QUAD_PITCH + 3)))
        trunks[net] = rect(cell, "M4", x1, -14.0, x2, emitters[0, net].top)

    # run the LO spines, each fed from the buffer at its own end
    spines = {"qbn": rect(cell, "M4", spine["qbn"][0], bases[1]["qbn"].bottom, spine["qbn"][1], LO_FEED + 1),
              "qbp": rect(cell, "M4", spine["qbp"][0], -LO_FEED - 1, spine["qbp"][1], bases[0]["qbp"].top)}
    for row in bases:
        for net, track in row.items():
            stack(cell, "M3", "M4", spine[net][0], track.bottom, spine[net][1], track.top)
    return cell, {"risers": risers, "trunks": trunks, "spines": spines}


# LO buffer, mirrored about its axis with XQ1, its load and qbn above and XQ2, its load and qbp below.
# Its right edge is at x = 0, next to the quad's LO spines.
BUFFER_PAIR = 15.0
BUFFER_TAIL = 4.6
BUFFER_LOAD = 22.0


def lo_buffer():
    cell = layout.create_cell("lo_buffer")
    pair_x = -9.9
    hub = (pair_x + 1.5, pair_x + 4.5)
    tail_x = -35.0
    tail_emitter_x = -40.5
    shunt_x = -93.0
    left = -100.0
    reach = SIZES["shunt"][1]["l"] / 2
    bottom = -reach - 8.0
    ports = {}

    for flip, collector, base in ((False, "qbn", "lip"), (True, "qbp", "lin")):
        sign = -1 if flip else 1

        # place the limiting pair device
        # Its collector strap is the hub of qbn (qbp), from which the line, the load and the quad's link leave.
        y = sign * BUFFER_PAIR
        place(cell, "pair", pair_x, y, flip)
        rect(cell, "M1", *at(pair_x, y, flip, -1.9, 1.02, 7.45, 2.6))
        via_array(cell, "M1", *at(pair_x, y, flip, 1.5, 1.07, 4.5, 2.6))
        line = rect(cell, "M3", left, sign * (reach + 0.5), hub[1], sign * (reach + 2.5))
        rect(cell, "M2", hub[0], y + sign * 1.07, hub[1], line.top if not flip else line.bottom)
        via_array(cell, "M2", hub[0], line.bottom, hub[1], line.top)
        link = rect(cell, "M3", hub[0], sign * (LO_FEED - 1), 1.0, sign * (LO_FEED + 1))
        via_array(cell, "M2", hub[0], link.bottom, hub[1], link.top)
        ports[collector] = line

        # lay the load from the hub to vcc at its far end, with 10 vias or more for 4 mA
        near, far = rsil_heads("load", place(cell, "load", hub[0] + 0.5, sign * BUFFER_LOAD, flip, 3 if flip else 1))
        stack(cell, "M1", "M2", near.left, near.bottom, hub[1], near.top)
        stack(cell, "M1", "TM1", far.left - 3.0, far.bottom, far.right, far.top)
        supply = (far.left - 3.0, far.right)

        # take the base to its LO input track
        rect(cell, "M1", *at(pair_x, y, flip, 4.0, -2.2, 6.525, -1.02))
        via_array(cell, "M1", *at(pair_x, y, flip, 5.0, -2.2, 6.5, -1.3))
        track = rect(cell, "M3", left, sign * 10.0, pair_x + 6.5, sign * 11.0)
        rect(cell, "M2", pair_x + 5.0, y - sign * 1.3, pair_x + 6.5, track.bottom if not flip else track.top)
        via_array(cell, "M2", pair_x + 5.0, track.bottom, pair_x + 6.5, track.top)
        ports[base] = track

        # strap the emitter to the tail node on the axis, 4 mA on 2.1 um
        rect(cell, "M2", *at(pair_x, y, flip, -0.925, -BUFFER_PAIR, 1.2, 0))

        # place the tail device, flipped above the axis so that both collectors face the tail node
        y = sign * BUFFER_TAIL
        place(cell, "tail", tail_x, y, not flip)
        rect(cell, "M1", *at(tail_x, y, not flip, -1.9, 1.02, 18.5, 2.6))
        u1, u2 = (0.0, 8.0) if not flip else (9.5, 17.5)
        via_array(cell, "M1", *at(tail_x, y, not flip, u1, 1.07, u2, 2.6))
        rect(cell, "M2", tail_x + u1, y - sign * 1.07, tail_x + u2, -sign * 3.0)
        via_array(cell, "M2", tail_x + u1, -3.0, tail_x + u2, 3.0)

        # take the tail base to its tbias track
        rect(cell, "M1", *at(tail_x, y, not flip, -0.975, -2.2, 18.525, -1.02))
        track = rect(cell, "M3", tail_x - 3.35, sign * 8.1, -13.7, sign * 9.1)
        for u in (0.0, 8.5, 16.0):
            via_array(cell, "M1", *at(tail_x, y, not flip, u, -2.2, u + 1.5, -1.3))
            rect(cell, "M2", tail_x + u, y + sign * 1.3, tail_x + u + 1.5, track.top if not flip else track.bottom)
            via_array(cell, "M2", tail_x + u, track.bottom, tail_x + u + 1.5, track.top)
        stack(cell, "M3", "M4", -14.7, track.bottom, -13.7, track.top)

        # double the tail emitter on Metal3 out to its resistor
        # One 1.55 um band carries only 3.1 mA of the device's 4 mA.
        x1, y1, x2, y2 = at(tail_x, y, not flip, -0.925, -0.785, 17.575, 0.77)
        rect(cell, "M2", tail_emitter_x + 0.07, y1, x2, y2)
        stack(cell, "M2", "M3", x1, y1, x2, y2)
        rect(cell, "M3", tail_emitter_x + 0.07, y1, x2, y2)

    # lay the tail node on the axis, 4 um for 8 mA
    rect(cell, "M3", tail_x, -3.0, pair_x + 1.2, 3.0)
    via_array(cell, "M2", pair_x - 0.925, -3.0, pair_x + 1.2, 3.0)
    ports["tbias"] = rect(cell, "M4", -14.7, bottom, -13.7, 9.1)

    # lay the tail emitter resistor on the axis, its far head to ground on 5 um for 8 mA
    width = SIZES["tail_emitter"][1]["w"]
    near, far = rsil_heads("tail_emitter", place(cell, "tail_emitter", tail_emitter_x, -width / 2, rotate=1))
    stack(cell, "M1", "M3", near.left, near.bottom, near.right + 1.2, near.top)
    stack(cell, "M1", "M3", far.left - 1.0, far.bottom, far.right, far.top)
    ports["gnd"] = rect(cell, "M3", left, -2.5, far.right, 2.5)

    # join both loads' far heads on the supply spine
    ports["vcc"] = rect(cell, "TM1", supply[0], -BUFFER_LOAD - 5.0, supply[1], BUFFER_LOAD + 5.0)

    # place the keep-alive sink under the lower tail device, turned to fit
    mos, pins = wired_mos("tail_keep_alive", 1.0)
    turn = db.DTrans(3, False, db.DVector(-36.0, -13.6))
    cell.insert(db.DCellInstArray(mos.cell_index(), turn))
    drain, gate, source = (turn * pins[key] for key in ("drain", "gate", "source"))
    stack(cell, "M3", "M4", drain.left, drain.bottom, drain.right, drain.top)
    rect(cell, "M4", drain.left, drain.bottom, drain.right, 1.0)
    stack(cell, "M3", "M4", drain.left, -1.0, drain.right, 1.0)
    stack(cell, "M1", "M4", gate.left, gate.bottom, gate.right, gate.top)
    ports["iref"] = rect(cell, "M4", gate.left, bottom, gate.right, gate.top)
    rect(cell, "M2", -67.0, source.bottom + 0.46, source.left, source.bottom + 1.86)
    rect(cell, "M2", -67.0, source.bottom + 0.46, -65.4, -2.5)
    stack(cell, "M2", "M3", -67.0, -2.5, -65.4, 2.5)

    # hang the DC-neutral shunt between the qbn and qbp lines at the left end
    near, far = rsil_heads("shunt", place(cell, "shunt", shunt_x, -reach))
    stack(cell, "M1", "M3", near.left, -reach - 2.5, near.right, near.top)
    stack(cell, "M1", "M3", far.left, far.bottom, far.right, reach + 2.5)
    return cell, ports


# floorplan around the quad's centre, with the LO buffer on its left, the gm pair below it and the bias block
# under the buffer. The balun attaches at the top edge, the LO network on the left and the IF network at the
# bottom, where iref, mode, vcc and gnd also leave.
BUFFER_X = -41.5
GM_TOP = -21.0
CHANNEL = 15.0
CORRIDOR = -53.0
RAIL = 4.0
BIAS_PORTS = ["iref", "mode", "vbgm", "vblo", "tbias", "vcc", "gnd"]


def bias_ports(cell):
    """The bias block's ports: its Metal2 within a pin's size of each label, since gnd and vcc are rings."""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["M2"]))).merged()
    ports = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).layer != LAYERS["M2"][0]:
            continue
        for text in cell.shapes(index).each():
            if text.is_text() and text.text_string in BIAS_PORTS:
                point = text.dtext.position()
                window = db.DBox(point.x - 1.0, point.y - 0.75, point.x + 1.0, point.y + 0.75).to_itype(layout.dbu)
                found = metal & db.Region(window)
                if not found.is_empty():
                    ports[text.text_string] = found.bbox().to_dtype(layout.dbu)
    missing = set(BIAS_PORTS) - set(ports)
    if missing:
        raise SystemExit(f"the bias block has no Metal2 port for {', '.join(sorted(missing))}")
    return ports


def core(bias):
    top = layout.create_cell("upmixer_core")
    quad_cell, quad_ports = quad()
    buffer_cell, buffer_ports = lo_buffer()
    gm_cell, gm_ports, gm_channels, gm_top, gm_emitters = gm_pair()
    gm_x, gm_y = -(len(GM_ROWS[0]) - 1) * GM_PITCH / 2, GM_TOP - gm_top
    for block, x, y in ((quad_cell, 0, 0), (buffer_cell, BUFFER_X, 0), (gm_cell, gm_x, gm_y)):
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(x, y))))
    buffer_ports = {key: box.moved(db.DVector(BUFFER_X, 0)) for key, box in buffer_ports.items()}
    gm_ports = {key: box.moved(db.DVector(gm_x, gm_y)) for key, box in gm_ports.items()}
    gm_channels = [{side: box.moved(db.DVector(gm_x, gm_y)) for side, box in channel.items()} for channel in gm_channels]

    # set the outline around the blocks and the bias block
    bias_box = bias.dbbox()
    bias_x, bias_y = CORRIDOR - 1.0 - bias_box.right, buffer_ports["tbias"].bottom - CHANNEL - bias_box.top
    north = buffer_ports["qbn"].top + 1.5 + RAIL
    south = min(bias_y + bias_box.bottom, gm_ports["gnd"].bottom) - 1.5 - RAIL
    west = min(bias_x + bias_box.left, buffer_ports["qbn"].left) - 4.0
    east = gm_ports["gnd"].right + 4.0

    # link the buffer's hubs to the quad's LO spines
    for net, sign in (("qbn", 1), ("qbp", -1)):
        spine = quad_ports["spines"][net]
        rect(top, "M3", BUFFER_X, sign * (LO_FEED - 1), spine.right, sign * (LO_FEED + 1))
        stack(top, "M3", "M4", spine.left, sign * (LO_FEED - 1), spine.right, sign * (LO_FEED + 1))

    # land the emitter trunks on every gcp or gcn track of both gm modules
    for net, side in (("gcp", "1"), ("gcn", "2")):
        trunk = quad_ports["trunks"][net]
        rect(top, "M4", trunk.left, gm_channels[-1][side].bottom, trunk.right, trunk.top)
        for channel in gm_channels:
            stack(top, "M3", "M4", trunk.left, channel[side].bottom, trunk.right, channel[side].top)

    # run the outputs to the balun at the top edge
    for net, (x1, x2) in quad_ports["risers"].items():
        rect(top, "TM2", x1, 0.75, x2, north)
        label(top, "TM2", net, (x1 + x2) / 2, north - 1.0)

    # lay the supply rail at the top edge, the buffer's spine and a spine down the right edge
    # TopMetal1 carries the core's 35 mA on 2.4 um, so the 3 um spines and 4 um rails are ample.
    rail = rect(top, "TM1", west, north - RAIL, east, north)
    label(top, "TM1", "vcc", 0, north - 3.5)
    supply = buffer_ports["vcc"]
    rect(top, "TM1", supply.left, buffer_ports["tbias"].bottom - CHANNEL + 1.0, supply.right, rail.top)
    rect(top, "TM1", east - 3.0, south + RAIL + 2.0, east, rail.top)
    label(top, "TM1", "vcc", east - 1.5, south + RAIL + 3.0)

    # lay the ground rail at the bottom edge, a spine up the left edge to the buffer and straps to the gm pair
    ground = rect(top, "TM1", west, south, east, south + RAIL)
    label(top, "TM1", "gnd", 0, south + 1.0)
    line = buffer_ports["gnd"]
    rect(top, "TM1", west, south, west + 3.0, line.top)
    rect(top, "M3", west, line.bottom, line.left, line.top)
    stack(top, "M3", "TM1", west, line.bottom, west + 3.0, line.top)
    bus = gm_ports["gnd"]
    x1, x2 = gm_x - 3.35, -gm_x + 3.35
    stack(top, "M2", "TM1", x1, bus.bottom, x2, bus.top)
    for n in range(5):
        x = x1 + n * (x2 - x1 - 8.0) / 4
        rect(top, "TM1", x, ground.bottom, x + 8.0, bus.top)

    # bring the LO network and tank nets to the left edge
    for net in ("lip", "lin", "qbp", "qbn"):
        track = buffer_ports[net]
        rect(top, "M3", west, track.bottom, track.left, track.top)
        label(top, "M3", net, west + 0.5, track.center().y)

    # bring the IF bases to the bottom edge
    for net in ("bgp", "bgn"):
        spine = gm_ports[net]
        rect(top, "M4", spine.left, south, spine.right, spine.bottom)
        label(top, "M4", net, spine.center().x, south + 0.5)

    # place the bias block under the buffer and raise each port to its own track in the channel above
    top.insert(db.DCellInstArray(bias.cell_index(), db.DTrans(db.DVector(bias_x, bias_y))))
    ports = {net: box.moved(db.DVector(bias_x, bias_y)) for net, box in bias_ports(bias).items()}
    floor = bias_y + bias_box.top + 1.0
    tracks = {net: floor + 1.6 * n for n, net in enumerate(["vbgm", "mode", "iref", "tbias", "vblo"])} | {"vcc": floor + 8.4, "gnd": floor + 11.4}
    corridor = {"iref": CORRIDOR, "mode": CORRIDOR + 2.0, "vbgm": CORRIDOR + 4.0}
    stagger = {"iref": 0.5, "mode": 3.0, "vbgm": 5.5}
    targets = {"tbias": buffer_ports["tbias"], "iref": buffer_ports["iref"], "vcc": supply, "vblo": db.DBox(west, 0, west + 1.0, 0),
               "gnd": db.DBox(west, 0, west + 3.0, 0)}
    for net, port in ports.items():
        y = tracks[net]
        height = 2.0 if net in ("vcc", "gnd") else 1.0
        rect(top, "M2", port.left, port.top - 0.5, port.right, y + height)
        stack(top, "M2", "M3", port.left, y, port.right, y + height)
        ends = [port.left, port.right]
        if net in targets:
            target = targets[net]
            ends += [target.left, target.right]
            if net in ("vcc", "gnd"):
                stack(top, "M3", "TM1", target.left, y, target.right, y + height)
            elif net == "vblo":
                label(top, "M3", net, west + 0.5, y + 0.5)
            else:
                rect(top, "M4", target.left, y, target.right, target.bottom)
                stack(top, "M3", "M4", target.left, y, target.right, y + height)
        if net in corridor:
            x = corridor[net]
            ends += [x, x + 1.0]
            rect(top, "M4", x, south, x + 1.0, y + 1.0)
            stack(top, "M3", "M4", x, y, x + 1.0, y + 1.0)
            label(top, "M4", net, x + 0.5, south + stagger[net])
            if net in gm_ports:
                line = gm_ports[net]
                rect(top, "M3", x, line.bottom, line.left, line.top)
                stack(top, "M3", "M4", x, line.bottom, x + 1.0, line.top)
        rect(top, "M3", min(ends), y, max(ends), y + height)

    # name the gm emitters as the schematic does, so that their devices keep their names
    for metal, text, x, y in gm_emitters:
        label(top, metal, f"xgm/{text}", x + gm_x, y + gm_y)
    return top


def main():
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from bias import draw_bias

    print("drawing the bias block")
    bias = draw_bias(layout)
    print("drawing the gm pair, quad and LO buffer")
    top = core(bias)
    box = top.dbbox()
    os.makedirs(os.path.join("build", "layout"), exist_ok=True)
    path = os.path.join("build", "layout", "upmixer_core.gds")
    layout.write(path)
    print(f"wrote {path}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
