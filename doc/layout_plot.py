"""PNG of a built GDS, drawn by KLayout: python3 doc/layout_plot.py build/gds/ota.gds doc/ota_layout.png"""

import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 LAYERS
# Only the layers that show the devices and the wiring, bottom to top. Cuts,
# implants and markers would bury the rest.
LAYERS = [
    ("nwell", 64, 20, 0xd8d8a0, 0xb0b060, 12),
    ("diff", 65, 20, 0x40c040, 0x208020, 5),
    ("tap", 65, 44, 0x90d090, 0x208020, 5),
    ("poly", 66, 20, 0xe03030, 0xa01010, 3),
    ("li1", 67, 20, 0x9070e0, 0x5030a0, 9),
    ("met1", 68, 20, 0x3070f0, 0x1040b0, 10),
    ("met2", 69, 20, 0xe070d0, 0xa03090, 11),
    ("met3", 70, 20, 0x30c0c0, 0x108080, 13),
    ("met4", 71, 20, 0xf0a030, 0xb06010, 14),
    ("capm", 89, 44, 0xa0a0a0, 0x404040, 2),
    ("met5", 72, 20, 0x60c060, 0x207020, 15),
]
LABEL_LAYERS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]
WIDTH = 1000


def add_layer(view, name, layer, datatype, fill, frame, pattern):
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = fill
    node.frame_color = frame
    node.dither_pattern = pattern
    node.width = 1
    view.insert_layer(view.end_layers(), node)


def add_labels(view):
    for layer, datatype in LABEL_LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.frame_color = 0x000000
        node.fill_color = 0x000000
        view.insert_layer(view.end_layers(), node)


def plot(gds, png):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", "2")
    index = view.load_layout(gds, False)
    view.active_cellview().cell = view.cellview(index).layout().cell(top.name)
    view.clear_layers()
    for entry in LAYERS:
        add_layer(view, *entry)
    add_labels(view)
    view.max_hier()
    view.zoom_fit()

    # height follows the cell's aspect ratio
    box = top.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    print(f"{png}: {top.name}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 doc/layout_plot.py GDS PNG")
    plot(sys.argv[1], sys.argv[2])
