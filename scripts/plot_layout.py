# Layout plot of the biquad2 core
#
# Run in KLayout's batch mode:
#   klayout -zz -r scripts/plot_layout.py -rd gds=build/gds/biquad2.gds -rd out=doc/biquad2_layout.png

import os
import sys

import pya

gds = globals().get("gds", "build/gds/biquad2.gds")
out = globals().get("out", "doc/biquad2_layout.png")
width = int(globals().get("width", "470"))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"plot_layout: {gds} is not there; run make layout first")

# load the cell with the kit's layer colours
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# keep the cell's aspect ratio in the picture
frame = view.active_cellview().cell.dbbox()
height = max(1, round(width * frame.height() / frame.width()))
view.save_image(out, width, height)
print(f"plot_layout: wrote {out}, {width} x {height} pixels of a {frame.width():.1f} x {frame.height():.1f} um cell")
