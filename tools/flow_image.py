"""Writes a PNG of the routed logic from the flow's GDS, with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: flow_image.py GDS PNG")
    gds, png = sys.argv[1:]
    platform = os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout")

    view = lay.LayoutView()
    view.load_layout(gds, db.LoadLayoutOptions(), os.path.join(platform, "asap7.lyt"), True)
    view.load_layer_props(os.path.join(platform, "asap7.lyp"))
    view.max_hier()

    # metals from M1 to M5 only, in solid colours, since the base layers hide the routes
    colours = {19: 0x505050, 20: 0x3060ff, 30: 0xff4040, 40: 0x30c030, 50: 0xffd020}
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        props.visible = props.source_datatype == 0 and props.source_layer in colours
        if props.visible:
            props.fill_color = colours[props.source_layer]
            props.frame_color = colours[props.source_layer]
            props.dither_pattern = 0
        view.set_layer_properties(layers, props)
        layers.next()

    view.zoom_fit()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, 640, 640)


if __name__ == "__main__":
    main()
