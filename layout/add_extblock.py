"""Add EXTBlock (111/0) over every rppd in a GDS that Magic wrote."""
import sys
import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
# Magic's own cifout rule: the resistor's poly grown by 0.18 um
GROW_UM = 0.18


def add_extblock(source, target, top):
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(top)
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
    body = db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES)))
    # Magic writes the body as PolyRes alone and the heads as GatPoly.
    block = (body + poly.interacting(body)).merged().sized(round(GROW_UM / layout.dbu)).merged()
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)
    return block.count()


if __name__ == "__main__":
    print("EXTBlock shapes:", add_extblock(*sys.argv[1:4]))
