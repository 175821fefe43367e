# Fine TDC layout picture

import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1200)
arguments = parser.parse_args()

# Load the GDS with the kit's layer colours
view = lay.LayoutView()
view.load_layout(arguments.gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Scale the picture to the block's aspect ratio
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = max(200, int(arguments.width * box.height() / box.width()) + 40)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image_with_options(arguments.png, arguments.width, height, 0, 2, 0, box, False)
print("layout-png: wrote %s (%d x %d pixels)" % (arguments.png, arguments.width, height))
