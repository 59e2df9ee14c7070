# Run as: klayout -zz -r layout/picture.py -rd gds=build/gds/chopota.gds -rd png=doc/chopota_layout.png
# Writes the layout picture in doc/ from the GDS that layout/chopota.py made.
import pya

LAYERS = {  # layer, datatype: fill colour
    (31, 0): 0xd8e8ff,
    (1, 0): 0x40b040,
    (14, 0): 0xe0c060,
    (5, 0): 0xd03030,
    (8, 0): 0x3060d0,
    (10, 0): 0xb060d0,
    (30, 0): 0x30b0b0,
}

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for (number, datatype), colour in LAYERS.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if number in (10, 30) else 0
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, 520, 1200)
