# Bias block layout

import math
import os
import sys

import klayout.db as db

LIBRARY = "SG13_dev"

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "nwell": (31, 0),
    "thickgateox": (44, 0),
}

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
VIA = 0.19
PAD = 0.29
WIRE = 0.24
M3_WIRE = 0.3
STACK_PAD = 0.4
CONTACT = 0.16
CONTACT_PAD = 0.26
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


def load_kit():
    # Register the kit's PCell library once per process
    if db.Library.library_by_name(LIBRARY) is not None:
        return
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (root, os.path.join(root, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401  (registers the library)


class Sheet:
    def __init__(self, layout, cell, sizes):
        self.layout = layout
        self.cell = cell
        self.sizes = sizes
        self.layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layers[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vline(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def hline(self, layer, y, x1, x2, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.DText(name, db.DTrans(x, y)))

    def via1(self, x, y):
        self.square("via1", x, y, VIA)
        self.square("metal1", x, y, PAD)
        self.square("metal2", x, y, PAD)

    def via2(self, x, y):
        self.square("via2", x, y, VIA)
        self.square("metal2", x, y, PAD)
        self.square("metal3", x, y, PAD)

    def stack(self, x, y, bottom, top):
        # Stack vias between two metals, with pads big enough for the area rule
        order = ["metal1", "metal2", "metal3", "metal4", "metal5"]
        cuts = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}
        low, high = order.index(bottom), order.index(top)
        for level in range(low, high):
            self.square(cuts[order[level]], x, y, VIA)
        for level in range(low, high + 1):
            self.square(order[level], x, y, STACK_PAD)

    def contact(self, x, y):
        self.square("cont", x, y, CONTACT)
        self.square("metal1", x, y, CONTACT_PAD)

    def place(self, name, params, x, y, rotation=0):
        device = self.layout.create_cell(name, LIBRARY, params)
        if device is None:
            raise RuntimeError(f"PCell {name} is missing from {LIBRARY}")
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))
        return Device(self.layout, device, trans)

    def device(self, name, x, y, rotation=0):
        cell_name, params = self.sizes[name]
        return self.place(cell_name, params, x, y, rotation)


class Device:
    def __init__(self, layout, cell, trans):
        self.layout = layout
        self.cell = cell
        self.trans = trans

    def boxes(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        region = db.Region(self.cell.begin_shapes_rec(index)).merged()
        shapes = [(poly.bbox().to_dtype(self.layout.dbu)).transformed(self.trans) for poly in region.each()]
        return sorted(shapes, key=lambda box: (box.left, box.bottom))

    def bbox(self):
        return self.cell.dbbox().transformed(self.trans)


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

    def draw(self, sheet):
        self.tracks = self.order()
        if sorted(self.tracks) != sorted(CHANNEL_NETS):
            raise ValueError(f"channel holds {self.tracks}")
        for net in self.tracks:
            y = self.track(net)
            xs = [drop[1] for drop in self.drops if drop[0] == net]
            xs += [riser[1] for riser in self.risers if riser[0] == net]
            xs += self.reach.get(net, [])
            sheet.hline("metal2", y, min(xs) - PAD / 2, max(xs) + PAD / 2, WIRE)
        # Share one via where two wires of a net meet from opposite sides
        landed = []
        for net, x, side, end in sorted(self.drops, key=lambda drop: drop[1]):
            y = self.track(net)
            near = [other for other_net, other in landed if other_net == net and abs(other - x) < DROP_CLEARANCE]
            if near:
                sheet.rect("metal1", near[0], y - PAD / 2, x, y + PAD / 2)
            else:
                sheet.via1(x, y)
                landed.append((net, x))
            sheet.vline("metal1", x, y, end, WIRE)
        for net, x, end in self.risers:
            y = self.track(net)
            sheet.via2(x, y)
            sheet.vline("metal3", x, y + PAD / 2, end, M3_WIRE)


def microns(text):
    if text.endswith("u"):
        return float(text[:-1])
    return float(text) * 1e6


def stripes(device):
    return [(box.left + box.right) / 2 for box in device.boxes("metal1")]


def fingers(device):
    return device.boxes("gatpoly")


def active(device):
    return device.boxes("activ")[-1]


def bars(device):
    # Return the collector bar (top) and the base bar (bottom) of an npn13G2
    found = [box for box in device.boxes("metal1") if box.width() > 1.5 and box.height() < 0.5]
    found.sort(key=lambda box: box.bottom)
    return found[-1], found[0]


def draw_bias(layout):
    load_kit()
    sizes = read_sizes()
    cell = layout.create_cell("bias")
    sheet = Sheet(layout, cell, sizes)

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
        sheet.rect("gatpoly", fingers(devices[0])[0].left, low, right, high)
        y_contact = (low + high) / 2
        sheet.contact(x_contact, y_contact)
        if side == "below":
            channel.below(net, x_contact, y_contact)
        else:
            channel.above(net, x_contact, y_contact)

    # Place the nMOS mirrors on IREF, the switches and the cascodes, tops aligned under the channel
    nmos = {}
    x = ROW_LEFT
    for name, (source, drain) in NMOS.items():
        height = finger_width(name)
        device = sheet.device(name, x, nmos_top - height)
        nmos[name] = device
        for index, x_stripe in enumerate(stripes(device)):
            net = drain if index % 2 else source
            if net == "gnd":
                sheet.vline("metal1", x_stripe, ground[1], nmos_top - height + 0.5, WIRE)
            else:
                channel.below(net, x_stripe, nmos_top - 0.5)
        for finger in fingers(device):
            sheet.rect("gatpoly", finger.left, finger.top, finger.right, nbar[0])
        x = active(device).right + DEVICE_GAP
    nmos_right = x - DEVICE_GAP
    mirror_row = [nmos[name] for name in ("XMN1", "XMN3", "XMR", "XMN4", "XMND", "XMN2")]
    gate_bar(mirror_row, "iref", 2, *nbar, "below")
    gate_bar([nmos["XMN5"], nmos["XMSWR"]], "mode", 0, *nbar, "below")
    gate_bar([nmos["XMS1"]], "ngm", 0, *nbar, "below")
    gate_bar([nmos["XMS2"], nmos["XMS3"]], "nref", 0, *nbar, "below")
    gate_bar([nmos["XMCD"], nmos["XMC"]], "vcg", 0, *nbar, "below")
    sheet.rect("thickgateox", ROW_LEFT - HIGH_VOLTAGE_MARGIN[0], nmos_bottom - HIGH_VOLTAGE_MARGIN[1],
               nmos_right + HIGH_VOLTAGE_MARGIN[0], nbar[1] + 0.3)

    # Place the Widlar pair, the tail reference and the gm replica
    npn_y = channel_bottom - 0.5 - RING_TOP
    npn_x = {}
    x = nmos_right + HIGH_VOLTAGE_MARGIN[0] + NPN_TO_MOS + RING_IMPLANT - RING - NPN_GAP
    for name in ("XQA", "XQB", "XQR", "XQREP"):
        npn_x[name] = x + NPN_GAP + RING
        x = npn_x[name] + (size(name, "Nx") - 1) * EMITTER_PITCH + RING
    x_qa, x_qb, x_qr, x_qrep = npn_x.values()
    qa = sheet.device("XQA", x_qa, npn_y)
    qb = sheet.device("XQB", x_qb, npn_y)
    qr = sheet.device("XQR", x_qr, npn_y)
    qrep = sheet.device("XQREP", x_qrep, npn_y)
    npn_right = qrep.bbox().right
    emitter_low = qa.boxes("metal2")[0].bottom

    def diode_strap(device, x_center, net):
        # Strap base to collector beside the npn and take the strap up
        collector, base = bars(device)
        strap = x_center + DIODE_STRAP
        sheet.rect("metal1", collector.left, collector.bottom, strap + WIRE / 2, collector.top)
        sheet.rect("metal1", base.left, base.bottom, strap + WIRE / 2, base.top)
        sheet.vline("metal1", strap, base.bottom, collector.top, WIRE)
        channel.below(net, strap, collector.top)

    diode_strap(qa, x_qa, "qa")
    qb_collector, qb_base = bars(qb)
    x_qb_center = qb_collector.center().x
    sheet.rect("metal1", x_qa + DIODE_STRAP, qb_base.bottom, qb_base.left + 0.1, qb_base.top)
    channel.below("cb", x_qb_center, qb_collector.top)
    diode_strap(qr, x_qr, "tbias")
    diode_strap(qrep, x_qrep, "vbgm")

    # Tie the substrate under the nMOS and npn rows
    strip_left = 3.0
    sheet.place("ptap1", {"w": "1u", "l": f"{npn_right - strip_left:.2f}u"}, npn_right, strip[0], 90)
    sheet.rect("metal1", 0.0, ground[0], npn_right, ground[1])

    # Ground the unit diode emitter
    sheet.vline("metal2", x_qa, ground[0] + 0.3, emitter_low + 0.2, 0.8)
    for offset in (-0.25, 0.25):
        sheet.via1(x_qa + offset, (ground[0] + ground[1]) / 2)

    def resistor(name, x_center, top):
        device = sheet.device(name, x_center - size(name, "w") / 2, top - size(name, "l"))
        pads = sorted(device.boxes("metal1"), key=lambda box: box.bottom)
        if pads[0].bottom < RAIL + 0.5:
            raise ValueError(f"{name} runs into the ground rail")
        return pads[-1], pads[0]

    def emitter_to(x_emitter, pad):
        sheet.vline("metal2", x_emitter, pad.center().y, emitter_low + 0.2, 0.5)
        sheet.via1(x_emitter, pad.center().y)

    def to_ground(x_pad, pad):
        sheet.vline("metal1", x_pad, RAIL - 0.1, pad.top, WIRE)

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
    sheet.rect("metal1", rer1_bottom.left, cmr_top.bottom, rer1_bottom.right, rer1_bottom.top)
    to_ground(x_qrep, cmr_bottom)

    # Hang the high-linearity leg beside the shared resistor and return it to its switch
    x_hlr = npn_right + 1.0
    hlr_top, hlr_bottom = resistor("XRHLR", x_hlr, (cmr_top.top + rer1_bottom.bottom) / 2 - 0.6)
    sheet.rect("metal1", rer1_bottom.right - 0.1, hlr_top.bottom, hlr_top.right, hlr_top.top)
    x_return = x_hlr + 1.1
    sheet.rect("metal1", hlr_bottom.left, hlr_bottom.bottom, x_return + WIRE / 2, hlr_bottom.top)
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
    sheet.rect("metal1", pullup_end.left, pullup_end.bottom, delay_top.right, pullup_end.top)
    channel.below("nref", x_delay, delay_top.top)
    x_res += size("XRD", "w") + 1.6
    right_edge = x_res - 0.6

    # Join the two base-level halves at their bottom ends, ground the pull-downs
    first, second = hanging["XRVB1"][0], hanging["XRVB2"][0]
    sheet.rect("metal1", first.left, first.bottom, second.right, first.top)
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
        sheet.device(name, x0, y0)
        mims[name] = (x0, y0, side)
        mim_top = y0 - 2 * MIM_METAL5
    if mim_top < RAIL:
        raise ValueError("the MIMs run into the ground rail")

    def top_plate(name, x_via):
        # Take a top plate through a Metal5 island beside it down to Metal3
        x0, y0, side = mims[name]
        y_via = y0 + side - 2.15
        sheet.square("metal5", x_via, y_via, ISLAND)
        sheet.rect("topmetal1", x0 + side - 2.0, y_via - ISLAND / 2, x_via + ISLAND / 2, y_via + ISLAND / 2)
        sheet.square("topvia1", x_via, y_via, 0.42)
        sheet.stack(x_via, y_via, "metal3", "metal5")
        return y_via

    # Give each top plate a Metal3 riser, one lane each
    lanes = [mim_right + 0.6 + ISLAND / 2 + lane * (ISLAND + 0.5) for lane in range(4)]
    for (name, top_net), x_via in zip((("XCBG", "vbgm"), ("XCVB", "vblo"), ("XCTB", "tbias")), lanes):
        channel.riser(top_net, x_via, top_plate(name, x_via))

    # Tie two bottom plates to the ground spine and the base-level one to vcc in the last lane
    for name in ("XCBG", "XCTB"):
        x0, y0, side = mims[name]
        y_mid = y0 + side / 2
        sheet.rect("metal5", 0.3, y_mid - 1.0, x0, y_mid + 1.0)
        for offset in (-0.5, 0.5):
            sheet.stack(SPINE / 2, y_mid + offset, "metal2", "metal5")
    x0, y0, side = mims["XCVB"]
    sheet.rect("metal5", x0 + side, y0 + 1.0, lanes[3] + ISLAND / 2, y0 + 1.0 + ISLAND)
    sheet.stack(lanes[3], y0 + 1.0 + ISLAND / 2, "metal3", "metal5")
    channel.riser("vcc", lanes[3], y0 + 1.0 + ISLAND / 2)

    # Set the delay MIM right of the lanes, level with XCTB, and share its ground plate
    side = size("XCD", "w")
    x0 = lanes[-1] + ISLAND / 2 + 0.6 + MIM_METAL5
    y0 = mims["XCTB"][1]
    if x0 + side + MIM_METAL5 > rp_top.left - 0.5:
        raise ValueError("XCD runs into XRP")
    sheet.device("XCD", x0, y0)
    mims["XCD"] = (x0, y0, side)
    tail_right = mims["XCTB"][0] + mims["XCTB"][2]
    sheet.rect("metal5", tail_right, y0 + 1.0, x0, y0 + 1.0 + ISLAND)

    # Run NGM from the lower end of XRD along the bottom to the riser of the delay MIM
    x_island = x0 + side + MIM_METAL5 + 0.6 + ISLAND / 2
    top_plate("XCD", x_island)
    y_wire = delay_bottom.center().y
    sheet.via1(x_delay, y_wire)
    sheet.hline("metal2", y_wire, x_island, x_delay, WIRE)
    sheet.via2(x_island, y_wire)
    channel.riser("ngm", x_island, y_wire - PAD / 2)

    # Place the pMOS mirrors above the channel, bottoms aligned, in pairs on one gate bar
    pmos = {}
    x = ROW_LEFT
    for name, drain in PMOS.items():
        device = sheet.device(name, x, pmos_bottom)
        pmos[name] = device
        for index, x_stripe in enumerate(stripes(device)):
            if index % 2 == 0:
                sheet.vline("metal1", x_stripe, active(device).top - 0.5, vcc_rail[0] + 0.5, WIRE)
            else:
                channel.above(drain, x_stripe, pmos_bottom + 0.5)
        for finger in fingers(device):
            sheet.rect("gatpoly", finger.left, pbar[1], finger.right, finger.bottom)
        x = active(device).right + DEVICE_GAP
    gate_bar([pmos["XMP1"], pmos["XMP2"]], "pd1", 0, *pbar, "above")
    gate_bar([pmos["XMP3"], pmos["XMP4"]], "pt", 0, *pbar, "above")
    gate_bar([pmos["XMP5"], pmos["XMP6"]], "pd2", 0, *pbar, "above")
    pmos_right = active(pmos["XMP6"]).right

    # Cover the pMOS row with one well and one thick-oxide layer, tied at the top
    sheet.rect("nwell", ROW_LEFT - 0.62, pbar[0] - 0.3, pmos_right + 0.62, ntap_low + 1.62)
    sheet.rect("thickgateox", ROW_LEFT - 0.62, pbar[0] - 0.3, pmos_right + 0.62, pmos_top + 0.62)
    sheet.place("ntap1", {"w": "1u", "l": f"{pmos_right - ROW_LEFT:.2f}u"}, pmos_right, ntap_low, 90)

    # Lay the vcc rail over the well ties and take it down to the channel at its right end
    vcc_right = pmos_right + 1.2
    for layer in ("metal1", "metal2"):
        sheet.rect(layer, 3.5, vcc_rail[0], vcc_right + WIRE / 2, vcc_rail[1])
    x_via = 4.0
    while x_via < vcc_right - 0.2:
        sheet.via1(x_via, vcc_rail[0] + 0.5)
        sheet.via1(x_via, vcc_rail[1] - 0.5)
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
        sheet.via1(x_center, top_edge - PIN_HEIGHT / 2)
        channel.above(net, x_center, top_edge - PIN_HEIGHT / 2)
        x_pin += PIN_PITCH
    for net in PORTS:
        left, right = pins[net]
        sheet.rect("metal2", left, top_edge - PIN_HEIGHT, right, top_edge)
        sheet.rect("metal2_pin", left, top_edge - PIN_HEIGHT, right, top_edge)
        sheet.text("metal2_pin", net, (left + right) / 2, top_edge - PIN_HEIGHT / 2)
    sheet.rect("metal2", 4.0, vcc_rail[1] - 0.1, 8.0, top_edge)

    # Run the ground spine up the left edge and the ground rail along the bottom
    right_edge = math.ceil(max(right_edge, x_pin) * 2) / 2
    for layer in ("metal1", "metal2"):
        sheet.rect(layer, 0.0, 0.0, SPINE, top_edge)
        sheet.rect(layer, 0.0, 0.0, right_edge, RAIL)
    y_via = 0.5
    while y_via < top_edge - 0.5:
        sheet.via1(SPINE / 2, y_via)
        y_via += 3.0
    x_via = 4.0
    while x_via < right_edge - 0.5:
        sheet.via1(x_via, RAIL - 0.4)
        x_via += 4.0
    sheet.place("ptap1", {"w": "1u", "l": f"{right_edge - 4.0:.2f}u"}, right_edge - 0.5, 0.5, 90)

    channel.draw(sheet)
    return cell


def main():
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_bias(layout)
    size = cell.dbbox()
    print(f"drew bias, {size.width():.2f} x {size.height():.2f} um")
    os.makedirs(os.path.join("build", "layout"), exist_ok=True)
    path = os.path.join("build", "layout", "bias.gds")
    layout.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
