# ------------------------------------------------------------------------------
# picture.py  PNG of the readout layout
# ------------------------------------------------------------------------------
# Usage: python3 layout/picture.py build/layout/readout.gds doc/readout_layout.png [WIDTH]
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
if not os.path.exists(gds):
    raise SystemExit(f"picture.py: no layout at {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Wells and implants hide the devices at this scale, so only the layers below are shown.
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (67, 0), (126, 0), (128, 0), (36, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

cellview = view.cellview(0)
box = cellview.cell.dbbox()
height = int(width * box.height() / box.width())
view.zoom_box(box.enlarged(1, 1))
view.save_image(png, width, height)
print(f"picture.py: wrote {png} ({width} x {height})")
