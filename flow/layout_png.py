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

    # routing metals and boundary only
    colours = {(20, 0): 0x4060ff, (30, 0): 0x20a040, (40, 0): 0xe04040, (50, 0): 0xc080ff,
               (60, 0): 0xffa020, (70, 0): 0x20c0c0, (100, 0): 0x000000}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current().dup()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in colours
        if key in colours:
            props.fill_color = colours[key]
            props.frame_color = colours[key]
            props.dither_pattern = 0 if key != (100, 0) else 1
        view.set_layer_properties(layer, props)
        layer.next()

    view.save_image(png, 800, 800)


if __name__ == "__main__":
    main()
