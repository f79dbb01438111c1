# Bias block layout

import math
import os

import klayout.db as db

from primitives import (CONTACT, block, contact, hline, insert, load_kit, new_layout, pin, place, rect, square, via,
                        vline, write)

SCHEMATIC = os.path.join("cells", "bias.spice")

# schematic model: kit PCell and the parameters it takes over
PCELLS = {
    "sg13_hv_nmos": ("nmosHV", ("w", "l", "ng")),
    "sg13_hv_pmos": ("pmosHV", ("w", "l", "ng")),
    "npn13G2": ("npn13G2", ("Nx",)),
    "rsil": ("rsil", ("w", "l")),
    "rhigh": ("rhigh", ("w", "l")),
    "cap_cmim": ("cmim", ("w", "l")),
}

# source and drain of each nMOS, left to right
NMOS = {
    "XMN1": ("gnd", "pd1"),
    "XMN3": ("gnd", "pd2"),
    "XMR": ("gnd", "iref"),
    "XMN4": ("gnd", "pd2s"),
    "XMND": ("gnd", "nref"),
    "XMN2": ("gnd", "vblo"),
    "XMN5": ("pd2s", "pd2"),
    "XMSWR": ("gnd", "xrs"),
    "XMS1": ("gnd", "vbgm"),
    "XMS2": ("gnd", "tbias"),
    "XMS3": ("gnd", "qa"),
    "XMCD": ("qa", "vcg"),
    "XMC": ("cb", "pt"),
}

# drain of each pMOS mirror, left to right, sources on vcc
PMOS = {"XMP1": "pd1", "XMP2": "vcg", "XMP3": "pt", "XMP4": "tbias", "XMP5": "pd2", "XMP6": "vbgm"}

PORTS = ["iref", "mode", "vbgm", "vblo", "tbias", "vcc", "gnd"]
CHANNEL_NETS = ["iref", "mode", "vbgm", "vblo", "tbias", "vcc",
                "pd1", "pd2", "pd2s", "pt", "qa", "vcg", "cb", "nref", "ngm", "xrs"]

# wire and via sizes (um)
PAD = 0.29
WIRE = 0.24
M3_WIRE = 0.3
STACK_PAD = 0.4
TRACK_PITCH = 0.6
DROP_CLEARANCE = 0.55
RAIL = 2.0
SPINE = 2.5
ISLAND = 1.7
MIM_METAL5 = 0.6
PIN_WIDTH = 2.0
PIN_HEIGHT = 1.5
PIN_LEFT = 51.9
PIN_PITCH = 4.0

# device rows (um)
ROW_LEFT = 4.0
DEVICE_GAP = 1.0
BAR = 0.4
BAR_GAP = 0.3
BAR_TO_ACTIVE = 0.5
HIGH_VOLTAGE_MARGIN = (0.27, 0.52)
NPN_GAP = 0.8
NPN_TO_MOS = 1.5

# npn13G2 outline, from the center of its first emitter (um)
EMITTER_PITCH = 1.85
RING = 3.15
RING_IMPLANT = 3.35
RING_TOP = 3.78
DIODE_STRAP = 1.62


def read_sizes(path=SCHEMATIC):
    # Take every device size from the schematic, so that the drawing follows it
    sizes = {}
    inside = False
    with open(path) as deck:
        for line in deck:
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == "bias"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0].upper().startswith("X"):
                values = dict(word.split("=", 1) for word in words if "=" in word)
                model = [word for word in words[1:] if "=" not in word][-1]
                if model not in PCELLS or "m" in values:
                    raise ValueError(f"{words[0]}: no drawing for {model} {values}")
                cell_name, keys = PCELLS[model]
                params = {key: int(values[key]) if key in ("ng", "Nx") else values[key] for key in keys}
                sizes[words[0]] = (cell_name, params)
    return sizes


class Channel:
    # Metal2 tracks between the pMOS row and the rows below it. Wires reach them
    # vertically on Metal1 from either side, so a net whose wire comes down at the
    # same x as another net's wire going up must sit on a higher track.
    def __init__(self, bottom):
        self.bottom = bottom
        self.drops = []
        self.risers = []
        self.reach = {}

    def above(self, net, x, y):
        self.drops.append((net, x, "above", y))

    def below(self, net, x, y):
        self.drops.append((net, x, "below", y))

    def riser(self, net, x, y):
        self.risers.append((net, x, y))

    def extend(self, net, x):
        self.reach.setdefault(net, []).append(x)

    def order(self):
        nets = sorted({drop[0] for drop in self.drops} | {riser[0] for riser in self.risers})
        higher = {net: set() for net in nets}
        for index, (net, x, side, _) in enumerate(self.drops):
            for other, other_x, other_side, _ in self.drops[index + 1:]:
                if other == net and side != other_side or abs(other_x - x) >= DROP_CLEARANCE:
                    continue
                if side == other_side:
                    raise ValueError(f"{net} and {other} drop too close at x={x:.2f}")
                if side == "above":
                    higher[other].add(net)
                else:
                    higher[net].add(other)
        for net, x, _ in self.risers:
            for other, other_x, _ in self.risers:
                if other != net and abs(other_x - x) < DROP_CLEARANCE:
                    raise ValueError(f"{net} and {other} rise too close at x={x:.2f}")

        # Fill tracks bottom up, each net once every net that must lie below it is placed
        placed = []
        while len(placed) < len(nets):
            ready = [net for net in nets if net not in placed and not any(
                net in higher[below] for below in nets if below not in placed)]
            if not ready:
                raise ValueError("channel constraints form a cycle")
            ready.sort(key=lambda net: self.weight(net))
            placed.append(ready[0])
        return placed

    def weight(self, net):
        sides = [drop[2] for drop in self.drops if drop[0] == net]
        return sides.count("above") / max(len(sides), 1)

    def track(self, net):
        return self.bottom + TRACK_PITCH / 2 + TRACK_PITCH * self.tracks.index(net)

    def top(self):
        return self.bottom + TRACK_PITCH * len(CHANNEL_NETS)

    def draw(self, cell):
        self.tracks = self.order()
        if sorted(self.tracks) != sorted(CHANNEL_NETS):
            raise ValueError(f"channel holds {self.tracks}")
        for net in self.tracks:
            y = self.track(net)
            xs = [drop[1] for drop in self.drops if drop[0] == net]
            xs += [riser[1] for riser in self.risers if riser[0] == net]
            xs += self.reach.get(net, [])
            hline(cell, "M2", y, min(xs) - PAD / 2, max(xs) + PAD / 2, WIRE)
        # Share one via where two wires of a net meet from opposite sides
        landed = []
        for net, x, side, end in sorted(self.drops, key=lambda drop: drop[1]):
            y = self.track(net)
            near = [other for other_net, other in landed if other_net == net and abs(other - x) < DROP_CLEARANCE]
            if near:
                rect(cell, "M1", near[0], y - PAD / 2, x, y + PAD / 2)
            else:
                via(cell, "M1", "M2", x, y, PAD)
                landed.append((net, x))
            vline(cell, "M1", x, y, end, WIRE)
        for net, x, end in self.risers:
            y = self.track(net)
            via(cell, "M2", "M3", x, y, PAD)
            vline(cell, "M3", x, y + PAD / 2, end, M3_WIRE)


def microns(text):
    if text.endswith("u"):
        return float(text[:-1])
    return float(text) * 1e6


def stripes(device):
    return [(box.left + box.right) / 2 for box in device.boxes("M1")]


def fingers(device):
    return device.boxes("GatPoly")


def active(device):
    return device.boxes("Activ")[-1]


def bars(device):
    # Return the collector bar (top) and the base bar (bottom) of an npn13G2
    found = [box for box in device.boxes("M1") if box.width() > 1.5 and box.height() < 0.5]
    found.sort(key=lambda box: box.bottom)
    return found[-1], found[0]


def draw_bias(layout):
    load_kit()
    sizes = read_sizes()
    cell = layout.create_cell("bias")

    def put(name, x, y):
        return place(cell, *sizes[name], x, y)

    def size(name, key):
        value = sizes[name][1][key]
        return value if isinstance(value, int) else microns(value)

    def finger_width(name):
        return size(name, "w") / size(name, "ng")

    # Plan the rows: the longest resistor hangs from the channel down to the ground rail
    longest = max(size(name, "l") for name in ("XRVB1", "XRVB2", "XMRPD", "XRBG"))
    channel_bottom = round(RAIL + 1.4 + longest + 1.0, 1)
    channel = Channel(channel_bottom)
    channel_top = channel.top()
    nbar = (channel_bottom - BAR_GAP - BAR, channel_bottom - BAR_GAP)
    nmos_top = nbar[0] - BAR_TO_ACTIVE
    nmos_bottom = nmos_top - max(finger_width(name) for name in NMOS)
    strip = (nmos_bottom - 2.0, nmos_bottom - 1.0)
    ground = (nmos_bottom - 0.6 - RAIL, nmos_bottom - 0.6)
    pbar = (channel_top + BAR_GAP, channel_top + BAR_GAP + BAR)
    pmos_bottom = pbar[1] + BAR_TO_ACTIVE
    pmos_top = pmos_bottom + max(finger_width(name) for name in PMOS)
    ntap_low = pmos_top + 1.1
    vcc_rail = (pmos_top + 0.8, pmos_top + 0.8 + RAIL)
    top_edge = vcc_rail[1] + 1.0 + PIN_HEIGHT

    def gate_bar(devices, net, gap_after, low, high, side):
        # Join the gates of a group with one poly bar, contacted in the gap after one device
        x_contact = active(devices[gap_after]).right + DEVICE_GAP / 2
        right = max(fingers(devices[-1])[-1].right, x_contact + CONTACT / 2 + 0.07)
        rect(cell, "GatPoly", fingers(devices[0])[0].left, low, right, high)
        y_contact = (low + high) / 2
        contact(cell, x_contact, y_contact)
        if side == "below":
            channel.below(net, x_contact, y_contact)
        else:
            channel.above(net, x_contact, y_contact)

    # Place the nMOS mirrors on IREF, the switches and the cascodes, tops aligned under the channel
    nmos = {}
    x = ROW_LEFT
    for name, (source, drain) in NMOS.items():
        height = finger_width(name)
        device = put(name, x, nmos_top - height)
        nmos[name] = device
        for index, x_stripe in enumerate(stripes(device)):
            net = drain if index % 2 else source
            if net == "gnd":
                vline(cell, "M1", x_stripe, ground[1], nmos_top - height + 0.5, WIRE)
            else:
                channel.below(net, x_stripe, nmos_top - 0.5)
        for finger in fingers(device):
            rect(cell, "GatPoly", finger.left, finger.top, finger.right, nbar[0])
        x = active(device).right + DEVICE_GAP
    nmos_right = x - DEVICE_GAP
    mirror_row = [nmos[name] for name in ("XMN1", "XMN3", "XMR", "XMN4", "XMND", "XMN2")]
    gate_bar(mirror_row, "iref", 2, *nbar, "below")
    gate_bar([nmos["XMN5"], nmos["XMSWR"]], "mode", 0, *nbar, "below")
    gate_bar([nmos["XMS1"]], "ngm", 0, *nbar, "below")
    gate_bar([nmos["XMS2"], nmos["XMS3"]], "nref", 0, *nbar, "below")
    gate_bar([nmos["XMCD"], nmos["XMC"]], "vcg", 0, *nbar, "below")
    rect(cell, "ThickGateOx", ROW_LEFT - HIGH_VOLTAGE_MARGIN[0], nmos_bottom - HIGH_VOLTAGE_MARGIN[1],
         nmos_right + HIGH_VOLTAGE_MARGIN[0], nbar[1] + 0.3)

    # Place the Widlar pair, the tail reference and the gm replica
    npn_y = channel_bottom - 0.5 - RING_TOP
    npn_x = {}
    x = nmos_right + HIGH_VOLTAGE_MARGIN[0] + NPN_TO_MOS + RING_IMPLANT - RING - NPN_GAP
    for name in ("XQA", "XQB", "XQR", "XQREP"):
        npn_x[name] = x + NPN_GAP + RING
        x = npn_x[name] + (size(name, "Nx") - 1) * EMITTER_PITCH + RING
    x_qa, x_qb, x_qr, x_qrep = npn_x.values()
    qa = put("XQA", x_qa, npn_y)
    qb = put("XQB", x_qb, npn_y)
    qr = put("XQR", x_qr, npn_y)
    qrep = put("XQREP", x_qrep, npn_y)
    npn_right = qrep.bbox().right
    emitter_low = qa.boxes("M2")[0].bottom

    def diode_strap(device, x_center, net):
        # Strap base to collector beside the npn and take the strap up
        collector, base = bars(device)
        strap = x_center + DIODE_STRAP
        rect(cell, "M1", collector.left, collector.bottom, strap + WIRE / 2, collector.top)
        rect(cell, "M1", base.left, base.bottom, strap + WIRE / 2, base.top)
        vline(cell, "M1", strap, base.bottom, collector.top, WIRE)
        channel.below(net, strap, collector.top)

    diode_strap(qa, x_qa, "qa")
    qb_collector, qb_base = bars(qb)
    x_qb_center = qb_collector.center().x
    rect(cell, "M1", x_qa + DIODE_STRAP, qb_base.bottom, qb_base.left + 0.1, qb_base.top)
    channel.below("cb", x_qb_center, qb_collector.top)
    diode_strap(qr, x_qr, "tbias")
    diode_strap(qrep, x_qrep, "vbgm")

    # Tie the substrate under the nMOS and npn rows
    strip_left = 3.0
    place(cell, "ptap1", {"w": "1u", "l": f"{npn_right - strip_left:.2f}u"}, npn_right, strip[0], rotate=1)
    rect(cell, "M1", 0.0, ground[0], npn_right, ground[1])

    # Ground the unit diode emitter
    vline(cell, "M2", x_qa, ground[0] + 0.3, emitter_low + 0.2, 0.8)
    for offset in (-0.25, 0.25):
        via(cell, "M1", "M2", x_qa + offset, (ground[0] + ground[1]) / 2, PAD)

    def resistor(name, x_center, top):
        device = put(name, x_center - size(name, "w") / 2, top - size(name, "l"))
        pads = sorted(device.boxes("M1"), key=lambda box: box.bottom)
        if pads[0].bottom < RAIL + 0.5:
            raise ValueError(f"{name} runs into the ground rail")
        return pads[-1], pads[0]

    def emitter_to(x_emitter, pad):
        vline(cell, "M2", x_emitter, pad.center().y, emitter_low + 0.2, 0.5)
        via(cell, "M1", "M2", x_emitter, pad.center().y, PAD)

    def to_ground(x_pad, pad):
        vline(cell, "M1", x_pad, RAIL - 0.1, pad.top, WIRE)

    # Hang the emitter resistors under their npn
    hang = ground[0] - 0.9

    # Hang XRP under the last emitter of XQB, which leaves room for XCD beside the lanes
    x_rp = x_qb + (size("XQB", "Nx") - 1) * EMITTER_PITCH
    rp_top, rp_bottom = resistor("XRP", x_rp, hang)
    emitter_to(x_rp, rp_top)
    to_ground(x_rp, rp_bottom)

    rer_top, rer_bottom = resistor("XRER", x_qr, hang)
    emitter_to(x_qr, rer_top)
    to_ground(x_qr, rer_bottom)

    rer1_top, rer1_bottom = resistor("XRER1", x_qrep, hang)
    emitter_to(x_qrep, rer1_top)
    cmr_top, cmr_bottom = resistor("XRCMR", x_qrep, rer1_bottom.bottom - 1.05)
    rect(cell, "M1", rer1_bottom.left, cmr_top.bottom, rer1_bottom.right, rer1_bottom.top)
    to_ground(x_qrep, cmr_bottom)

    # Hang the high-linearity leg beside the shared resistor and return it to its switch
    x_hlr = npn_right + 1.0
    hlr_top, hlr_bottom = resistor("XRHLR", x_hlr, (cmr_top.top + rer1_bottom.bottom) / 2 - 0.6)
    rect(cell, "M1", rer1_bottom.right - 0.1, hlr_top.bottom, hlr_top.right, hlr_top.top)
    x_return = x_hlr + 1.1
    rect(cell, "M1", hlr_bottom.left, hlr_bottom.bottom, x_return + WIRE / 2, hlr_bottom.top)
    channel.below("xrs", x_return, hlr_bottom.bottom)

    # Hang the base-level, pull-down and pull-up resistors from the channel
    x_res = x_return + 1.6
    hanging = {}
    for name, top_net in (("XRVB1", "vcc"), ("XRVB2", "vblo"), ("XMRPD", "mode"), ("XRBG", "vbgm"),
                          ("XRPU", "vcc")):
        width = size(name, "w")
        x_center = x_res + width / 2
        top, bottom = resistor(name, x_center, channel_bottom - 1.0)
        channel.below(top_net, x_center, top.top)
        hanging[name] = (bottom, x_center)
        x_res += width + 1.6

    # Start the delay resistor level with the pull-up's lower end and bring NREF down to both
    pullup_end = hanging["XRPU"][0]
    head = channel_bottom - 1.0 - size("XRPU", "l") - pullup_end.top
    x_delay = x_res + size("XRD", "w") / 2
    delay_top, delay_bottom = resistor("XRD", x_delay, pullup_end.bottom - head)
    rect(cell, "M1", pullup_end.left, pullup_end.bottom, delay_top.right, pullup_end.top)
    channel.below("nref", x_delay, delay_top.top)
    x_res += size("XRD", "w") + 1.6
    right_edge = x_res - 0.6

    # Join the two base-level halves at their bottom ends, ground the pull-downs
    first, second = hanging["XRVB1"][0], hanging["XRVB2"][0]
    rect(cell, "M1", first.left, first.bottom, second.right, first.top)
    for name in ("XMRPD", "XRBG"):
        to_ground(hanging[name][1], hanging[name][0])

    # Stack the decoupling MIMs along the left edge, right-aligned, below the nMOS row
    plates = ("XCBG", "XCVB", "XCTB")
    mim_right = SPINE + 0.5 + max(size(name, "w") for name in plates) + 2 * MIM_METAL5
    mims = {}
    mim_top = strip[0] - 0.6
    for name in plates:
        side = size(name, "w")
        x0 = mim_right - MIM_METAL5 - side
        y0 = mim_top - MIM_METAL5 - side
        put(name, x0, y0)
        mims[name] = (x0, y0, side)
        mim_top = y0 - 2 * MIM_METAL5
    if mim_top < RAIL:
        raise ValueError("the MIMs run into the ground rail")

    def top_plate(name, x_via):
        # Take a top plate through a Metal5 island beside it down to Metal3
        x0, y0, side = mims[name]
        y_via = y0 + side - 2.15
        square(cell, "M5", x_via, y_via, ISLAND)
        rect(cell, "TM1", x0 + side - 2.0, y_via - ISLAND / 2, x_via + ISLAND / 2, y_via + ISLAND / 2)
        square(cell, "TV1", x_via, y_via, 0.42)
        via(cell, "M3", "M5", x_via, y_via, STACK_PAD)
        return y_via

    # Give each top plate a Metal3 riser, one lane each
    lanes = [mim_right + 0.6 + ISLAND / 2 + lane * (ISLAND + 0.5) for lane in range(4)]
    for (name, top_net), x_via in zip((("XCBG", "vbgm"), ("XCVB", "vblo"), ("XCTB", "tbias")), lanes):
        channel.riser(top_net, x_via, top_plate(name, x_via))

    # Tie two bottom plates to the ground spine and the base-level one to vcc in the last lane
    for name in ("XCBG", "XCTB"):
        x0, y0, side = mims[name]
        y_mid = y0 + side / 2
        rect(cell, "M5", 0.3, y_mid - 1.0, x0, y_mid + 1.0)
        for offset in (-0.5, 0.5):
            via(cell, "M2", "M5", SPINE / 2, y_mid + offset, STACK_PAD)
    x0, y0, side = mims["XCVB"]
    rect(cell, "M5", x0 + side, y0 + 1.0, lanes[3] + ISLAND / 2, y0 + 1.0 + ISLAND)
    via(cell, "M3", "M5", lanes[3], y0 + 1.0 + ISLAND / 2, STACK_PAD)
    channel.riser("vcc", lanes[3], y0 + 1.0 + ISLAND / 2)

    # Set the delay MIM right of the lanes, level with XCTB, and share its ground plate
    side = size("XCD", "w")
    x0 = lanes[-1] + ISLAND / 2 + 0.6 + MIM_METAL5
    y0 = mims["XCTB"][1]
    if x0 + side + MIM_METAL5 > rp_top.left - 0.5:
        raise ValueError("XCD runs into XRP")
    put("XCD", x0, y0)
    mims["XCD"] = (x0, y0, side)
    tail_right = mims["XCTB"][0] + mims["XCTB"][2]
    rect(cell, "M5", tail_right, y0 + 1.0, x0, y0 + 1.0 + ISLAND)

    # Run NGM from the lower end of XRD along the bottom to the riser of the delay MIM
    x_island = x0 + side + MIM_METAL5 + 0.6 + ISLAND / 2
    top_plate("XCD", x_island)
    y_wire = delay_bottom.center().y
    via(cell, "M1", "M2", x_delay, y_wire, PAD)
    hline(cell, "M2", y_wire, x_island, x_delay, WIRE)
    via(cell, "M2", "M3", x_island, y_wire, PAD)
    channel.riser("ngm", x_island, y_wire - PAD / 2)

    # Place the pMOS mirrors above the channel, bottoms aligned, in pairs on one gate bar
    pmos = {}
    x = ROW_LEFT
    for name, drain in PMOS.items():
        device = put(name, x, pmos_bottom)
        pmos[name] = device
        for index, x_stripe in enumerate(stripes(device)):
            if index % 2 == 0:
                vline(cell, "M1", x_stripe, active(device).top - 0.5, vcc_rail[0] + 0.5, WIRE)
            else:
                channel.above(drain, x_stripe, pmos_bottom + 0.5)
        for finger in fingers(device):
            rect(cell, "GatPoly", finger.left, pbar[1], finger.right, finger.bottom)
        x = active(device).right + DEVICE_GAP
    gate_bar([pmos["XMP1"], pmos["XMP2"]], "pd1", 0, *pbar, "above")
    gate_bar([pmos["XMP3"], pmos["XMP4"]], "pt", 0, *pbar, "above")
    gate_bar([pmos["XMP5"], pmos["XMP6"]], "pd2", 0, *pbar, "above")
    pmos_right = active(pmos["XMP6"]).right

    # Cover the pMOS row with one well and one thick-oxide layer, tied at the top
    rect(cell, "NWell", ROW_LEFT - 0.62, pbar[0] - 0.3, pmos_right + 0.62, ntap_low + 1.62)
    rect(cell, "ThickGateOx", ROW_LEFT - 0.62, pbar[0] - 0.3, pmos_right + 0.62, pmos_top + 0.62)
    place(cell, "ntap1", {"w": "1u", "l": f"{pmos_right - ROW_LEFT:.2f}u"}, pmos_right, ntap_low, rotate=1)

    # Lay the vcc rail over the well ties and take it down to the channel at its right end
    vcc_right = pmos_right + 1.2
    for layer in ("M1", "M2"):
        rect(cell, layer, 3.5, vcc_rail[0], vcc_right + WIRE / 2, vcc_rail[1])
    x_via = 4.0
    while x_via < vcc_right - 0.2:
        via(cell, "M1", "M2", x_via, vcc_rail[0] + 0.5, PAD)
        via(cell, "M1", "M2", x_via, vcc_rail[1] - 0.5, PAD)
        x_via += 2.0
    channel.above("vcc", vcc_right, vcc_rail[0] + 0.5)

    # Put the signal pins on the top edge, right of the pMOS row
    pins = {"gnd": (0.0, SPINE), "vcc": (4.0, 8.0)}
    x_pin = PIN_LEFT
    if x_pin < vcc_right + 1.5:
        raise ValueError("the pins overlap the vcc rail")
    for net in ("iref", "mode", "vbgm", "vblo", "tbias"):
        pins[net] = (x_pin, x_pin + PIN_WIDTH)
        x_center = x_pin + PIN_WIDTH / 2
        via(cell, "M1", "M2", x_center, top_edge - PIN_HEIGHT / 2, PAD)
        channel.above(net, x_center, top_edge - PIN_HEIGHT / 2)
        x_pin += PIN_PITCH

    # Take the middle of each pin, one pin wide, as its port, since the gnd and vcc pins are wider
    ports = {}
    for net in PORTS:
        left, right = pins[net]
        pin(cell, "M2", net, left, top_edge - PIN_HEIGHT, right, top_edge)
        centre = (left + right) / 2
        ports[net] = db.DBox(centre - PIN_WIDTH / 2, top_edge - PIN_HEIGHT, centre + PIN_WIDTH / 2, top_edge)
    rect(cell, "M2", 4.0, vcc_rail[1] - 0.1, 8.0, top_edge)

    # Run the ground spine up the left edge and the ground rail along the bottom
    right_edge = math.ceil(max(right_edge, x_pin) * 2) / 2
    for layer in ("M1", "M2"):
        rect(cell, layer, 0.0, 0.0, SPINE, top_edge)
        rect(cell, layer, 0.0, 0.0, right_edge, RAIL)
    y_via = 0.5
    while y_via < top_edge - 0.5:
        via(cell, "M1", "M2", SPINE / 2, y_via, PAD)
        y_via += 3.0
    x_via = 4.0
    while x_via < right_edge - 0.5:
        via(cell, "M1", "M2", x_via, RAIL - 0.4, PAD)
        x_via += 4.0
    place(cell, "ptap1", {"w": "1u", "l": f"{right_edge - 4.0:.2f}u"}, right_edge - 0.5, 0.5, rotate=1)

    channel.draw(cell)
    ports["outline"] = cell.dbbox()
    return cell, ports


def place_bias(parent, x=0.0, y=0.0, mirror=False):
    """Place the bias block in a parent cell, its lower left corner at (x, y); its ports and its outline
    in the parent's frame."""
    return insert(parent, block(parent.layout(), draw_bias), x, y, mirror)


def main():
    layout = new_layout()
    cell, ports = draw_bias(layout)
    size = ports["outline"]
    print(f"drew bias, {size.width():.2f} x {size.height():.2f} um")
    path = write(layout, "bias")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
