# ============================================================================
# gds_png.py   Picture of a layout for the docs
# ============================================================================
# Run as: klayout -zz -r layout/gds_png.py -rd gds=GDS -rd png=PNG
#         -rd width=PIXELS -rd caption=TEXT

import pya

WIDTH = int(width)
CAPTION = caption

# (layer, datatype, colour, dither pattern)
LAYERS = [
    (64, 20, 0xb0b0b0, 2),
    (65, 20, 0x20a020, 0),
    (66, 20, 0xd02020, 0),
    (67, 20, 0xa060e0, 9),
    (68, 20, 0x3060ff, 5),
    (69, 20, 0xff40c0, 9),
    (70, 20, 0x00b0b0, 5),
    (71, 20, 0xc0a000, 9),
    (72, 20, 0x606060, 13),
]
TEXT = (1000, 0)

# Several layouts, separated by commas, are placed in a row from the left
# with their bottoms aligned.
layout = pya.Layout()
paths = gds.split(",")
if len(paths) == 1:
    layout.read(paths[0])
    top = layout.top_cell()
else:
    top = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        block = pya.Layout()
        block.read(path)
        source = block.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        bounds = cell.dbbox()
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - bounds.left, -bounds.bottom)))
        x += bounds.width() + 10.0
box = top.dbbox()

# caption below the drawing, as polygons on a layer of its own, because a
# view without a window draws no text (the generator's font has capitals only)
font = pya.TextGenerator.default_generator()
size = box.height() * 0.04
caption = font.text(CAPTION, layout.dbu, size)
if caption.bbox().width() * layout.dbu > 0.95 * box.width():
    size *= 0.95 * box.width() / (caption.bbox().width() * layout.dbu)
    caption = font.text(CAPTION, layout.dbu, size)
shift = pya.Trans(int(box.left / layout.dbu), int((box.bottom - 2.0 * size) / layout.dbu))
top.shapes(layout.layer(*TEXT)).insert(caption.transformed(shift))

view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.select_cell(view.cellview(index).layout().top_cell().cell_index(), index)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

for layer, datatype, colour, pattern in LAYERS + [(*TEXT, 0x000000, 0)]:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.width = 1
    view.insert_layer(view.end_layers(), properties)

margin = box.width() * 0.01
view.zoom_box(pya.DBox(box.left - margin, box.bottom - 3.0 * size, box.right + margin, box.top + margin))
height = int(WIDTH * (box.height() + 3.0 * size + margin) / (box.width() + 2.0 * margin))
view.save_image(png, WIDTH, height)
