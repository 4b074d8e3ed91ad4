# LNA core layout picture

import os

import pya

source = os.environ.get("GDS", "build/layout/lna_core.gds")
target = os.environ.get("PNG", "doc/lna_core_layout.png")

view = pya.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Layers shown
shown = {
    (65, 20): "#2e8b57",
    (65, 44): "#9acd32",
    (66, 20): "#d62728",
    (67, 20): "#9467bd",
    (68, 20): "#1f77b4",
    (69, 20): "#ff7f0e",
    (70, 20): "#17becf",
    (71, 20): "#8c564b",
    (89, 44): "#e377c2",
    (66, 13): "#bcbd22",
}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    if key in shown:
        properties.visible = True
        properties.fill_color = int(shown[key][1:], 16)
        properties.frame_color = int(shown[key][1:], 16)
        properties.dither_pattern = 5
    else:
        properties.visible = False
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
os.makedirs(os.path.dirname(target), exist_ok=True)
view.save_image(target, 1200, 1000)
