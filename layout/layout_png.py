"""Layout plot of a drawn block (the ladder, the buffer, the level shifter): the GDS drawn with the kit's
layer colours (KLayout, batch). Usage: layout_png.py GDS PNG [WIDTH HEIGHT] (pixels; default 900 1250)."""
import sys
import os
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (900, 1250)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
