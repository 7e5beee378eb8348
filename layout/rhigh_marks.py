# EXTBlock and nSD over every rhigh of the OTA's GDS
# Magic's GDS output leaves both layers off rhigh, so the kit's decks would see
# no resistor. We add them over the poly grown by 0.18 um, as the kit's own
# PCell draws them, and rewrite the file in place.
import pya

layout = pya.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
marks = [layout.layer(111, 0), layout.layer(7, 0)]

for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    body = pya.Region(cell.begin_shapes_rec(poly)).merged()
    grown = pya.Region(body.bbox()).sized(180)
    for mark in marks:
        cell.shapes(mark).insert(grown)

layout.write(gds)
