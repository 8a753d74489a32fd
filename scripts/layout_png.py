import os

import pya

ROOT = os.getcwd()
GDS = os.path.join(ROOT, "build", "gds", "comp_bank.gds")
PNG = os.path.join(ROOT, "doc", "comp_bank_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Poly, diffusion, Metal1 to Metal3 and the MIM only; the buses and wells would cover the rows.
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (36, 0), (128, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(PNG, 1400, 600)
print("wrote %s" % PNG)
