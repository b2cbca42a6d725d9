import os
import sys

import klayout.lay as lay

# metal 3 and up (with the MIM layer) are drawn as outlines and their vias left out, so the
# devices below stay visible
OUTLINED = {(70, 20), (71, 20), (72, 20), (89, 44)}
HIDDEN = {(70, 44), (71, 44)}


def main(gds, png, pixels=800):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    kit = os.environ.get("PDK", "sky130A")
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), kit, "libs.tech/klayout/tech", kit + ".lyp"))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        source = props.source_layer, props.source_datatype
        if source in OUTLINED | HIDDEN:
            props.dither_pattern = 1
            props.visible = source not in HIDDEN
            view.set_layer_properties(layer, props)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, pixels, pixels)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:4]))
