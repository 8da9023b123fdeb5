# EXTBlock over the rppd bodies

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        raise SystemExit(f"error: {source} has no PolyRes shapes")

    # grow each body with its touching poly heads
    heads = poly.interacting(bodies)
    block = (bodies + heads).merged().sized(int(round(GROW_UM / layout.dbu)))
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)
    print(f"extblock: {bodies.count()} resistor bodies, {block.count()} EXTBlock shapes, wrote {target}")


if __name__ == "__main__":
    add_extblock(sys.argv[1], sys.argv[2])
