import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour; drawn bottom up with the upper metals half transparent
layers = [
    ((31, 0), 0xd8d8d8),
    ((1, 0), 0x30a030),
    ((5, 0), 0xd03030),
    ((8, 0), 0x3050d0),
    ((10, 0), 0xc040c0),
    ((30, 0), 0x20b0b0),
    ((50, 0), 0xe08020),
    ((67, 0), 0x808080),
    ((36, 0), 0x303030),
    ((126, 0), 0xc0a000),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for (layer, datatype), colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (31, 1, 5) else 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 520, 700, 0, 0, 0, db.DBox(), False)
