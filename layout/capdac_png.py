#------------------------------------------------------------------------------
# capdac_png.py  Renders the drawn array to a PNG with KLayout
#------------------------------------------------------------------------------
# klayout -zz -r layout/capdac_png.py -rd gds=build/layout/capdac.gds
#         -rd png=doc/capdac_layout.png
import os

import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK}/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# met5 hides everything else, so it is left out of the picture
SHOWN = {(68, 20), (69, 20), (70, 20), (70, 44), (71, 20), (89, 44), (71, 44)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    layer.next()

view.zoom_fit()
view.save_image(png, 1000, 520)
