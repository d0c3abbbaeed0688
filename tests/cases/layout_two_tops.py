import sys

import klayout.db as db

# two cells side by side, neither placed in the other
layout = db.Layout()
layout.dbu = 0.001
for name in ("first", "second"):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 2000, 1000))
    cell.shapes(layout.layer(66, 20)).insert(db.Box(900, -200, 1050, 1200))
layout.write(sys.argv[1])
