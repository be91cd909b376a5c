# Layout plot of the interpolator
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pi.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/pi_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the cell with the kit's layer colours, all levels shown
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Write a small image
view.save_image(png, 800, 1040)
print(f"plot = {png}, {os.path.getsize(png) // 1024} kB")
