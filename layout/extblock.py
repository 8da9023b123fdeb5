# EXTBlock over the rppd bodies and no-fill marks over the core

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18

# NoMetFiller keeps metal fill (Metal1 to TopMetal2) out of the whole core.
# Magic reads Activ.nofill and GatPoly.nofill as obstructions that replace
# active and poly under them, so those two marks leave out every device layer
# grown by 0.4 um, which the filler's own spacing from Activ (0.42 um) and
# from GatPoly and Cont (1.1 um) already keeps fill out of.
NO_METAL_FILL = (160, 0)
NOFILL_FRONT = [(1, 23), (5, 23)]
DEVICE_LAYERS = [(1, 0), (5, 0), (6, 0), (14, 0), (28, 0), (52, 0), (111, 0), (128, 0)]
DEVICE_GROW_UM = 0.4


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

    # keep chip fill out of the core
    outline = top.bbox()
    top.shapes(layout.layer(*NO_METAL_FILL)).insert(outline)
    devices = db.Region()
    for layer in DEVICE_LAYERS:
        devices += db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    front = db.Region(outline) - devices.merged().sized(int(round(DEVICE_GROW_UM / layout.dbu)))
    for layer in NOFILL_FRONT:
        top.shapes(layout.layer(*layer)).insert(front)
    layout.write(target)
    print(f"extblock: {bodies.count()} resistor bodies, {block.count()} EXTBlock shapes, "
          f"no-fill over {outline.width() * layout.dbu:.2f} x {outline.height() * layout.dbu:.2f} um, wrote {target}")


if __name__ == "__main__":
    add_extblock(sys.argv[1], sys.argv[2])
