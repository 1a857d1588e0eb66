# =============================================================================
# picture.py   PNG of a block layout, for KLayout in batch
# =============================================================================
#
# klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG

import os
import sys

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# wells, diffusion, poly and the metals; implants and markers hide the devices
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
if not os.path.isfile(LAYERS):
    sys.exit("picture: no layer properties at " + LAYERS)
view.load_layer_props(LAYERS)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 600)
print("picture: wrote " + png)
