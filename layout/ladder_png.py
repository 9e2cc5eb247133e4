# Ladder layout picture
import os
import pya

gds = os.environ.get("LADDER_GDS", "build/layout/ladder.gds")
png = os.environ.get("LADDER_PNG", "doc/ladder_layout.png")
layers = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Write a small picture
view.save_image_with_options(png, 900, 900, 0, 0, 0, pya.DBox(), False)
print(f"wrote {png}")
