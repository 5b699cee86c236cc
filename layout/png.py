"""Draw a small PNG of a layout with KLayout's view and the kit's layer colours.

    python3 layout/png.py build/layout/quantizer_core/quantizer_core.gds doc/quantizer_core_layout.png

Hides the implant, well-marker and text layers so that the devices, metals and MIM plates read.
"""
import os
import sys

import klayout.lay as lay

SHOWN = {
    (64, 20): "nwell", (65, 20): "diff", (66, 20): "poly", (67, 20): "li1", (68, 20): "met1",
    (69, 20): "met2", (70, 20): "met3", (71, 20): "met4", (72, 20): "met5", (89, 44): "capm",
    (64, 18): "dnwell",
}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.add_missing_layers()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds OUT.png")
    if not os.path.isfile(sys.argv[1]):
        sys.exit("png.py: no layout " + sys.argv[1])
    main(sys.argv[1], sys.argv[2])
