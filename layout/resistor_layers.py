#!/usr/bin/env python3
"""Poly resistor marker layers"""

import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Rppd.d, Rhi.c and Rhi.e: EXTBlock, pSD and nSD enclose the whole poly by 0.18 um
ENCLOSURE_UM = 0.18

# EXTB.b: half of the 0.31 um space, so closer blocks merge
MERGE_UM = 0.155


def local(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer)))


def flat(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def add(layout, cell, layer, region):
    cell.shapes(layout.layer(*layer)).insert(region)
    return region.count(), region.area() * layout.dbu ** 2


def mend_cell(layout, cell, enclosure):
    """Add the layers in the cell that holds the resistor, so that Magic reads it back hierarchically too.

    Magic writes rppd and rhigh with the same layers, so only the name of its
    generator cell (rppd_*, rhigh_*) tells them apart."""
    psd = local(layout, cell, PSD).merged()
    bodies = local(layout, cell, POLYRES) & psd & local(layout, cell, SALBLOCK)
    if bodies.is_empty():
        return
    kind = "rhigh" if cell.name.startswith("rhigh") else "rppd"
    if not cell.name.startswith(kind):
        print(f"resistor_layers: {cell.name}: resistor cell of another name, taken as rppd")

    poly = (local(layout, cell, GATPOLY) + local(layout, cell, POLYRES)).merged()
    wanted = poly.interacting(bodies).sized(enclosure)
    count, area = add(layout, cell, EXTBLOCK, wanted - local(layout, cell, EXTBLOCK))
    print(f"resistor_layers: {cell.name}: {bodies.count()} {kind}, EXTBlock 111/0 {count} polygons, {area:.2f} um2 added")

    # Copy pSD to nSD over rhigh, because Rhi.b wants the two identical
    if kind == "rhigh":
        wanted = psd.interacting(bodies)
        if not (wanted & local(layout, cell, ACTIV)).is_empty():
            print(f"resistor_layers: {cell.name}: warning, the pSD around an rhigh also covers Activ")
        count, area = add(layout, cell, NSD, wanted - local(layout, cell, NSD))
        print(f"resistor_layers: {cell.name}: nSD 7/0 {count} polygons, {area:.2f} um2 added")


def close_gaps(layout, top, merge):
    """Fill EXTBlock gaps under EXTB.b that blocks of neighbouring cells leave, in the top cell."""
    present = flat(layout, top, EXTBLOCK).merged()
    gaps = present.sized(merge).sized(-merge) - present
    if not gaps.is_empty():
        count, area = add(layout, top, EXTBLOCK, gaps)
        print(f"resistor_layers: {top.name}: EXTBlock 111/0 {count} gap fills, {area:.2f} um2 added")


def count_bodies(layout, top):
    """Resistor bodies of the flattened top cell, as both decks find them."""
    found = flat(layout, top, POLYRES) & flat(layout, top, PSD) & flat(layout, top, SALBLOCK)
    extblock, nsd = flat(layout, top, EXTBLOCK), flat(layout, top, NSD)
    rhigh = found.inside(extblock).inside(nsd)
    rppd = found.inside(extblock).outside(nsd)
    bare = found.count() - rhigh.count() - rppd.count()
    print(f"resistor_layers: {top.name}: {rppd.count()} rppd and {rhigh.count()} rhigh bodies, {bare} unmarked")
    return bare


def mend(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        sys.exit(f"resistor_layers: cannot read {path}: {error}")
    tops = layout.top_cells()
    if not tops:
        sys.exit(f"resistor_layers: {path} holds no cell")

    for cell in layout.each_cell():
        mend_cell(layout, cell, round(ENCLOSURE_UM / layout.dbu))
    bare = 0
    for top in tops:
        close_gaps(layout, top, round(MERGE_UM / layout.dbu))
        bare += count_bodies(layout, top)

    layout.write(path)
    print(f"resistor_layers: wrote {path}")
    if bare:
        sys.exit(f"resistor_layers: {bare} resistor bodies are left without their markers")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: resistor_layers.py GDS")
    mend(sys.argv[1])
