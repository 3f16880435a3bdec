# Generated doc/splitter_layout.png and doc/input_stage_layout.png from build/layout/*.gds; run scripts/layout_png.sh, or make layout and then klayout -zz -r scripts/layout_png.py
import os
import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Only diffusion, poly and the three metals, so the tracks stay readable. The
# input stage shows its MIM caps as outlines, since their plates cover the rows.
pictures = [
    ("splitter", "doc/splitter_layout.png", (900, 1100),
     {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}),
    ("input_stage", "doc/input_stage_layout.png", (800, 1300),
     {(65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (89, 44)}),
]

for block, picture, size, shown in pictures:
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{block}.gds")
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        if (props.source_layer, props.source_datatype) == (89, 44):
            props.dither_pattern = 1
        view.set_layer_properties(layer, props)
        layer.next()

    view.zoom_fit()
    view.save_image(picture, *size)
