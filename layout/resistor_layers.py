# Adds EXTBlock (111/0) to the rppd and rhigh cells of a Magic GDS, and nSD (7/0) to the rhigh cells,
# as Magic's own rule for rsil draws them: the resistor's poly grown by 0.18 um.
# klayout -zz -r layout/resistor_layers.py -rd gds=build/layout/CELL.gds
import klayout.db as db

layout = db.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
grow = int(round(0.18 / layout.dbu))

for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = db.Region(cell.shapes(poly)).merged().bbox().enlarged(grow, grow)
    cell.shapes(extblock).insert(body)
    if kind == "rhigh":
        cell.shapes(nsd).insert(body)

layout.write(gds)
