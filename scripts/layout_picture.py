# Layout picture of a cell

import os
import sys

# Name the shown layers
# Drawing layers of the picture, then the label layers that carry the pin names. met4 and met5
# are hidden because the block's power straps on them would cover the routing.
DRAWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (66, 20): "poly",
    (67, 20): "li1",
    (67, 44): "mcon",
    (68, 20): "met1",
    (68, 44): "via",
    (69, 20): "met2",
    (69, 44): "via2",
    (70, 20): "met3",
}
LABELS = {
    (64, 5): "nwell label",
    (64, 59): "pwell label",
    (67, 5): "li1 label",
    (68, 5): "met1 label",
}

# Set the picture's look
# Labels are drawn 0.12 um high in the layout, about the size of a pin pad.
DEFAULT_WIDTH = 800
TEXT_SIZE_UM = 0.12
MARGIN = 0.05


def fail(message):
    """Stop with a message."""
    sys.stderr.write(f"layout_picture: {message}\n")
    sys.exit(1)


def main(arguments):
    """Render the cell."""
    if len(arguments) not in (3, 4):
        fail("usage: layout_picture.py GDS CELL PNG [WIDTH_PX]")
    gds, cell, png = arguments[:3]
    width = int(arguments[3]) if len(arguments) == 4 else DEFAULT_WIDTH

    # Find the kit's layer file
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set, so the kit's layer colours cannot be read")
    layer_file = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layer_file):
        fail(f"cannot read the kit's layer file {layer_file}")
    if not os.path.isfile(gds):
        fail(f"cannot read {gds}")

    import klayout.db as db
    import klayout.lay as lay

    # Read the cell
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    if not layout.has_cell(cell):
        fail(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    drawn = 0
    labels = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key in DRAWN and not top.begin_shapes_rec(index).at_end():
            drawn += 1
        if key in LABELS:
            labels += sum(1 for shape in top.shapes(index).each() if shape.is_text())
    if drawn == 0:
        fail(f"{cell} in {gds} has no shape on {', '.join(DRAWN.values())}")

    # Load it in a view with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(TEXT_SIZE_UM))
    view.set_config("text-lazy-rendering", "false")
    view.set_config("apply-text-trans", "false")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, True)
    view.active_cellview().cell = view.cellview(index).layout().cell(cell)
    view.load_layer_props(layer_file)

    # Hide every layer but the shown ones
    # KLayout draws a layer over the ones before it in the list, and the kit's file lists
    # nwell and pwell labels before the metal, so each label layer moves to the end.
    moved = []
    for node in view.each_layer():
        source = node.source_layer, node.source_datatype
        if source in LABELS:
            moved.append(node.dup())
            node.visible = False
        else:
            node.visible = source in DRAWN
    for properties in moved:
        view.insert_layer(view.end_layers(), properties)

    # Hide the cells' labels in a block
    # Every placed cell repeats its pin names, which would cover a block's routing.
    if top.child_cells() > 0:
        view.set_config("text-visible", "false")
    view.max_hier()

    # Keep the cell's aspect
    box = top.dbbox()
    box = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"KLayout wrote no picture to {png}")
    print(f"layout_picture: wrote {png}, {width} x {height} px, {labels} pin labels")


if __name__ == "__main__":
    main(sys.argv[1:])
