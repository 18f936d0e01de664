"""Add what Magic leaves out of IHP rhigh resistors: nSD (7/0) and EXTBlock (111/0),
each identical to the pSD (14/0) shape that holds the resistor (polyres 128/0), as the
kit's PCell draws them (rules Rhi.b, Rhi.c, Rhi.e). Usage: gds_fix.py IN.gds OUT.gds TOP"""
import sys
import klayout.db as db

src, dst, top = sys.argv[1:4]
layout = db.Layout()
layout.read(src)
cell = layout.cell(top)
cell.flatten(-1, True)
shapes = lambda l, d: cell.shapes(layout.layer(l, d))
psd = db.Region(shapes(14, 0)).merged()
rpsd = psd.interacting(db.Region(shapes(128, 0)))
for l, d in ((7, 0), (111, 0)):
    shapes(l, d).insert((db.Region(shapes(l, d)) + rpsd).merged())
layout.write(dst)
print(f"gds_fix: {rpsd.count()} rhigh pSD shapes copied to nSD and EXTBlock")
