"""Add EXTBlock (111/0) over each rppd that Magic drew, which its GDS writer leaves out."""
import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
poly, body, block = (layout.layer(number, 0) for number in (5, 128, 111))
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(block).insert(region.merged().sized(180))
layout.write(target)
