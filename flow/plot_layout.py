import sys

import klayout.db as db
import klayout.lay as lay

# gds layer, datatype: colour; cells as their diffusion and poly, then the routing layers above them
LAYERS = {
    (65, 20): 0xd8d8d8,
    (66, 20): 0xb0b0b0,
    (67, 20): 0xc8a0c8,
    (68, 20): 0x4060e0,
    (69, 20): 0xe04040,
    (70, 20): 0x30a030,
    (71, 20): 0xc8a000,
    (72, 20): 0x00a0a0,
}
WIDTH = 600


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(argv[1], True)
    view.max_hier()
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox().enlarged(1.0, 1.0)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        colour = LAYERS.get((node.source_layer, node.source_datatype))
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 0
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_box(box)
    view.save_image(argv[2], WIDTH, int(WIDTH * box.height() / box.width()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
