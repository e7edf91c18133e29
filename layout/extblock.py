# ---------------------------------------------------------------------------
# extblock.py  add EXTBlock over each rppd in a GDS
# ---------------------------------------------------------------------------

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
extblock = layout.layer(*EXTBLOCK)

# Magic names each generated resistor cell after its device, and draws pSD
# over the whole body and both heads, as the kit's own PCell does EXTBlock.
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    body = db.Region(cell.shapes(psd))
    if body.is_empty():
        sys.exit(f"extblock: {cell.name} has no pSD")
    cell.shapes(extblock).insert(body.merged())
    count += 1

if count == 0:
    sys.exit(f"extblock: no rppd cell in {path}")
layout.write(path)
print(f"extblock: {count} rppd cells in {path}")
