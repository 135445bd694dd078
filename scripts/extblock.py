#!/usr/bin/env python3
"""Add EXTBlock (111/0) over every rppd of a GDS written by Magic, which leaves it out."""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    implant = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        raise ValueError(f"{source}: no rppd body (PolyRes) in {top.name}")
    block = implant.interacting(bodies)
    if block.is_empty():
        raise ValueError(f"{source}: no pSD over the rppd bodies of {top.name}")
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(str(target))
    return block.count()


def main():
    if len(sys.argv) != 3:
        print("usage: extblock.py SOURCE.gds TARGET.gds", file=sys.stderr)
        return 2
    try:
        count = add_extblock(sys.argv[1], sys.argv[2])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"extblock: {error}", file=sys.stderr)
        return 1
    print(f"{sys.argv[2]}: EXTBlock over {count} resistor regions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
