import sys

import klayout.db as db

# magic writes rppd without its extraction block (111/0), which the kit's decks read to find the resistor
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).bbox())
        count += 1
layout.write(path)
print(f"extblock added to {count} rppd cells")
