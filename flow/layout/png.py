# flow/layout/png.py -- a small PNG of a layout with the kit's layer colours (KLayout batch, run by png.tcl).
import pya
v = pya.LayoutView()
v.load_layout(gds, True)
v.load_layer_props(lyp)
v.max_hier()
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
v.zoom_fit()
v.save_image(out, int(width), int(height))
