import sys

import math

import klayout.db as db
import klayout.lay as lay

# gds layer, datatype: colour and whether it is filled, with the margin and the image width of each plot
# the array's plates are drawn as outlines so that the capacitors stay visible under them
STYLES = {
    "array": {
        "layers": {
            (89, 44): (0xf2dfb5, True),
            (64, 20): (0x9fd49f, True),
            (65, 20): (0x40a040, True),
            (66, 20): (0xe06060, True),
            (67, 20): (0x7070ff, True),
            (68, 20): (0x3030a0, True),
            (69, 20): (0xc8a000, True),
            (70, 20): (0x00a0a0, False),
            (71, 20): (0xc000c0, False),
        },
        "margin": 2.0,
        "width": 1100,
    },
    "sequencer": {
        "layers": {
            (65, 20): (0xd8d8d8, True),
            (66, 20): (0xb0b0b0, True),
            (67, 20): (0xc8a0c8, True),
            (68, 20): (0x4060e0, True),
            (69, 20): (0xe04040, True),
            (70, 20): (0x30a030, True),
            (71, 20): (0xc8a000, True),
            (72, 20): (0x00a0a0, True),
        },
        "margin": 1.0,
        "width": 600,
    },
}


def scale_bar(cell):
    """A ruler under the cell's lower left corner, a round length near a fifth of its width."""
    target = cell.width() / 5
    step = 10 ** math.floor(math.log10(target))
    length = max(factor * step for factor in (1, 2, 5) if factor * step <= target)
    height = cell.bottom - 0.03 * cell.height()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(cell.left, height)
    ruler.p2 = db.DPoint(cell.left + length, height)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    return ruler


def plot(style, source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.max_hier()
    cell = view.cellview(0).layout().top_cell().dbbox()
    box = cell.enlarged(style["margin"], style["margin"])
    box = db.DBox(box.left, box.bottom - 0.06 * box.height(), box.right, box.top)
    view.insert_annotation(scale_bar(cell))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        found = style["layers"].get((node.source_layer, node.source_datatype))
        node.visible = found is not None
        if found is not None:
            colour, filled = found
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 0 if filled else 1
            node.width = 1 if filled else 2
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_box(box)
    view.save_image(target, style["width"], int(style["width"] * box.height() / box.width()))


def main(argv):
    if len(argv) != 4 or argv[1] not in STYLES:
        print(f"usage: plot_layout.py {{{','.join(STYLES)}}} LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    plot(STYLES[argv[1]], argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
