# Generated doc/splitter_layout.png from build/layout/splitter.gds; run scripts/layout_png.sh, or make layout and then klayout -zz -r scripts/layout_png.py
import os
import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout("build/layout/splitter.gds")
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

# only diffusion, poly and the three metals, so the tracks stay readable
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image("doc/splitter_layout.png", 900, 1100)
