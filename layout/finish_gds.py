import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)

# Magic writes rppd without EXTBlock (111/0), which the kit's rules use to
# recognise the resistor. It is drawn over the body's pSD, as the PCell does.
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())

options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(target, options)
