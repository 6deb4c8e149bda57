"""doc/lna_core_layout.png, the drawn core with its blocks labelled, from build/layout/lna_core.gds.

    make layout && MPLBACKEND=Agg python3 scripts/layout_png.py build/layout/lna_core.gds doc/lna_core_layout.png
"""
import sys

import klayout.db as db
import klayout.lay as lay
import matplotlib.image
import matplotlib.pyplot as plt

# LAYERS
# sky130 GDS numbers of the layers worth seeing, with their colours
LAYERS = [
    ("dnwell", 64, 18, 0x7f7fff), ("nwell", 64, 20, 0x4040ff), ("diff", 65, 20, 0x00a000),
    ("tap", 65, 44, 0x60c060), ("poly", 66, 20, 0xd00000), ("hires", 66, 13, 0xff8080),
    ("li", 67, 20, 0xa040a0), ("met1", 68, 20, 0x4080ff), ("met2", 69, 20, 0xe0a000),
    ("met3", 70, 20, 0x00c0c0), ("capm", 89, 44, 0xc06000), ("met4", 71, 20, 0x808000),
    ("met5", 72, 20, 0x804080),
]

# BLOCKS
# Each label covers the instances whose cell names start with one of its prefixes
BLOCKS = [
    ("M2, 696 x 1/0.15 um\n(n-well)", ["m2_fingers"]),
    ("mirror_p", ["mirror_p"]),
    ("M1, 54 x 3.7/0.2 um\n(p-well over DNW)", ["m1_fingers", "m1_ends"]),
    ("well dividers and gate feeds\n(res_high_po)", ["res_rgn", "res_rbn", "res_rn1", "res_rp1", "res_rp2", "res_rbp", "res_rgp", "res_rn2"]),
    ("Cg2 and Cbp\n8 units of 27.5 um", ["mim_cg"]),
    ("Cbn", ["mim_cbn"]),
    ("Cdec", ["mim_cdec"]),
    ("C1", ["mim_c1"]),
    ("C2", ["mim_c2"]),
    ("Cfold", ["mim_cfold"]),
    ("Rdamp", ["res_rdamp"]),
    ("Rs", ["res_rs"]),
    ("steering\npair", ["steer_pair"]),
    ("pass", ["gate2_pass"]),
    ("inverters,\npull-up", ["gate2_up", "buffer_n", "buffer_p", "steer_b_n", "steer_b_p"]),
    ("Cst", ["mim_cst"]),
]
PIXELS_PER_UM = 8
MARGIN = 3.0


def block_boxes(layout, top):
    boxes = {}
    for inst in top.each_inst():
        name = layout.cell(inst.cell_index).name
        for label, prefixes in BLOCKS:
            if any(name == prefix or name.startswith(prefix + "_") for prefix in prefixes):
                boxes[label] = boxes[label] + inst.dbbox() if label in boxes else inst.dbbox()
    missing = [label for label, _ in BLOCKS if label not in boxes]
    if missing:
        raise SystemExit(f"layout_png: no instance for {', '.join(missing)}")
    return boxes


def render(gds, path):
    """The layout as a PNG whose pixels map exactly onto the returned box (um)."""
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
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox().enlarged(MARGIN, MARGIN)
    width, height = round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM)
    box = db.DBox(box.left, box.bottom, box.left + width / PIXELS_PER_UM, box.bottom + height / PIXELS_PER_UM)
    view.save_image_with_options(path, width, height, 0, 0, 0, box, False)
    return box, block_boxes(layout, top)


def main(gds, png):
    box, boxes = render(gds, png)
    image = matplotlib.image.imread(png)
    figure, axes = plt.subplots(figsize=(7.5, 7.5 * box.height() / box.width()), dpi=100)
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top))
    for label, block in boxes.items():
        axes.add_patch(plt.Rectangle((block.left, block.bottom), block.width(), block.height(),
                                     fill=False, edgecolor="white", linewidth=1.0, linestyle="--"))
        small = block.width() < 12 or block.height() < 8
        axes.text(block.center().x, block.center().y, label, color="white", ha="center", va="center",
                  fontsize=6 if small else 8, fontweight="bold",
                  bbox=dict(facecolor="black", alpha=0.6, edgecolor="none", pad=1.5))

    # SCALE BAR
    x0, y0 = box.left + 2, box.bottom + 1.2
    axes.plot([x0, x0 + 20], [y0, y0], color="white", linewidth=3)
    axes.text(x0 + 10, y0 + 1.0, "20 um", color="white", ha="center", va="bottom", fontsize=9, fontweight="bold")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"lna_core, {box.width() - 2 * MARGIN:.1f} x {box.height() - 2 * MARGIN:.1f} um, drawn by layout/lna_core.tcl", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)

    # a 64-colour palette keeps the hatched layers to a small file
    from PIL import Image
    Image.open(png).convert("RGB").quantize(colors=64).save(png, optimize=True)


if __name__ == "__main__":
    main(*sys.argv[1:3])
