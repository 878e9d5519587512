"""Picture of the core's layout for the documents (doc/figures/core_layout.png)."""

import sys

import klayout.lay as lay

# Layers shown, with their colours: (GDS layer, datatype, fill, frame)
LAYERS = [
    ((31, 0), 0xD8E8C8, 0x6E9E4E),   # NWell
    ((1, 0), 0x78C878, 0x2E7D32),    # Activ
    ((14, 0), 0xF4D0A0, 0xC08040),   # pSD
    ((28, 0), 0xE8D8F0, 0x9060A0),   # SalBlock
    ((5, 0), 0xE04040, 0xA01818),    # GatPoly
    ((8, 0), 0x4060E0, 0x2040A0),    # Metal1
    ((10, 0), 0xD060D0, 0x903090),   # Metal2
    ((30, 0), 0x40B8C8, 0x207880),   # Metal3
    ((50, 0), 0xE0A030, 0xA06010),   # Metal4
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), fill, frame in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1000)


if __name__ == "__main__":
    main(*sys.argv[1:3])
