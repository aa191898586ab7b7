import sys

import klayout.db as db

# magic writes rppd without the tip and halo implant block; the kit wants
# EXTBlock over the whole resistor poly, heads included, grown by 0.18 um

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell_name)
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    bodies = (poly + marker).merged().interacting(marker)
    block = bodies.sized(int(round(0.18 / layout.dbu))).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    return block.count()


if __name__ == "__main__":
    count = add_extblock(sys.argv[1], sys.argv[2])
    print(f"extblock: {count} shapes in {sys.argv[2]}")
