#!/usr/bin/env python3
"""Add the layers that Magic leaves off the rppd resistors of a GDS it wrote, in place."""

import sys

import klayout.db as db

POLY = (5, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)

# the deck asks for 0.18 um of each around the resistor's poly, heads included
EXTBLOCK_MARGIN_UM = 0.2
PSD_MARGIN_UM = 0.18

layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.find_layer(*POLY)
psd = layout.layer(*PSD)
extblock = layout.layer(*EXTBLOCK)
mended = []
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(poly))
    if region.is_empty():
        sys.exit(f"{cell.name}: no poly")
    box = region.bbox()
    cell.shapes(extblock).insert(box.enlarged(round(EXTBLOCK_MARGIN_UM / layout.dbu)))
    added = "EXTBlock"

    # Magic left the pSD out of the second GDS of one session that held the resistor
    if cell.shapes(psd).is_empty():
        cell.shapes(psd).insert(box.enlarged(round(PSD_MARGIN_UM / layout.dbu)))
        added += " and pSD"
    mended.append(f"{cell.name} ({added})")
if mended:
    layout.write(sys.argv[1])
print(f"{sys.argv[1]}: {', '.join(mended) or 'no rppd'}")
