# ==============================================================================
# plot_layout.py: small PNG of a drawn block for the documentation
# ==============================================================================
# Usage: $PYTHON_EXE plot_layout.py IN.gds OUT.png [WIDTH HEIGHT]
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype: colour (IHP SG13G2 drawing layers)
LAYERS = {
    (1, 0): "#40a040",    # Activ
    (5, 0): "#d03030",    # GatPoly
    (8, 0): "#4060d0",    # Metal1
    (10, 0): "#b0b0ff",   # Metal2
    (30, 0): "#ff9020",   # Metal3
    (50, 0): "#a040a0",   # Metal4
    (67, 0): "#20a0a0",   # Metal5
    (126, 0): "#c0c000",  # TopMetal1
}


def main(gds, png, width=900, height=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(size) for size in sys.argv[3:5]))
