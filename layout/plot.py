# Render the drawn control core to a PNG with KLayout's layer colours.
# Usage: $PYTHON_EXE layout/plot.py build/gds/kildo_core.gds doc/kildo_core_layout.png
# The kit's layer properties file is read from $PDK_ROOT; no layer is hidden.
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot.py LAYOUT.gds OUT.png")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"plot.py: no layout {gds}")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(layers):
    sys.exit(f"plot.py: no layer properties {layers}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
# 1600 pixels across keeps the plot under a few hundred kilobytes
view.save_image(png, 1600, 700)
print(f"plot.py: wrote {png}")
