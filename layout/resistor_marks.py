# Adds the marker layers that Magic leaves out of its GDS: EXTBlock (111/0) over every
# rppd and rhigh, and nSD (7/0) over every rhigh, each 0.18 um around the resistor's
# poly, heads and body together.
#   klayout -zz -r layout/resistor_marks.py -rd gds=build/layout/att16_pi.gds
import klayout.db as db

layout = db.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
grow = int(round(0.18 / layout.dbu))

marked = 0
for cell in layout.each_cell():
    name = cell.name.lower()
    if not (name.startswith("rppd") or name.startswith("rhigh")):
        continue
    region = db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(polyres))
    if region.is_empty():
        raise SystemExit(f"resistor cell {cell.name} has no poly")
    region = db.Region(region.bbox()).sized(grow)
    cell.shapes(extblock).insert(region)
    if name.startswith("rhigh"):
        cell.shapes(nsd).insert(region)
    marked += 1

if marked == 0:
    raise SystemExit("no rppd or rhigh cell found")
layout.write(gds)
print(f"resistor marks: {marked} cells")
