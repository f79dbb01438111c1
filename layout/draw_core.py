# Mixer core layout

import klayout.db as db

from bias import place_bias
from primitives import at, block, diagonal, insert, label, new_layout, place, rect, stack, tap, via_array, write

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
    "shunt": ("rsil", {"w": 0.5, "l": 50}),
    "tail": ("npn13G2", {"Nx": 10}),
    "tail_emitter": ("rsil", {"w": 10, "l": 22.57}),
    "tail_keep_alive": ("nmosHV", {"w": 20, "l": 1, "ng": 2}),
    "tie": ("ptap1", {"w": 1, "l": 1}),
}


def device(cell, kind, x, y, flip=False, rotate=0):
    """Place a device of one of the sizes above, mirrored about its own x axis by flip and then turned by
    rotate quarter turns."""
    name, params = SIZES[kind]
    values = {key: value * 1e-6 if key in "wl" else value for key, value in params.items()}
    return place(cell, name, values, x, y, flip, rotate)


def rsil_heads(kind, resistor):
    """The Metal1 heads of a placed rsil: the near one at its origin, then the far one."""
    width, length = SIZES[kind][1]["w"], SIZES[kind][1]["l"]
    heads = (db.DBox(0.02, -0.33, width - 0.02, -0.07), db.DBox(0.02, length + 0.07, width - 0.02, length + 0.33))
    return [resistor.trans * head for head in heads]


def mos_fingers(cell, kind):
    """Place an nMOS; its finger width and the x of its source and drain strips."""
    params = SIZES[kind][1]
    pitch = params["l"] + 0.38
    device(cell, kind, 0, 0)
    return params["w"] / params["ng"], [0.15 + n * pitch for n in range(params["ng"] + 1)]


def gate_bar(cell, kind, bottom):
    """A poly bar 0.44 um high across every gate, contacted along its middle; the x where its contacts end."""
    params = SIZES[kind][1]
    left, right = 0.34, 0.34 + params["l"] + (params["ng"] - 1) * (params["l"] + 0.38)
    rect(cell, "GatPoly", left, bottom, right, bottom + 0.44)
    count = int((right - left - 0.14 + 0.18) // 0.34)
    start = (left + right) / 2 - (count * 0.34 - 0.18) / 2
    for n in range(count):
        rect(cell, "Cont", start + n * 0.34, bottom + 0.14, start + n * 0.34 + 0.16, bottom + 0.30)
    return start + count * 0.34 - 0.13


def sink(layout, kind, name):
    """A keep-alive nMOS: gates on a poly bar under the fingers, drains joined by a Metal2 bar above them
    and sources down to a Metal2 bus over a substrate tie."""
    cell = layout.create_cell(name)
    finger, strips = mos_fingers(cell, kind)

    # join the gates under the fingers
    end = gate_bar(cell, kind, -0.62)
    bar = rect(cell, "M1", -1.6, -0.52, end, -0.28)
    gate = rect(cell, "M1", -1.6, -0.7, -0.6, -0.1)

    # join the drains above the fingers, clear of the gates
    # The kit's 0.16 um strips carry an inner strip's 0.2 mA (0.36 mA below 0.36 um, Process Specification
    # section 2.15), so they stay as drawn.
    for x in strips[1::2]:
        rect(cell, "M1", x - 0.08, finger, x + 0.08, finger + 0.6)
        rect(cell, "M1", x - 0.15, finger + 0.6, x + 0.15, finger + 1.6)
        via_array(cell, "M1", x - 0.15, finger + 0.6, x + 0.15, finger + 1.6)
    drain = rect(cell, "M2", strips[1] - 0.3, finger + 0.6, strips[-1] + 0.3, finger + 1.6)

    # take the sources past the gate bar to a bus under it
    for x in strips[0::2]:
        rect(cell, "M1", x - 0.15, 0, x + 0.15, finger)
        via_array(cell, "M1", x - 0.15, 0.3, x + 0.15, 1.3)
        rect(cell, "M2", x - 0.3, -2.4, x + 0.3, 1.3)
    source = rect(cell, "M2", strips[0] - 0.3, -3.4, strips[-1] + 0.3, -2.4)

    # tie the substrate under the source bus
    for x in range(0, int(strips[-1]) + 1, 2):
        device(cell, "tie", x, -4.6)
        via_array(cell, "M1", x + 0.08, -4.52, x + 0.92, -3.68)
    rect(cell, "M2", strips[0] - 0.3, -4.52, strips[-1] + 0.3, -3.4)
    return cell, {"gate": gate, "bar": bar, "source": source, "drain": drain}


def wired_mos(layout, kind, bus):
    """An nMOS cell with its gates on a poly bar, sources down to a Metal2 bus and drains up to a Metal3 bus."""
    cell = layout.create_cell(f"{kind}_wired")
    finger, strips = mos_fingers(cell, kind)

    # join the gates
    end = gate_bar(cell, kind, finger + 0.18)
    rect(cell, "M1", -1.6, finger + 0.28, end, finger + 0.52)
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
        device(cell, "tie", x, -1.5 - bus / 2)
        via_array(cell, "M1", x + 0.08, -1.42 - bus / 2, x + 0.92, -0.58 - bus / 2)
    return cell, {"gate": gate, "source": source, "drain": drain}


# quad, with the gcp pair (XQ1, XQ2) on the left half and the gcn pair (XQ3, XQ4) on the right.
# Row 0 is flipped above the output channel and row 1 lies below it. Each half is a cross-quad of its
# pair, so every output owns one run of the channel that zig-zags once across each half.
QUAD_PITCH = 7.65
QUAD_ROW = 6.5
QUAD = {  # name: row, column, collector, base
    "XQ1A": (0, 0, "outp", "qbp"),
    "XQ1B": (0, 1, "outp", "qbp"),
    "XQ2A": (0, 2, "outn", "qbn"),
    "XQ2B": (0, 3, "outn", "qbn"),
    "XQ3A": (0, 4, "outn", "qbp"),
    "XQ3B": (0, 5, "outn", "qbp"),
    "XQ4A": (0, 6, "outp", "qbn"),
    "XQ4B": (0, 7, "outp", "qbn"),
    "XQ2C": (1, 0, "outn", "qbn"),
    "XQ2D": (1, 1, "outn", "qbn"),
    "XQ1C": (1, 2, "outp", "qbp"),
    "XQ1D": (1, 3, "outp", "qbp"),
    "XQ4C": (1, 4, "outp", "qbn"),
    "XQ4D": (1, 5, "outp", "qbn"),
    "XQ3C": (1, 6, "outn", "qbp"),
    "XQ3D": (1, 7, "outn", "qbp"),
}
# emitter straps on Metal2, each toward the tap in the middle of its own half row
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
QUAD_EDGE = 3.5 * QUAD_PITCH + 4.275
TAP_X = 2 * QUAD_PITCH
RISER_X = 3.0
CHANNEL_EDGE = 2.15
# LO tracks of a row, 0.6 um each, outward from the base bar
LO_INNER = (0.58, 1.18)
LO_OUTER = (3.58, 4.18)
# LO spines left of the quad: outer, middle and inner
SPINES = ((-QUAD_EDGE - 10.0, -QUAD_EDGE - 8.0), (-QUAD_EDGE - 6.5, -QUAD_EDGE - 4.5), (-QUAD_EDGE - 3.0, -QUAD_EDGE - 1.0))
PAIR_Y = 8.45
PAIR_HUB = (PAIR_Y - 3.775, PAIR_Y - 1.775)


def quad_x(column):
    return (column - 3.5) * QUAD_PITCH


def quad(layout):
    cell = layout.create_cell("quad")
    edge = QUAD_EDGE

    def box(x, row, u1, v1, u2, v2):
        """A box at a quad device, u across from its emitter centre and v out toward its collector."""
        return at(x, QUAD_ROW if row == 0 else -QUAD_ROW, row == 0, u1, v1, u2, v2)

    # plan the output channel, a run of the collector nets of each row right under the collector bars
    # An end run carries two switches, 3 mA on average, and a middle run four, 6 mA at its riser.
    top = [next(v[2] for v in QUAD.values() if v[:2] == (0, c)) for c in range(8)]
    bottom = [next(v[2] for v in QUAD.values() if v[:2] == (1, c)) for c in range(8)]
    assert all(a != b for a, b in zip(top, bottom)), "each column must feed both outputs"
    breaks = [c for c in range(1, 8) if top[c] != top[c - 1]]
    assert len(breaks) == 2, "the channel plan needs an end run, a middle run and an end run in each row"
    spans = [(0, breaks[0] - 1), (breaks[0], breaks[1] - 1), (breaks[1], 7)]
    segments = {}
    for row, nets in ((0, top), (1, bottom)):
        for n, (first, last) in enumerate(spans):
            x1 = -edge + 2.0 if first == 0 else quad_x(first) - 1.5
            x2 = edge - 2.0 if last == 7 else quad_x(last) + 1.5
            segments[row, n] = (nets[first], rect(cell, "M3", *box(x1, row, 0, CHANNEL_EDGE, x2 - x1, CHANNEL_EDGE + 1.5)))
            if n == 1:
                # widen the middle run toward its riser, 0.75 um for each switch's 1.5 mA beyond the first two
                rect(cell, "M3", *box(quad_x(first), row, -0.9, CHANNEL_EDGE, quad_x(last) - quad_x(first) + 0.9,
                                      CHANNEL_EDGE + 2.25))
                rect(cell, "M3", *box(-RISER_X - 2.0, row, 0, CHANNEL_EDGE, 2 * RISER_X + 4.0, CHANNEL_EDGE + 3.0))

    # cross each end run over to the middle run of the other row
    # The net leaving the upper row drops on Metal3 and the other one climbs over it on Metal4.
    for n, boundary in ((0, quad_x(breaks[0]) - QUAD_PITCH / 2), (2, quad_x(breaks[1]) - QUAD_PITCH / 2)):
        side = -1 if n == 0 else 1
        for row in (0, 1):
            assert segments[row, n][0] == segments[1 - row, 1][0], "an end run must meet the middle run below it"
        high_end, low_end = segments[0, n][1], segments[1, n][1]
        high_mid, low_mid = segments[0, 1][1], segments[1, 1][1]
        # Set the drop toward the end run, clear of the emitter trunk over the boundary.
        x1, x2 = (boundary - 2.0, boundary - 0.5) if side < 0 else (boundary + 0.5, boundary + 2.0)
        rect(cell, "M3", x1, low_mid.bottom, x2, high_end.top)
        if side < 0:
            rect(cell, "M3", high_end.right, high_end.bottom, x2, high_end.top)
            rect(cell, "M3", x1, low_mid.bottom, low_mid.left, low_mid.top)
        else:
            rect(cell, "M3", x1, high_end.bottom, high_end.left, high_end.top)
            rect(cell, "M3", low_mid.right, low_mid.bottom, x2, low_mid.top)
        inner = low_end.right if side < 0 else low_end.left
        outer = high_mid.left if side < 0 else high_mid.right
        xa, xb = (inner - 1.5, inner) if side < 0 else (inner, inner + 1.5)
        xc, xd = (outer, outer + 1.5) if side < 0 else (outer - 1.5, outer)
        stack(cell, "M3", "M4", xa, low_end.bottom, xb, low_end.top)
        stack(cell, "M3", "M4", xc, high_mid.bottom, xd, high_mid.bottom + 1.5)
        rect(cell, "M4", xa, -0.75, xb, low_end.bottom)
        rect(cell, "M4", min(xa, xc), -0.75, max(xb, xd), 0.75)
        rect(cell, "M4", xc, -0.75, xd, high_mid.bottom)

    # lay the LO tracks: qbn inside in row 0 and qbp inside in row 1, each inner track the full row long for
    # the shunt's head, each outer one just past its last device
    lo = {}
    for row, inner, outer in ((0, "qbn", "qbp"), (1, "qbp", "qbn")):
        last = max(column for r, column, collector, base in QUAD.values() if r == row and base == outer)
        for net, (v1, v2), x1, x2 in ((inner, LO_INNER, SPINES[2][0], quad_x(7) + 1.5),
                                      (outer, LO_OUTER, SPINES[0][0], quad_x(last) + 0.7)):
            lo[row, net] = rect(cell, "M3", *box(x1, row, 0, -1.02 - v1, x2 - x1, -1.02 - v2))

    for name, (row, column, collector, base) in QUAD.items():
        x = quad_x(column)
        flip = row == 0
        device(cell, "quad", x - 0.925, QUAD_ROW if flip else -QUAD_ROW, flip)

        # drop the collector into its run
        # 1.5 mA on average, four vias a level. The Metal2 pad stays 0.9 um clear of the emitter's.
        net, track = segments[row, [i for i, (a, b) in enumerate(spans) if a <= column <= b][0]]
        assert net == collector, f"{name} is not over its {collector} run"
        rect(cell, "M1", *box(x, row, -0.85, 1.02, 0.85, 2.0))
        stack(cell, "M1", "M2", *box(x, row, -0.85, 1.65, 0.85, 1.95))
        rect(cell, "M2", *box(x, row, -0.85, 1.65, 0.85, CHANNEL_EDGE + 0.8))
        via_array(cell, "M2", *box(x, row, -0.85, CHANNEL_EDGE, 0.85, CHANNEL_EDGE + 0.8))

        # take the base to its LO track
        track = lo[row, base]
        rect(cell, "M1", *box(x, row, -0.5, -1.02, 0.5, -1.95))
        x1, y1, x2, y2 = box(x, row, -0.5, -1.6, 0.5, -1.9)
        via_array(cell, "M1", x1, y1, x2, y2)
        rect(cell, "M2", x1, min(y1, track.bottom), x2, max(y2, track.top))
        via_array(cell, "M2", x1, track.bottom, x2, track.top)

    # strap each emitter on Metal2 toward the tap of its half row, through the next emitter on the way
    # A strap next to the tap carries two devices, 3 mA on average, on the 1.54 um of the kit's emitter pad,
    # and an outer one 1.5 mA on 0.8 um.
    taps = {}
    for row in (0, 1):
        y = QUAD_ROW if row == 0 else -QUAD_ROW
        for net, side in (("gcp", -1), ("gcn", 1)):
            taps[row, net] = (side * TAP_X, y)
    for name, net in QUAD_EMITTERS.items():
        row, column = QUAD[name][:2]
        x, y = quad_x(column), QUAD_ROW if row == 0 else -QUAD_ROW
        centre = taps[row, net][0]
        assert abs(x - centre) < 2 * QUAD_PITCH, f"{name} is not in the half row of its {net} tap"
        toward = 1 if centre > x else -1
        beside = abs(centre - x) < QUAD_PITCH
        end = centre - toward * 1.0 if beside else x + toward * (QUAD_PITCH - 1.85)
        x1, x2 = sorted((x + toward * 1.85, end))
        half = 0.77 if beside else 0.4
        rect(cell, "M2", x1, y - half, x2, y + half)

    # raise each tap to TopMetal2 and join the two rows of a half with a trunk down toward the gm pair
    # 12 mA on the 2 um trunk.
    trunks = {}
    for net, side in (("gcp", -1), ("gcn", 1)):
        for row in (0, 1):
            tap(cell, *taps[row, net], "M2", "TM2")
        x1, x2 = sorted((side * (TAP_X - 1.0), side * (TAP_X + 1.0)))
        trunks[net] = rect(cell, "TM2", x1, -QUAD_ROW - 1.0, x2, QUAD_ROW + 1.0)

    # raise each output from the middle of its middle run to TopMetal2
    # 12 mA: thirty vias a level, twelve TopVia1 and two TopVia2.
    risers = {}
    for row, side in ((0, 1), (1, -1)):
        net, track = segments[row, 1]
        x = side * RISER_X
        x1, y1, x2, y2 = box(x, row, -1.25, CHANNEL_EDGE + 0.05, 1.25, CHANNEL_EDGE + 2.35)
        stack(cell, "M3", "M4", x1, y1, x2, y2)
        via_array(cell, "M4", x1, y1, x2, y2)
        x1, y1, x2, y2 = box(x, row, -1.95, CHANNEL_EDGE, 1.95, CHANNEL_EDGE + 3.0)
        stack(cell, "M5", "TM2", x1, y1, x2, y2)
        risers[net] = db.DBox(x1, y1, x2, y2)

    # join the LO tracks of both rows on spines at the left end, crossed over on the axis
    # Each net holds the outer place in the half of its buffer device. The loads hang below, so qbp's load
    # current (4 mA) climbs its inner spine, the crossing and its outer spine to its buffer device on 2 um,
    # and qbn's climbs its outer spine to its own. The rest carries no DC and is 1 um.
    (x1, x2), (m1, m2), (i1, i2) = SPINES
    top_outer, top_inner = lo[0, "qbp"], lo[0, "qbn"]
    low_outer, low_inner = lo[1, "qbn"], lo[1, "qbp"]
    rect(cell, "M3", x1, 2.5, x2, PAIR_HUB[1])
    rect(cell, "M3", x2 - 1.0, PAIR_HUB[1], x2, top_outer.top)
    rect(cell, "M3", x1, 2.5, m2, 4.5)
    rect(cell, "M3", m1, -4.5, m2, 4.5)
    rect(cell, "M3", m1, -4.5, i2, -2.5)
    rect(cell, "M3", i1, low_inner.bottom, i2, -2.5)
    rect(cell, "M3", i1, -1.0, i1 + 1.0, top_inner.top)
    rect(cell, "M3", x1, low_outer.bottom, x2, -PAIR_HUB[1])
    rect(cell, "M3", x2 - 1.0, -PAIR_HUB[1], x2, 1.0)
    stack(cell, "M3", "M4", i1, -1.0, i1 + 1.0, 0.0)
    stack(cell, "M3", "M4", x2 - 1.0, -1.0, x2, 0.0)
    rect(cell, "M4", x2 - 1.0, -1.0, i1 + 1.0, 0.0)
    spines = {"qbp": db.DBox(x1, 2.5, x2, top_outer.top), "qbn": db.DBox(x1, low_outer.bottom, x2, 1.0),
              "qbp_inner": db.DBox(i1, low_inner.bottom, i2, -2.5), "qbn_inner": db.DBox(i1, -1.0, i2, top_inner.top)}
    return cell, {"lo": lo, "spines": spines, "trunks": trunks, "risers": risers}


# gm pair in a 2 x 2 common centroid: XQ1 on the upper left and lower right, XQ2 on the upper right and
# lower left. Each quarter is two rows facing one collector track of its own net, so the tracks of a
# channel meet end to end and never run side by side.
GM_ROWS = ["1A 1B 1C 1D 1E 2A 2B 2C 2D 2E".split(),
           "1F 1G 1H 1I 1J 2F 2G 2H 2I 2J".split(),
           "2K 2L 2M 2N 2O 1K 1L 1M 1N 1O".split(),
           "2P 2Q 2R 2S 2T 1P 1Q 1R 1S 1T".split()]
GM_PITCH = 5.8
GM_FACE = 3.33
GM_CHANNEL = 16.5
GM_RESISTOR = 4.2
# outer emitter buses, above and below the middle one
GM_BUS = GM_CHANNEL + GM_FACE + GM_RESISTOR + SIZES["gm_emitter"][1]["l"] + 0.2
BASE_SPINES = (-1.25, 0.0, 1.25)


def gm_x(column):
    return (column - 4.5) * GM_PITCH


def gm_pair(layout):
    cell = layout.create_cell("gm_pair")
    width, length = SIZES["gm_emitter"][1]["w"], SIZES["gm_emitter"][1]["l"]
    ends = (gm_x(0) - 2.0, gm_x(9) + 2.0)
    emitters = []

    # lay the collector tracks, one net on each half of a channel, the upper channel's keyed 1 and the
    # lower one's -1
    # A quarter's ten devices carry 6 mA, taken off at its middle column, so each side carries 2.4 mA on
    # 1.2 um of Metal3.
    tracks = {}
    for half, nets in ((1, ("gcp", "gcn")), (-1, ("gcn", "gcp"))):
        channel = half * GM_CHANNEL
        for net, (x1, x2) in zip(nets, ((gm_x(0) - 0.5, gm_x(4) + 0.5), (gm_x(5) - 0.5, gm_x(9) + 0.5))):
            tracks[half, net] = rect(cell, "M3", x1, channel - 0.6, x2, channel + 0.6)

    # lay the base tracks, one net on each half of a row
    bases = {}
    for row in range(4):
        channel = GM_CHANNEL if row < 2 else -GM_CHANNEL
        flip = row % 2 == 0
        y = channel + (GM_FACE if flip else -GM_FACE)
        v1, v2 = sorted((y + (1 if flip else -1) * 2.2, y + (1 if flip else -1) * 3.0))
        nets = ("bgp", "bgn") if row < 2 else ("bgn", "bgp")
        bases[row, nets[0]] = rect(cell, "M3", ends[0], v1, BASE_SPINES[0] + 0.3, v2)
        bases[row, nets[1]] = rect(cell, "M3", BASE_SPINES[2] - 0.3, v1, ends[1], v2)

    # lay the shared emitter buses over the far resistor heads
    # Each bus gathers its columns' current toward the spine at the right end and gains a layer where it
    # passes 4 mA, from the seventh column on. The middle one (1.2 mA a column) is Metal3 and Metal4, then
    # also Metal5, clear of the emitter trunks where they cross it. An outer one (0.6 mA a column) is
    # Metal5, then also Metal4, two levels above the quad's LO tracks.
    buses = [db.DBox(ends[0], y - 1.0, ends[1] + 14.0, y + 1.0) for y in (GM_BUS, 0.0, -GM_BUS)]
    widened = gm_x(6) - 0.5
    for n, bus in enumerate(buses):
        if n == 1:
            stack(cell, "M3", "M4", bus.left, bus.bottom, bus.right, bus.top)
        else:
            rect(cell, "M5", bus.left, bus.bottom, bus.right, bus.top)
        stack(cell, "M4", "M5", widened, bus.bottom, bus.right, bus.top)

    for row, names in enumerate(GM_ROWS):
        half = 1 if row < 2 else -1
        channel = half * GM_CHANNEL
        flip = row % 2 == 0
        y = channel + (GM_FACE if flip else -GM_FACE)
        sign = -1 if flip else 1
        for column, name in enumerate(names):
            x = gm_x(column)
            side, letter = name[0], name[1].lower()
            net = "gcp" if side == "1" else "gcn"
            outward = -1 if column < 5 else 1
            device(cell, "gm", x, y, flip)

            # drop the collector into its track
            track = tracks[half, net]
            assert track.left <= x <= track.right, f"XQ{name} is not over its {net} track"
            rect(cell, "M1", *at(x, y, flip, -0.5, 1.01, 0.5, 1.95))
            via_array(cell, "M1", *at(x, y, flip, -0.5, 1.55, 0.5, 1.95))
            rect(cell, "M2", *at(x, y, flip, -0.5, 1.55, 0.5, GM_FACE))
            via_array(cell, "M2", *at(x, y, flip, -0.5, GM_FACE - 0.6, 0.5, GM_FACE))

            # take the base out, away from the middle column, to its track
            track = bases[row, "bgp" if side == "1" else "bgn"]
            u1, u2 = sorted((outward * 0.7, outward * 1.7))
            rect(cell, "M1", *at(x, y, flip, u1, -2.1, u2, -1.02))
            u1, u2 = sorted((outward * 0.75, outward * 1.65))
            via_array(cell, "M1", *at(x, y, flip, u1, -2.1, u2, -1.6))
            x1, y1, x2, y2 = at(x, y, flip, u1, -1.6, u2, -2.1)
            rect(cell, "M2", x1, min(y1, track.bottom), x2, max(y2, track.top))
            via_array(cell, "M2", x1, track.bottom, x2, track.top)

            # strap the emitter to its own resistor, hung outward from the base side
            resistor = device(cell, "gm_emitter", x + sign * width / 2, y - sign * GM_RESISTOR, False, 0 if flip else 2)
            near, far = rsil_heads("gm_emitter", resistor)
            rect(cell, "M1", *at(x, y, flip, -0.48, -GM_RESISTOR + 0.07, 0.48, -GM_RESISTOR + 0.8))
            via_array(cell, "M1", *at(x, y, flip, -0.48, -GM_RESISTOR + 0.07, 0.48, -GM_RESISTOR + 0.8))
            rect(cell, "M2", *at(x, y, flip, -0.45, -0.785, 0.45, -GM_RESISTOR + 0.07))
            emitters.append(("M2", f"e{side}{letter}", db.DPoint(x, y - sign * 1.5)))

            # join the far head to its bus
            bus = min(buses, key=lambda b: abs(b.center().y - far.center().y))
            yb = bus.center().y
            rect(cell, "M1", far.left, min(far.bottom, yb - 0.5), far.right, max(far.top, yb + 0.5))
            level = "M3" if bus is buses[1] else "M4" if far.left > widened else "M5"
            stack(cell, "M1", level, far.left, yb - 0.5, far.right, yb + 0.5)

    # run the base spines down the middle column and cross them over between the quarters
    # bgp holds the left place above and the right place below, bgn the other way round.
    (l1, l2), (m1, m2), (r1, r2) = [(x - 0.3, x + 0.3) for x in BASE_SPINES]
    cross = GM_CHANNEL - GM_FACE - GM_RESISTOR - length / 2
    low = -GM_BUS - 6.0
    high = bases[0, "bgp"].top
    rect(cell, "M2", l1, cross + 1.5, l2, high)
    rect(cell, "M2", l1, cross + 1.5, m2, cross + 2.1)
    rect(cell, "M2", m1, cross - 2.1, m2, cross + 2.1)
    rect(cell, "M2", m1, cross - 2.1, r2, cross - 1.5)
    rect(cell, "M2", r1, low, r2, cross - 1.5)
    rect(cell, "M2", r1, cross - 0.3, r2, high)
    stack(cell, "M2", "M3", r1, cross - 0.3, r2, cross + 0.9)
    rect(cell, "M3", l1, cross - 0.3, r2, cross + 0.9)
    stack(cell, "M2", "M3", l1, cross - 0.3, l2, cross + 0.9)
    rect(cell, "M2", l1, low, l2, cross + 0.9)
    for (row, net), track in bases.items():
        x1, x2 = (l1, l2) if (net == "bgp") == (row < 2) else (r1, r2)
        stack(cell, "M2", "M3", x1, track.bottom, x2, track.top)
    spines = {"bgp": db.DBox(r1, low, r2, low + 1.0), "bgn": db.DBox(l1, low, l2, low + 1.0)}
    return cell, {"tracks": tracks, "buses": buses, "spines": spines, "emitters": emitters}


# LO buffer beside the quad's spines, mirrored about the axis: XQ2 (qbp, lin) above and XQ1 (qbn, lip)
# below, turned so that each collector faces its net's outer spine and each base faces the LO edge. The
# tail pair lies on the axis further out, the loads hang under the spines.
PAIR_X = SPINES[0][0] - 3.75
TAIL_X = PAIR_X - 24.1
TAIL_Y = 4.6
LO_TRACK = (14.0, 15.0)
TBIAS_TRACK = (8.4, 9.2)


def lo_buffer(layout):
    cell = layout.create_cell("lo_buffer")
    ports = {}

    pairs = []
    for sign, base, flip, turns in ((1, "lin", False, 3), (-1, "lip", True, 1)):
        pair = device(cell, "pair", PAIR_X, sign * PAIR_Y, flip, turns)
        pairs.append(pair)

        # strap the collector along its bar on Metal2 and take its middle over to the outer spine on Metal3
        # 4 mA: eighteen Via1 along the bar, 2 mA each way on 1 um of Metal2, ten Via2 and 2 um across.
        rect(cell, "M1", *pair.box(-0.925, 1.02, 6.475, 2.9))
        stack(cell, "M1", "M2", *pair.box(-0.925, 1.9, 6.475, 2.9))
        hub = rect(cell, "M3", *pair.box(1.775, 1.9, 3.775, 2.9))
        via_array(cell, "M2", hub.left, hub.bottom, hub.right, hub.top)
        rect(cell, "M3", hub.left, hub.bottom, SPINES[0][1], hub.top)

        # take the base along its bar and out to the LO track
        rect(cell, "M1", *pair.box(-0.975, -2.3, 6.525, -1.02))
        strip = db.DBox(*pair.box(-0.925, -2.3, 6.475, -1.6))
        stack(cell, "M1", "M3", strip.left, strip.bottom, strip.right, strip.top)
        y1, y2 = sorted((sign * LO_TRACK[0], sign * LO_TRACK[1]))
        rect(cell, "M3", strip.left, min(strip.bottom, y1), strip.right, max(strip.top, y2))
        ports[base] = rect(cell, "M3", TAIL_X - 20.0, y1, strip.right, y2)

    # double the emitters on Metal3 through the axis, 4 mA each, and run the tail node out to the tail
    # pair on Metal2 and Metal3 for 8 mA
    pad = db.DBox(*pairs[0].box(-0.925, -0.785, 6.475, 0.77))
    stack(cell, "M2", "M3", pad.left, -pad.top, pad.right, pad.top)
    stack(cell, "M2", "M3", TAIL_X - 1.0, -1.7, pad.left - 0.3, 1.7)
    rect(cell, "M2", pad.left - 0.3, -1.7, pad.left, 1.7)
    rect(cell, "M3", pad.left - 0.3, -1.7, pad.left, 1.7)

    far = 1.85 * (SIZES["tail"][1]["Nx"] - 1) + 0.925
    for sign in (1, -1):
        flip = sign > 0
        y = sign * TAIL_Y
        device(cell, "tail", TAIL_X, y, flip)

        # drop the collector along its bar onto the tail node
        # 4 mA: the bar's whole length of vias.
        rect(cell, "M1", *at(TAIL_X, y, flip, -0.925, 1.02, far, 2.3))
        via_array(cell, "M1", *at(TAIL_X, y, flip, -0.925, 1.6, far, 2.3))
        x1, y1, x2, y2 = at(TAIL_X, y, flip, -0.925, 1.6, far, 2.3)
        rect(cell, "M2", x1, min(y1, -sign * 1.7), x2, max(y2, -sign * 1.7))

        # take the base up to its tbias track
        rect(cell, "M1", *at(TAIL_X, y, flip, -0.975, -2.0, far + 0.05, -1.02))
        y1, y2 = sorted((sign * TBIAS_TRACK[0], sign * TBIAS_TRACK[1]))
        track = rect(cell, "M3", TAIL_X - 5.5, y1, TAIL_X + far, y2)
        for u in (0.0, far / 2, far - 1.0):
            x1, y1, x2, y2 = at(TAIL_X, y, flip, u - 0.5, -2.0, u + 0.5, -1.5)
            via_array(cell, "M1", x1, y1, x2, y2)
            rect(cell, "M2", x1, min(y1, track.bottom), x2, max(y2, track.top))
            via_array(cell, "M2", x1, track.bottom, x2, track.top)

        # double the emitter on Metal3 and run it out to the tail resistor
        # One 1.555 um pad carries only 3.1 mA of the device's 4 mA.
        x1, y1, x2, y2 = at(TAIL_X, y, flip, -0.925, -0.785, far, 0.77)
        stack(cell, "M2", "M3", x1, y1, x2, y2)
        rect(cell, "M3", TAIL_X - 9.0, y1, x2, y2)

    # join the tbias tracks at the outer end
    ports["tbias"] = rect(cell, "M4", TAIL_X - 5.5, -TBIAS_TRACK[1], TAIL_X - 4.5, TBIAS_TRACK[1])
    for sign in (1, -1):
        y1, y2 = sorted((sign * TBIAS_TRACK[0], sign * TBIAS_TRACK[1]))
        stack(cell, "M3", "M4", TAIL_X - 5.5, y1, TAIL_X - 4.5, y2)

    # stand the tail resistor up at the outer end, both emitters into its upper head
    # 8 mA on 2 um of Metal3 and Metal4.
    length = SIZES["tail_emitter"][1]["l"]
    near, far_head = rsil_heads("tail_emitter", device(cell, "tail_emitter", TAIL_X - 9.5, length / 2 - 0.6, False, 2))
    stack(cell, "M1", "M3", near.left, near.bottom, near.right, near.top + 0.6)
    rect(cell, "M3", near.left, near.bottom, TAIL_X - 7.0, near.top + 0.6)
    stack(cell, "M3", "M4", TAIL_X - 9.0, -TAIL_Y - 0.785, TAIL_X - 7.0, near.top + 0.6)
    stack(cell, "M1", "M3", far_head.left, far_head.top - 1.7, far_head.right, far_head.top)
    ports["gnd"] = db.DBox(far_head.left, far_head.top - 1.7, far_head.right, far_head.top)

    # place the keep-alive sink below the lower tail and run its drain up to the tail node
    pins = insert(cell, sink(layout, "tail_keep_alive", "tail_keep_alive"), PAIR_X - 12.0, -LO_TRACK[1] - 14.0)
    drain = pins["drain"]
    stack(cell, "M2", "M4", drain.left, drain.bottom, drain.left + 1.0, drain.top)
    rect(cell, "M4", drain.left, drain.bottom, drain.left + 1.0, 1.7)
    stack(cell, "M3", "M4", drain.left, -1.7, drain.left + 1.0, 1.7)
    ports["kgate"] = pins["gate"]
    ports["sink"] = pins["source"]
    return cell, ports


def place_quad(parent, x=0.0, y=0.0, mirror=False):
    """Place the quad in a parent cell, its centre at (x, y); its ports in the parent's frame."""
    return insert(parent, block(parent.layout(), quad), x, y, mirror)


def place_lo_buffer(parent, x=0.0, y=0.0, mirror=False):
    """Place the LO buffer in a parent cell. It is drawn around the quad's centre, so (x, y) is where that
    centre lies."""
    return insert(parent, block(parent.layout(), lo_buffer), x, y, mirror)


def place_gm_pair(parent, x=0.0, y=0.0, mirror=False):
    """Place the gm pair in a parent cell, the centre of its middle emitter bus at (x, y)."""
    return insert(parent, block(parent.layout(), gm_pair), x, y, mirror)


# floorplan around the quad's centre: the LO buffer on its left, the gm pair right under it, the shared
# emitter resistors and the mode switch below the gm pair and the bias block on the right, mirrored so
# that its ports face the bottom edge. The balun attaches at the top edge over the quad, the LO tank at
# the top edge over the spines, the LO network at the left edge and the IF network and supplies at the
# bottom.
NORTH = 17.0
GAP = 2.0
X_SPINE = (40.1, 42.1)
SINK_X = 30.0
BIAS_X = 45.0
RESISTOR_LOW = -127.0
def land(cell, x, y, top):
    """A 6 mA landing from a thick trunk down to a Metal3 track."""
    tap(cell, x, y, "M3", top, upright=True)


def core(layout):
    top = layout.create_cell("upmixer_core")
    quad_ports = place_quad(top)
    buffer_ports = place_lo_buffer(top)
    quad_bottom = -(QUAD_ROW + 1.02 + LO_OUTER[1])
    gm_y = quad_bottom - GAP - GM_BUS - 1.0
    gm_ports = place_gm_pair(top, 0.0, gm_y)
    tracks, buses = gm_ports["tracks"], gm_ports["buses"]
    upper, lower = GM_CHANNEL + gm_y, -GM_CHANNEL + gm_y

    # drop each emitter trunk to its upper quarter and cross over at 45 degrees to the lower one, gcp on
    # TopMetal2 and gcn under it on TopMetal1. 12 mA on 2 um down to the upper quarter, 6 mA below it.
    for net, side in (("gcp", -1), ("gcn", 1)):
        x, lower_x = side * TAP_X, -side * TAP_X
        metal, half = ("TM2", 1.0) if net == "gcp" else ("TM1", 1.05)
        trunk = quad_ports["trunks"][net]
        rect(top, "TM2", trunk.left, upper - 1.0, trunk.right, trunk.top)
        land(top, x, upper, "TM2")
        land(top, lower_x, lower, metal)
        start = lower + abs(lower_x - x)
        rect(top, metal, x - half, start, x + half, upper)
        diagonal(top, metal, x, start, lower_x, lower)

    # run the outputs up to the balun at the top edge
    for net, riser in quad_ports["risers"].items():
        x = riser.center().x
        rect(top, "TM2", x - 1.0, riser.bottom, x + 1.0, NORTH)
        label(top, "TM2", net, x, NORTH - 0.5)

    # hang the DC-neutral shunt along the top LO tracks, from qbp's spine to the end of qbn's inner track,
    # its left head joined to the spine round the end of its body
    spines = quad_ports["spines"]
    inner = quad_ports["lo"][0, "qbn"]
    near, far = rsil_heads("shunt", device(top, "shunt", inner.right - SIZES["shunt"][1]["l"] - 0.35, NORTH - 0.7, False, 3))

    # widen the via pads of the narrow heads to 0.9 um
    middle = near.center().y
    low, high = middle - 0.45, middle + 0.45
    stack(top, "M1", "M3", near.left - 1.0, low, near.right, high)
    below = low - 1.8
    rect(top, "M3", near.left - 1.0, below, near.left - 0.05, high)
    rect(top, "M3", near.left - 1.0, below, spines["qbp"].right, below + 1.0)
    stack(top, "M1", "M3", far.left, low, far.right + 1.0, high)
    rect(top, "M3", far.right - 0.2, inner.bottom, far.right + 1.0, high)

    # bring qbp and qbn to the top edge over their spines, where the LO tank attaches
    qbp, qbn = spines["qbp"], spines["qbn_inner"]
    rect(top, "M3", qbp.right - 1.0, qbp.top, qbp.right, below + 1.0)
    rect(top, "M3", near.left - 1.0, high, near.left - 0.05, NORTH)
    label(top, "M3", "qbp", near.left - 0.5, NORTH - 0.5)
    stack(top, "M3", "M4", qbn.left, qbn.top - 1.0, qbn.left + 1.0, qbn.top)
    rect(top, "M4", qbn.left, qbn.top - 1.0, qbn.left + 1.0, NORTH)
    label(top, "M4", "qbn", qbn.left + 0.5, NORTH - 0.5)

    # hang the loads under the spines, each from the one that meets its own buffer device
    # 4 mA: fifteen vias a level from the head up to the spine.
    width = SIZES["load"][1]["w"]
    heads = []
    for net, spine in (("qbn", spines["qbn"]), ("qbp", spines["qbp_inner"])):
        near, far = rsil_heads("load", device(top, "load", spine.center().x + width / 2, quad_bottom - 1.9, False, 2))
        if net == "qbn":
            stack(top, "M1", "M3", spine.left, near.bottom, spine.right, quad_bottom - 0.8)
            rect(top, "M3", spine.left, quad_bottom - 0.8, spine.right, spine.bottom)
        else:
            stack(top, "M1", "M4", spine.left, near.bottom, spine.right, quad_bottom - 0.8)
            rect(top, "M4", spine.left, quad_bottom - 0.8, spine.right, spine.bottom + 1.0)
            stack(top, "M3", "M4", spine.left, spine.bottom, spine.right, spine.bottom + 1.0)
        heads.append(far)

    # name the gm emitters as the schematic does, so that their devices keep their names
    for metal, text, point in gm_ports["emitters"]:
        label(top, metal, f"xgm/{text}", point.x, point.y)

    # place the keep-alive sinks at the outer ends of the right-hand tracks
    keep_alive = sink(layout, "keep_alive", "keep_alive")
    gates, sources = [], []
    for half, channel, net in ((1, upper, "gcn"), (-1, lower, "gcp")):
        track = tracks[half, net]
        pins = insert(top, keep_alive, SINK_X, channel - keep_alive[1]["drain"].center().y)
        drain = pins["drain"]
        rect(top, "M3", track.right, track.bottom, drain.left + 1.0, track.top)
        via_array(top, "M2", drain.left, drain.bottom, drain.left + 1.0, drain.top)
        gates.append(pins["bar"])
        sources.append(pins["source"])

    # join the shared emitter buses on a TopMetal1 spine at the right end
    # The middle bus brings 12 mA: sixteen TopVia1.
    for bus in buses:
        for metal in ("M3", "M4", "M5", "TM1")[0 if bus is buses[1] else 1:]:
            rect(top, metal, X_SPINE[0] - 2.0, bus.bottom - 1.0, X_SPINE[1], bus.top + 1.0)
        via_array(top, "M5", X_SPINE[0] - 2.0, bus.bottom - 1.0, X_SPINE[1], bus.top + 1.0)
    rect(top, "TM1", X_SPINE[0], RESISTOR_LOW, X_SPINE[1], buses[0].top + 1.0)

    # hang the high-linearity leg and the shared resistor from the spine below the gm pair
    linear, common = SIZES["linear"][1]["l"], SIZES["common"][1]["l"]
    leg, far = rsil_heads("linear", device(top, "linear", X_SPINE[0] - linear - 0.73, buses[2].bottom - 3.5, False, 3))
    rect(top, "M1", far.left, far.bottom, X_SPINE[1], far.top)
    stack(top, "M1", "TM1", X_SPINE[0], far.bottom, X_SPINE[1], far.top)
    shared, far = rsil_heads("common", device(top, "common", X_SPINE[0] - common - 0.73, RESISTOR_LOW + 20.0, False, 3))
    rect(top, "M1", far.left, far.bottom, X_SPINE[1], far.top)
    stack(top, "M1", "TM1", X_SPINE[0], far.bottom, X_SPINE[1], far.top)

    # place the mode switch left of the leg, its drains on the leg's far head, 4 um buses for 7.7 mA
    switch = wired_mos(layout, "switch", 4.0)
    drain = switch[1]["drain"]
    pins = insert(top, switch, leg.left - 3.0 - drain.right, leg.top - 0.5 - drain.top)
    drain, switch_gate, switch_source = (pins[key] for key in ("drain", "gate", "source"))
    stack(top, "M1", "M3", leg.left - 2.0, drain.bottom, leg.right, drain.top)
    rect(top, "M3", drain.right, drain.bottom, leg.left - 2.0, drain.top)

    # place the bias block on the right, mirrored so that its ports face the bottom edge
    ports = place_bias(top, BIAS_X, NORTH - 0.5, mirror=True)

    # set the outline: the left edge at the LO tracks, the bottom under the rails
    west = buffer_ports["lin"].left
    east = ports["outline"].right + 4.0
    south = RESISTOR_LOW - 12.0
    rails = db.DBox(west, south, east, south + 4.0)

    # lay the ground rail on TopMetal1 and the supply rail over it on TopMetal2, 35 mA each on 4 um
    rect(top, "TM1", rails.left, rails.bottom, rails.right, rails.top)
    rect(top, "TM2", rails.left, rails.bottom, rails.right, rails.top)
    label(top, "TM1", "gnd", 0.5 * (west + leg.left), south + 1.0)
    label(top, "TM2", "vcc", 0.5 * (west + leg.left), south + 3.0)

    # lay the bias and control tracks above the rails, each from its bias port westward
    level = {net: rails.top + 1.0 + 1.6 * n for n, net in enumerate(("vblo", "tbias", "mode", "iref"))}
    for net, y in level.items():
        port = ports[net]
        reach = {"vblo": west, "tbias": TAIL_X - 5.5, "mode": switch_gate.left, "iref": PAIR_X - 16.0}[net]
        rect(top, "M3", reach, y, port.right, y + 0.8)
        rect(top, "M2", port.left, y, port.right, port.top)
        via_array(top, "M2", port.left, y, port.right, y + 0.8)
    label(top, "M3", "vblo", west + 0.5, level["vblo"] + 0.4)

    # drop iref, mode and vbgm to the bottom edge, their labels staggered to be read apart
    for n, net in enumerate(("iref", "mode", "vbgm")):
        port = ports[net]
        rect(top, "M2", port.left, south, port.right, port.top)
        label(top, "M2", net, port.center().x, south + 0.5 + 1.5 * n)

    # join the bias block's supply and ground ports to the rails
    for net, metal in (("vcc", "TM2"), ("gnd", "TM1")):
        port = ports[net]
        rect(top, "M2", port.left, port.bottom - 3.0, port.right, port.top)
        stack(top, "M2", metal, port.left, port.bottom - 3.0, port.right, port.bottom - 0.5)
        rect(top, metal, port.left, rails.bottom, port.right, port.bottom - 0.5)

    # take the supply up the right edge to the balun's centre tap at the top
    rect(top, "TM2", east - 2.0, rails.bottom, east, NORTH)
    label(top, "TM2", "vcc", east - 1.0, NORTH - 0.5)

    # feed the loads from the supply rail, up to 4 mA a head: four TopVia1 and a 2 um TopMetal2 drop
    for far in heads:
        x = far.center().x
        rect(top, "M1", far.left, far.bottom - 1.8, far.right, far.top)
        stack(top, "M1", "TM2", x - 2.0, far.bottom - 1.8, x + 2.0, far.top)
        rect(top, "TM2", x - 1.0, rails.bottom, x + 1.0, far.top)

    # ground the shared resistor, the switch, the sinks, the tail resistor and the buffer's sink
    stack(top, "M1", "TM1", shared.left - 1.5, shared.bottom, shared.right, shared.top)
    rect(top, "TM1", shared.left - 1.5, rails.bottom, shared.right, shared.top)
    stack(top, "M2", "TM1", switch_source.left, switch_source.bottom, switch_source.left + 3.0, switch_source.top)
    rect(top, "TM1", switch_source.left, rails.bottom, switch_source.left + 3.0, switch_source.top)
    ground = rect(top, "M2", SINK_X + 7.6, rails.top - 0.5, SINK_X + 8.2, sources[0].top)
    for source in sources:
        rect(top, "M2", source.left, source.bottom, ground.right, source.top)
    stack(top, "M2", "TM1", ground.right - 2.0, rails.bottom, ground.right, rails.top)
    tail_ground = buffer_ports["gnd"]
    stack(top, "M3", "TM1", tail_ground.left, tail_ground.bottom, tail_ground.right, tail_ground.top)
    rect(top, "TM1", tail_ground.left, rails.bottom, tail_ground.left + 2.0, tail_ground.top)
    sink_source = buffer_ports["sink"]
    stack(top, "M2", "TM1", sink_source.left, sink_source.bottom - 0.6, sink_source.left + 2.0, sink_source.top)
    rect(top, "TM1", sink_source.left, rails.bottom, sink_source.left + 2.0, sink_source.top)

    # bring iref up the right of the gm pair to the sinks' gates and up to the buffer's sink
    riser = rect(top, "M2", SINK_X + 8.5, level["iref"], SINK_X + 9.1, gates[0].top + 0.15)
    via_array(top, "M2", riser.left, level["iref"], riser.right, level["iref"] + 0.8)
    for gate in gates:
        rect(top, "M1", gate.right, gate.bottom, riser.right, gate.top)
        stack(top, "M1", "M2", riser.left, gate.bottom - 0.15, riser.right, gate.top + 0.15)
    gate = buffer_ports["kgate"]
    stack(top, "M1", "M4", gate.left, gate.bottom, gate.right, gate.top)
    rect(top, "M4", gate.left, level["iref"], gate.right, gate.top)
    stack(top, "M3", "M4", gate.left, level["iref"], gate.right, level["iref"] + 0.8)

    # bring mode up to the switch's gate and tbias up to the tail bases
    stack(top, "M1", "M4", switch_gate.left, switch_gate.bottom, switch_gate.right, switch_gate.top)
    rect(top, "M4", switch_gate.left, level["mode"], switch_gate.right, switch_gate.top)
    stack(top, "M3", "M4", switch_gate.left, level["mode"], switch_gate.right, level["mode"] + 0.8)
    spine = buffer_ports["tbias"]
    rect(top, "M4", spine.left, level["tbias"], spine.right, spine.bottom)
    stack(top, "M3", "M4", spine.left, level["tbias"], spine.right, level["tbias"] + 0.8)

    # bring the IF bases down to the bottom edge
    for n, (net, spine) in enumerate(gm_ports["spines"].items()):
        rect(top, "M2", spine.left, south, spine.right, spine.top)
        label(top, "M2", net, spine.center().x, south + 0.5 + 1.5 * n)

    # label the LO inputs at the left edge
    for net in ("lip", "lin"):
        track = buffer_ports[net]
        label(top, "M3", net, track.left + 0.5, track.center().y)
    return top


def main():
    layout = new_layout()
    print("drawing the quad, LO buffer, gm pair and bias block")
    top = core(layout)
    box = top.dbbox()
    path = write(layout, "upmixer_core")
    print(f"wrote {path}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
