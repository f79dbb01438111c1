# Layout plot of the mixer core

import os
import struct
import zlib

import klayout.db as db
import klayout.lay as lay

SOURCE = os.path.join("build", "layout", "upmixer_core.gds")
TARGET = os.path.join("doc", "plots", "core_layout.png")
WIDTH = 900

# drawn layers, bottom up: GDS layer, fill colour
LAYERS = [
    ((1, 0), 0x7fbf7f), ((5, 0), 0xbf4040), ((128, 0), 0x8c6239),
    ((8, 0), 0x5a78d0), ((10, 0), 0x9a9a9a), ((30, 0), 0xd08a30), ((50, 0), 0x3fa8a8),
    ((67, 0), 0xb05fc0), ((126, 0), 0xe0c040), ((134, 0), 0xe07050),
]


def chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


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

    # drop the gm emitters' names, which would crowd the plot, and show the ports' labels
    top = layout.cell("upmixer_core")
    names = top.shapes(layout.layer(10, 25))
    for shape in [shape for shape in names.each() if shape.is_text() and shape.text_string.startswith("xgm/")]:
        names.erase(shape)
    for number in (10, 30, 50, 126, 134):
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/25@1"
        properties.frame_color = 0x000000
        view.insert_layer(view.end_layers(), properties)

    box = layout.cell("upmixer_core").dbbox().enlarged(4, 4)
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
