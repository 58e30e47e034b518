"""Draw doc/qdiv_layout.png, a generated file, from the drawn divider

Run from the project's root after make layout:
    $PYTHON_EXE doc/qdiv_layout.py build/layout/qdiv.gds doc/qdiv_layout.png
"""

import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/qdiv.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/qdiv_layout.png"

# layers shown, bottom up: (layer, datatype, colour)
SHOWN = [(1, 0, 0x40a040), (5, 0, 0xd04040), (128, 0, 0xe0a000), (8, 0, 0x4060d0),
         (10, 0, 0x9040c0), (30, 0, 0x20a0a0), (50, 0, 0xc06020), (67, 0, 0x808080),
         (36, 0, 0x404040), (126, 0, 0xb0b0b0)]

# load the layout and show only those layers
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
view.max_hier()
view.add_missing_layers()
colours = {(layer, datatype): colour for layer, datatype, colour in SHOWN}
for node in view.each_layer():
    key = (node.source_layer, node.source_datatype)
    node.visible = key in colours
    if node.visible:
        node.fill_color = colours[key]
        node.frame_color = colours[key]
        node.dither_pattern = 2
view.zoom_fit()

# save a small image
print(f"qdiv_layout: writing {target}")
view.save_image_with_options(target, 1400, 1000, 0, 0, 0, db.DBox(), False)
