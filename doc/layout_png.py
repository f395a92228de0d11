# Generates doc/pa_core_layout.png from build/gds/pa_core.gds ($PYTHON_EXE doc/layout_png.py [GDS] [PNG])
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/pa_core_layout.png"
if not os.path.isfile(gds):
    sys.exit(f"layout_png: {gds} is missing, run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# drawing layers only, so vias and pins do not hide the floorplan
shown = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 900, 660, 0, 1, 0, db.DBox(), False)
print(f"wrote {png}, {os.path.getsize(png)} bytes")
