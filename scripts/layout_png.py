"""PNG of the drawn core from build/layout/lna_core.gds, for doc/lna_core_layout.png.

Run with KLayout's Python after `make layout`:
    klayout -zz -r scripts/layout_png.py -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core_layout.png
"""
import klayout.db as db
import klayout.lay as lay

# LAYERS
# sky130 GDS numbers of the layers worth seeing, with their colours
LAYERS = [
    ("dnwell", 64, 18, 0x7f7fff), ("nwell", 64, 20, 0x4040ff), ("diff", 65, 20, 0x00a000),
    ("tap", 65, 44, 0x60c060), ("poly", 66, 20, 0xd00000), ("hires", 66, 13, 0xff8080),
    ("li", 67, 20, 0xa040a0), ("met1", 68, 20, 0x4080ff), ("met2", 69, 20, 0xe0a000),
    ("met3", 70, 20, 0x00c0c0), ("capm", 89, 44, 0xc06000), ("met4", 71, 20, 0x808000),
    ("met5", 72, 20, 0x804080),
]

view = lay.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 820)
