import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
window = [float(value) for value in sys.argv[4:8]] if len(sys.argv) > 7 else None

# LAYERS
# (layer, datatype, colour): wells, diffusion, poly, local interconnect, metals
layers = [
    (64, 20, 0xd0d0a0), (65, 20, 0x40a040), (66, 20, 0xc03030),
    (67, 20, 0x8060c0), (68, 20, 0x3070d0), (69, 20, 0xd08020), (70, 20, 0x20a0a0),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if layer == 64 else 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
box = db.DBox(*window) if window else view.cellview(view.active_cellview_index).layout().top_cell().dbbox()
view.zoom_box(box)
view.save_image(png, width, int(width * box.height() / box.width()) + 20)
