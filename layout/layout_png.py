import sys

import klayout.lay as lay

# GDS layer, datatype, fill colour
LAYERS = [
    (64, 18, 0x404040),  # deep n-well
    (64, 20, 0x8c8c8c),  # n-well
    (65, 20, 0x2ca02c),  # diffusion
    (66, 20, 0xd62728),  # poly
    (67, 20, 0x9467bd),  # local interconnect
    (68, 20, 0x1f77b4),  # metal 1
    (69, 20, 0xff7f0e),  # metal 2
    (70, 20, 0x17becf),  # metal 3
    (71, 20, 0xe377c2),  # metal 4
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (64, 65) else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 760)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
