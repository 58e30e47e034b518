#!/usr/bin/env python3
"""Drawn quadrature divider layout"""

import argparse
import io
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "qdiv"

# layers shown, bottom up
SHOWN = [(1, 0, 0x40a040, "Activ"), (5, 0, 0xd04040, "GatPoly"), (128, 0, 0xe0a000, "PolyRes"),
         (8, 0, 0x4060d0, "Metal1"), (10, 0, 0x9040c0, "Metal2"), (30, 0, 0x20a0a0, "Metal3"),
         (50, 0, 0xc06020, "Metal4"), (67, 0, 0x808080, "Metal5"), (36, 0, 0x404040, "MIM"),
         (126, 0, 0xb0b0b0, "TopMetal1")]


def read_layout(path):
    """Width and height (um) and shape count on the shown layers of the divider's top cell."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise OSError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as garbled:
        raise ValueError(f"{path}: unreadable layout ({garbled})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [TOP]:
        raise ValueError(f"{path}: top cells {tops}, expected [{TOP!r}]")
    top = layout.top_cell()
    shapes = 0
    for layer, datatype, _, _ in SHOWN:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            shapes += count_shapes(top, index)
    if shapes == 0:
        raise ValueError(f"{path}: nothing drawn on the shown layers")
    box = top.dbbox()
    return box.width(), box.height(), shapes


def count_shapes(top, index):
    """Shapes on one layer through the hierarchy."""
    shapes = 0
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shapes += 1
        iterator.next()
    return shapes


def render(path, image):
    """The shown layers of the layout as a bare image."""
    import klayout.db as db
    import klayout.lay as lay

    # load the layout and show only those layers
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(path), True)
    view.max_hier()
    view.add_missing_layers()
    colours = {(layer, datatype): colour for layer, datatype, colour, _ in SHOWN}
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in colours
        if node.visible:
            node.fill_color = colours[key]
            node.frame_color = colours[key]
            node.dither_pattern = 2
    view.zoom_fit()
    view.save_image_with_options(str(image), 1100, 800, 0, 0, 0, db.DBox(), False)


def draw(path, source, output):
    width, height, shapes = read_layout(path)
    print(f"qdiv_layout: {TOP} is {width:.1f} x {height:.1f} um with {shapes} shapes on the shown layers")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch
    from PIL import Image

    # render, then frame it with a title, a key and the source
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "bare.png"
        render(path, image)
        picture = mpimg.imread(image)
    figure, axis = plt.subplots(figsize=(7.5, 5.6))
    axis.imshow(picture, interpolation="antialiased")
    axis.set_axis_off()
    axis.set_title(f"Quadrature divider {TOP}, drawn layout, {width:.1f} x {height:.1f} um", fontsize=9)
    key = [Patch(facecolor=f"#{colour:06x}", label=name) for _, _, colour, name in SHOWN]
    axis.legend(handles=key, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.text(0.01, 0.01, f"{source}, {Path(*Path(path).resolve().parts[-3:])}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # Keep the file small with a palette, because the dithered fills compress poorly.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(output, optimize=True)
    print(f"qdiv_layout: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, nargs="?", default=ROOT / "build" / "layout" / "qdiv.gds")
    parser.add_argument("output", type=Path, nargs="?", default=ROOT / "doc" / "qdiv_layout.png")
    parser.add_argument("--source", help="the build named in the footnote, the file by default")
    arguments = parser.parse_args()
    source = arguments.source or "layout file"
    print(f"qdiv_layout: reading {arguments.gds} ({source})")
    try:
        draw(arguments.gds, source, arguments.output)
    except (OSError, ValueError) as failure:
        print(f"qdiv_layout: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
