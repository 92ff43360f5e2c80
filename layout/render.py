# klayout -zz -rd gds=build/layout/pcea_sc.gds -rd png=layout/pcea_sc.png -r layout/render.py

import os
import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# implants, wells and markers hide the devices at this scale
hidden = {(64, 20), (93, 44), (94, 20), (95, 20), (125, 44), (81, 4), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image_with_options(png, 900, 800, 0, 0, 0, pya.DBox(), False)
