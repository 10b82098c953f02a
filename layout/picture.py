import pya

# gds and png are set by klayout -zz -r layout/picture.py -rd gds=... -rd png=..., and size (WIDTHxHEIGHT) may be
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()

# LAYERS SHOWN
shown = [("nwell", 64, 20, 0x2080ff), ("deep n-well", 64, 18, 0x804000), ("diffusion", 65, 20, 0x00c000),
         ("tap", 65, 44, 0x008000), ("poly", 66, 20, 0xff0000), ("li", 67, 20, 0xb0a0ff),
         ("met1", 68, 20, 0x0000ff), ("met2", 69, 20, 0xff00ff), ("met3", 70, 20, 0x00d0d0), ("met4", 71, 20, 0xc0c000)]
view.clear_layers()
for name, layer, datatype, colour in shown:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = 1 if layer in (64, 65) else 5
    view.insert_layer(view.end_layers(), properties)

view.zoom_fit()
width, height = (int(value) for value in globals().get("size", "1600x480").split("x"))
view.save_image(png, width, height)
