import pya

COLOURS = {
    (65, 20): 0x2e8b57, (65, 44): 0x8fbc8f, (66, 20): 0xd03030, (86, 20): 0xe0a000, (67, 20): 0x9370db,
    (68, 20): 0x3070e0, (69, 20): 0xe040e0, (70, 20): 0x20b0b0, (71, 20): 0x808000,
}
WIDTH = 700

view = pya.LayoutView()
view.load_layout(gds, 0)  # gds and png are set with -rd on the klayout command line
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour in COLOURS.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = 1 if layer in (69, 70, 71) else 0
    properties.transparent = layer in (69, 70, 71)
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))
