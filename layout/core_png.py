import sys

import klayout.lay as lay

# drawn layers and their colours
LAYERS = [
    ("1/0", 0x00ff00), ("5/0", 0xff0000), ("31/0", 0x9999ff), ("8/0", 0x3060ff), ("10/0", 0xc0c0c0),
    ("30/0", 0xff9900), ("50/0", 0xcc00cc), ("67/0", 0x00cccc), ("36/0", 0xffff00), ("126/0", 0x886600), ("128/0", 0xff00ff),
]

view = lay.LayoutView()
view.load_layout(sys.argv[1], False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for source, colour in LAYERS:
    props = lay.LayerProperties()
    props.source = source
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 600, 740)
