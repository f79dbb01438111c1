# Drawing primitives

import os
import sys
import weakref

import klayout.db as db

LIBRARY = "SG13_dev"
GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0),
    "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0), "TV2": (133, 0),
}
PIN = 2
LABEL = 25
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
CONTACT = 0.16
CONTACT_PAD = 0.26


def load_kit():
    """Register the kit's PCell library once per process."""
    if db.Library.library_by_name(LIBRARY) is not None:
        return
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (root, os.path.join(root, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401  (registers the library)


def new_layout():
    """An empty layout in the kit's 1 nm database unit, with the kit's PCells registered."""
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, name):
    """Write a layout to build/layout under the name given; the path written."""
    os.makedirs(os.path.join("build", "layout"), exist_ok=True)
    path = os.path.join("build", "layout", f"{name}.gds")
    layout.write(path)
    return path


def snap(value):
    return round(value / GRID) * GRID


def layer(cell, name, datatype=None):
    number, drawing = LAYERS[name]
    return cell.layout().layer(number, drawing if datatype is None else datatype)


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def square(cell, name, x, y, size):
    return rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vline(cell, name, x, y1, y2, width):
    return rect(cell, name, x - width / 2, y1, x + width / 2, y2)


def hline(cell, name, y, x1, x2, width):
    return rect(cell, name, x1, y - width / 2, x2, y + width / 2)


def label(cell, metal, text, x, y):
    cell.shapes(layer(cell, metal, LABEL)).insert(db.DText(text, snap(x), snap(y)))


def pin(cell, metal, text, x1, y1, x2, y2):
    """A port: the metal, its pin shape and the port's name in the middle of the pin."""
    box = rect(cell, metal, x1, y1, x2, y2)
    cell.shapes(layer(cell, metal, PIN)).insert(box)
    centre = box.center()
    cell.shapes(layer(cell, metal, PIN)).insert(db.DText(text, centre.x, centre.y))
    return box


def contact(cell, x, y):
    square(cell, "Cont", x, y, CONTACT)
    square(cell, "M1", x, y, CONTACT_PAD)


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


def via(cell, bottom, top, x, y, pad):
    """A single via on every level from bottom to top, centred on (x, y), each metal a square pad."""
    stack(cell, bottom, top, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def tap(cell, x, y, bottom, top, upright=False):
    """A 6 mA via stack from a lower metal up to a top metal at (x, y), each pad only as large as its vias
    need: fifteen vias a level to Metal5, six TopVia1 and one TopVia2. An upright one stands its TopVia1
    in a column, so that its TopMetal1 is no wider than a trunk."""
    stack(cell, bottom, "M5", x - 1.1, y - 0.77, x + 1.1, y + 0.77)
    a, b = (1.05, 1.47) if upright else (1.47, 1.05)
    rect(cell, "M5", x - a + 0.22, y - b + 0.32, x + a - 0.22, y + b - 0.32)
    rect(cell, "TM1", x - a, y - b, x + a, y + b)
    via_array(cell, "M5", x - a, y - b, x + a, y + b)
    if top == "TM2":
        stack(cell, "TM1", "TM2", x - 1.0, y - 1.0, x + 1.0, y + 1.0)


def diagonal(cell, metal, x0, y0, x1, y1):
    """A 45 degree run between two verticals, from (x0, y0) down to (x1, y1), every vertex on the grid.
    Across the run it is 2.0 um wide on TopMetal2 and 1.7 um on TopMetal1."""
    assert abs(abs(x1 - x0) - (y0 - y1)) < 1e-6, "the run must fall at 45 degrees"
    c, h = (1.415, 1.0) if metal == "TM2" else (1.2, 1.05)
    s = 1 if x1 > x0 else -1
    points = [(x0 - s * h, y0 + h - c), (x0 - s * h, y0 + 0.5), (x0 + s * h, y0 + 0.5), (x0 + s * h, y0 + c - h),
              (x1 + s * h, y1 + c - h), (x1 + s * h, y1 - 0.5), (x1 - s * h, y1 - 0.5), (x1 - s * h, y1 + h - c)]
    polygon = db.DPolygon([db.DPoint(snap(px), snap(py)) for px, py in points])
    cell.shapes(layer(cell, metal)).insert(polygon)


def at(x, y, flip, u1, v1, u2, v2):
    """A box in a device's own frame, for the device placed at (x, y) and perhaps flipped."""
    sign = -1 if flip else 1
    return x + u1, min(y + sign * v1, y + sign * v2), x + u2, max(y + sign * v1, y + sign * v2)


class Device:
    """A placed kit device: its PCell variant and the transformation that places it."""

    def __init__(self, cell, trans):
        self.cell = cell
        self.trans = trans

    def boxes(self, name):
        """The merged shapes of a layer in the device, as boxes in the parent's frame, left to right."""
        layout = self.cell.layout()
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return []
        region = db.Region(self.cell.begin_shapes_rec(index)).merged()
        shapes = [poly.bbox().to_dtype(layout.dbu).transformed(self.trans) for poly in region.each()]
        return sorted(shapes, key=lambda box: (box.left, box.bottom))

    def bbox(self):
        return self.cell.dbbox().transformed(self.trans)

    def box(self, u1, v1, u2, v2):
        """A box in the device's own frame, turned into the parent's: left, bottom, right, top."""
        box = self.trans * db.DBox(u1, v1, u2, v2)
        return box.left, box.bottom, box.right, box.top


def place(cell, name, params, x, y, flip=False, rotate=0):
    """Place a kit PCell, mirrored about its own x axis by flip and then turned by rotate quarter turns."""
    device = cell.layout().create_cell(name, LIBRARY, params)
    if device is None:
        raise RuntimeError(f"PCell {name} is missing from {LIBRARY}")
    trans = db.DTrans(rotate, flip, db.DVector(snap(x), snap(y)))
    cell.insert(db.DCellInstArray(device.cell_index(), trans))
    return Device(device, trans)


def moved(ports, trans):
    """Ports (boxes and points, in dicts, lists and tuples) carried into another frame."""
    if isinstance(ports, (db.DBox, db.DPoint)):
        return trans * ports
    if isinstance(ports, dict):
        return {key: moved(value, trans) for key, value in ports.items()}
    if isinstance(ports, (list, tuple)):
        return type(ports)(moved(value, trans) for value in ports)
    return ports


blocks = weakref.WeakKeyDictionary()


def block(layout, draw):
    """A block's cell and its ports in its own frame, drawn once in each layout."""
    drawn = blocks.setdefault(layout, {})
    if draw not in drawn:
        drawn[draw] = draw(layout)
    return drawn[draw]


def insert(parent, drawn, x, y, mirror=False):
    """Place a drawn block in a parent cell at (x, y), mirrored about the x axis if asked; its ports
    in the parent's frame."""
    cell, ports = drawn
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
    parent.insert(db.DCellInstArray(cell.cell_index(), trans))
    return moved(ports, trans)
