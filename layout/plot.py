"""Writes doc/plots/yq_core_layout.png from build/gds/yq_core.gds (make layout-plot)."""

import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/yq_core.gds"
PNG = "doc/plots/yq_core_layout.png"

# LAYERS DRAWN, BOTTOM UP
SHOWN = [
    ((64, 20), "#c8c8c8", "nwell"),
    ((65, 20), "#3cb043", "diff"),
    ((65, 44), "#9acd32", "tap"),
    ((66, 20), "#d03030", "poly"),
    ((68, 20), "#3060d0", "m1"),
    ((69, 20), "#c060c0", "m2"),
    ((70, 20), "#30a0a0", "m3"),
    ((89, 44), "#e0a020", "capm"),
    ((71, 20), "#806020", "m4"),
]


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.clear_layers()
    for (layer, datatype), colour, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1600, 500)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    sys.exit(main())
