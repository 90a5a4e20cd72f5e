"""Picture of the drawn slice for the documentation, from its GDS."""
import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=320)
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Keep the slice's own aspect ratio.
box = view.active_cellview().layout().top_cell().dbbox()
height = int(args.width * box.height() / box.width())
view.resize(args.width, height)
view.zoom_fit()
view.save_image(args.png, args.width, height)
