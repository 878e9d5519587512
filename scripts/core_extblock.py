"""Adds EXTBlock (111/0) over every rppd body (PolyRes, 128/0) of a GDS written by Magic, in place."""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0))).merged()
top.shapes(layout.layer(111, 0)).insert(bodies)
layout.write(path)
