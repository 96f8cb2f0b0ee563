"""Adds to Magic's GDS of a drawn block the layers that Magic leaves out of rhigh.

Magic writes the kit's rhigh without nSD (7/0) and EXTBlock (111/0); the kit's PCell draws
both over the same area as pSD (heads and body). This copies pSD to both in every rhigh cell,
and fails if it finds no rhigh cell; with --no-rhigh (a block drawn without a resistor) it
copies the GDS and fails if it finds one.

Usage: $PYTHON_EXE layout/fixgds.py IN.gds OUT.gds [--no-rhigh]
"""
import sys
import klayout.db as db

if len(sys.argv) not in (3, 4) or (len(sys.argv) == 4 and sys.argv[3] != "--no-rhigh"):
    sys.exit("usage: fixgds.py IN.gds OUT.gds [--no-rhigh]")
src, dst = sys.argv[1], sys.argv[2]
none_wanted = len(sys.argv) == 4
ly = db.Layout()
ly.read(src)
psd = ly.layer(14, 0)
nsd = ly.layer(7, 0)
extb = ly.layer(111, 0)
n = 0
for cell in ly.each_cell():
    if not cell.name.startswith("rhigh_"):
        continue
    region = db.Region(cell.shapes(psd))
    if region.is_empty():
        sys.exit(f"fixgds: rhigh cell {cell.name} has no pSD")
    cell.shapes(nsd).insert(region)
    cell.shapes(extb).insert(region)
    n += 1
if none_wanted:
    if n:
        sys.exit(f"fixgds: {n} rhigh cell(s) in {src}, drawn with --no-rhigh")
elif n == 0:
    sys.exit("fixgds: no rhigh cell in " + src)
ly.write(dst)
print(f"fixgds: nSD and EXTBlock added to {n} rhigh cell(s)" if n else "fixgds: no rhigh cell, GDS copied")
