# Layout picture
#
# Run with klayout -zz -rd gds=GDS -rd png=PNG -r layout/picture.py

import os
import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# hide the cut and marker layers, which turn a small picture grey
hidden = ("Cont", "Via", "TopVia", "Vmim", "HeatTrans", "HeatRes", "TEXT", "EXTBlock", "SalBlock", "Substrate")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if any(properties.name.startswith(name) for name in hidden) or ".pin" in properties.name:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.save_image(png, 900, 900)
print(f"picture: wrote {png}")
