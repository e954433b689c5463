import sys

import klayout.db as db
import klayout.lay as lay

# gds layer, datatype: colour and whether it is filled; the plates are drawn as outlines so the caps stay visible
LAYERS = {
    (89, 44): (0xf2dfb5, True),
    (64, 20): (0x9fd49f, True),
    (65, 20): (0x40a040, True),
    (66, 20): (0xe06060, True),
    (67, 20): (0x7070ff, True),
    (68, 20): (0x3030a0, True),
    (69, 20): (0xc8a000, True),
    (70, 20): (0x00a0a0, False),
    (71, 20): (0xc000c0, False),
}
WIDTH = 1100


def main(argv):
    if len(argv) != 3:
        print("usage: plot_array.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(argv[1], True)
    view.max_hier()
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox().enlarged(2.0, 2.0)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        style = LAYERS.get((node.source_layer, node.source_datatype))
        node.visible = style is not None
        if style is not None:
            colour, filled = style
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 0 if filled else 1
            node.width = 1 if filled else 2
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_box(box)
    height = int(WIDTH * box.height() / box.width())
    view.save_image(argv[2], WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
