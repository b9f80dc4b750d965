"""Layout picture of a GDS file."""
import argparse
import os

import klayout.lay as lay

# Read the arguments
parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1000, help="picture width in pixels")
args = parser.parse_args()

# Load the layout with the kit's layer colours
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(args.gds, True)
view.load_layer_props(lyp)
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(box)

# Write the picture at the layout's aspect ratio
height = max(1, round(args.width * box.height() / box.width()))
print(f"layout_png: {args.gds} ({box.width():.1f} x {box.height():.1f} um) -> {args.png}, {args.width} x {height} px")
view.save_image(args.png, args.width, height)
