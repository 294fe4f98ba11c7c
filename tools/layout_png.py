#!/usr/bin/env python3
# ============================================================================
# layout_png.py: PNG of a GDS with the kit's KLayout colours
# ============================================================================
import argparse
import os

import klayout.lay as lay

# wells and implants hide the devices at this scale
HIDDEN = {(64, 18), (93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (81, 4), (235, 4)}


def main():
    parser = argparse.ArgumentParser(description="Render a GDS to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # show drawing layers only
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) not in HIDDEN \
            and props.source_datatype in (18, 20, 44)
        view.set_layer_properties(node, props)
        node.next()

    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)


if __name__ == "__main__":
    main()
