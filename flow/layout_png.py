import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"error: missing layout: {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout", "asap7.lyp"))
    view.max_hier()
    view.zoom_fit()

    # cells drawn to full depth turn the picture grey, so only the routing metals and the
    # boundary are shown
    shown = {(20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0), (100, 0)}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current().dup()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(layer, props)
        layer.next()

    view.save_image(png, 800, 800)


if __name__ == "__main__":
    main()
