"""Writes a PNG of a GDS layout with KLayout (run with $PYTHON_EXE, which has the klayout module)."""
import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 layer numbers and the colours drawn
COLOURS = {
    (31, 0): "#d8d8d8",  # NWell
    (1, 0): "#2ca02c",  # Activ
    (5, 0): "#d62728",  # GatPoly
    (8, 0): "#1f77b4",  # Metal1
    (10, 0): "#ff7f0e",  # Metal2
    (30, 0): "#bcbd22",  # Metal3
    (50, 0): "#e377c2",  # Metal4
    (67, 0): "#17becf",  # Metal5
}


def render(gds, png, window=None, size=900):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in COLOURS
        if properties.visible:
            properties.fill_color = properties.frame_color = int(COLOURS[key][1:], 16)
            properties.dither_pattern = 1 if key == (31, 0) else 5
        view.set_layer_properties(layer, properties)
        layer.next()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    # an optional window x1 y1 x2 y2 in um shows part of the layout
    render(sys.argv[1], sys.argv[2], [float(value) for value in sys.argv[3:7]] or None)
