# Layout picture of a drawn cell

import pya

GDS = globals()["gds"]
PNG = globals()["png"]
LYP = globals()["lyp"]

# open the cell with the kit's layer colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# hide the text-only and marker layers that clutter a small picture
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.source_datatype not in (0, 25, -1):
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.save_image(PNG, 640, 640)
print(f"plot: wrote {PNG}")
