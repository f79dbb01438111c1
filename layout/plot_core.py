# Layout plot of the mixer core

import os
import struct
import zlib

import klayout.db as db
import klayout.lay as lay

SOURCE = os.path.join("build", "layout", "upmixer_core.gds")
TARGET = os.path.join("doc", "plots", "core_layout.png")
WIDTH = 900
# port names outside the outline, in the view's text font: pixels a character and a line, the gap
# between names and to the outline, and the leaders' width
CHAR = 8
LINE = 16
GAP = 6
LEADER = 1.2
# layers of the picture alone, for the names and their leaders
NAMES = (1000, 0)
LEADERS = (1000, 1)

# drawn layers, bottom up: GDS layer, fill colour
LAYERS = [
    ((1, 0), 0x7fbf7f), ((5, 0), 0xbf4040), ((128, 0), 0x8c6239),
    ((8, 0), 0x5a78d0), ((10, 0), 0x9a9a9a), ((30, 0), 0xd08a30), ((50, 0), 0x3fa8a8),
    ((67, 0), 0xb05fc0), ((126, 0), 0xe0c040), ((134, 0), 0xe07050),
]


def chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def spread(wanted, sizes, gap):
    """Centres along one line, each as near its wanted place as it can be with no two closer than gap.
    Labels that would touch are merged into a run centred on the mean of what its members want."""
    order = sorted(range(len(wanted)), key=lambda n: wanted[n])
    runs = []
    for index in order:
        runs.append([index])
        while len(runs) > 1:
            first, second = (packed(run, wanted, sizes, gap) for run in runs[-2:])
            if first[0] + first[1] + gap <= second[0]:
                break
            runs[-2:] = [runs[-2] + runs[-1]]
    centres = [0.0] * len(wanted)
    for run in runs:
        start, _, offsets = packed(run, wanted, sizes, gap)
        for index, offset in zip(run, offsets):
            centres[index] = start + offset
    return centres


def packed(run, wanted, sizes, gap):
    """The start, length and member centre offsets of a run of labels packed gap apart."""
    offsets, position = [], 0.0
    for index in run:
        offsets.append(position + sizes[index] / 2)
        position += sizes[index] + gap
    start = sum(wanted[index] - offset for index, offset in zip(run, offsets)) / len(run)
    return start, position - gap, offsets


def port_labels(layout, top):
    """The top cell's port names and where they stand, without the gm emitters' device names."""
    labels = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and not shape.text_string.startswith("xgm/"):
                labels.append((shape.text_string, shape.dtext.position()))
    return labels


def annotate(layout, top, outline):
    """Write every port name outside the nearest edge of the outline, spread so that no two touch, each
    with a leader back to its port. Returns the box to show, WIDTH pixels wide."""
    sides = {"top": [], "bottom": [], "left": [], "right": []}
    for name, point in port_labels(layout, top):
        distance = {"top": outline.top - point.y, "bottom": point.y - outline.bottom,
                    "left": point.x - outline.left, "right": outline.right - point.x}
        sides[min(distance, key=distance.get)].append((name, point))

    # size the margins in pixels, then the scale that leaves WIDTH pixels in all
    reach = 2.5 * GAP
    margins = {}
    for side, labels in sides.items():
        if not labels:
            margins[side] = GAP
        elif side in ("top", "bottom"):
            margins[side] = reach + LINE + GAP
        else:
            margins[side] = reach + CHAR * max(len(name) for name, _ in labels) + GAP
    scale = (WIDTH - margins["left"] - margins["right"]) / outline.width()
    shown = db.DBox(outline.left - margins["left"] / scale, outline.bottom - margins["bottom"] / scale,
                    outline.right + margins["right"] / scale, outline.top + margins["top"] / scale)

    names = top.shapes(layout.layer(*NAMES))
    leaders = top.shapes(layout.layer(*LEADERS))
    for side, labels in sides.items():
        if not labels:
            continue
        across = side in ("top", "bottom")
        wanted = [point.x if across else point.y for _, point in labels]
        sizes = [(CHAR * len(name) if across else LINE) / scale for name, _ in labels]
        centres = spread(wanted, sizes, GAP / scale)

        # place each name clear of the edge and draw its leader from the port
        out, gap = reach / scale, GAP / scale
        for (name, point), centre in zip(labels, centres):
            if side == "top":
                edge, anchor = db.DPoint(point.x, outline.top + gap), db.DPoint(centre, outline.top + 2 * gap)
                text = db.DText(name, centre, outline.top + out)
                text.halign, text.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignBottom
            elif side == "bottom":
                edge, anchor = db.DPoint(point.x, outline.bottom - gap), db.DPoint(centre, outline.bottom - 2 * gap)
                text = db.DText(name, centre, outline.bottom - out)
                text.halign, text.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignTop
            elif side == "left":
                edge, anchor = db.DPoint(outline.left - gap, point.y), db.DPoint(outline.left - 2 * gap, centre)
                text = db.DText(name, outline.left - out, centre)
                text.halign, text.valign = db.HAlign.HAlignRight, db.VAlign.VAlignCenter
            else:
                edge, anchor = db.DPoint(outline.right + gap, point.y), db.DPoint(outline.right + 2 * gap, centre)
                text = db.DText(name, outline.right + out, centre)
                text.halign, text.valign = db.HAlign.HAlignLeft, db.VAlign.VAlignCenter
            names.insert(text)
            leaders.insert(db.DPath([point, edge, anchor], LEADER / scale))
    return shown


def main():
    print(f"reading {SOURCE}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.0")
    layout = db.Layout()
    layout.read(SOURCE)
    view.show_layout(layout, False)
    view.select_cell(layout.cell("upmixer_core").cell_index(), 0)
    view.max_hier()
    view.clear_layers()

    # translucent fills so that the lower layers show through
    for (number, datatype), colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)

    # write the port names around the outline, where they cannot overlap, in place of the drawn labels
    top = layout.cell("upmixer_core")
    box = annotate(layout, top, top.dbbox())
    for number, datatype in (LEADERS, NAMES):
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = properties.frame_color = 0x000000
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)

    height = round(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    png = view.get_pixels_with_options(WIDTH, height).to_png_data()

    # say in the file what made it, as the other plots do
    notes = {"Software": "layout/plot_core.py", "Source": f"generated from {SOURCE}"}
    text = b"".join(chunk(b"tEXt", f"{key}\0{value}".encode("latin-1")) for key, value in notes.items())
    os.makedirs(os.path.dirname(TARGET), exist_ok=True)
    with open(TARGET, "wb") as file:
        file.write(png[:33] + text + png[33:])
    print(f"wrote {TARGET}, {WIDTH} x {height} px")


if __name__ == "__main__":
    main()
