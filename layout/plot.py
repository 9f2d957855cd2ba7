# Layout picture for the documentation

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sense_amp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/sense_amp_layout.png"
props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

print(f"plot: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 600)
print(f"plot: wrote {png}")
