# Layout pictures

import klayout.lay as lay


def draw(source, output, shown, width, height, texts=False):
    """Draw the layers in shown (name, GDS layer, colour), bottom first, into a PNG."""
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.clear_layers()
    for name, spec, colour in shown:
        properties = lay.LayerPropertiesNode()
        properties.source = spec
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    if texts:
        view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, width, height)
