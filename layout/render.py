# klayout -zz -r layout/render.py -rd gds=build/layout/stage_core.gds -rd png=layout/stage_core.png

import os
import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width = int(globals().get("width", 640))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# the implants and markers hide the devices, so only wells, diffusion, poly and metals are shown
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44),
         (67, 5), (68, 5), (69, 5), (70, 5)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
