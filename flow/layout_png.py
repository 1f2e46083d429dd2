# ==============================================================================
# layout_png.py             PNG of the routed sequencer layout
# ==============================================================================
# Run as: klayout -zz -r flow/layout_png.py -rd gds=FILE -rd lyp=FILE -rd out=FILE

import pya

size = 640

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(out, size, size, 0, 0, 0, pya.DBox(), False)
