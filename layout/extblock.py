import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def mark_resistors(source, target):
    layout = db.Layout()
    layout.read(source)
    gate_poly = layout.layer(*GATPOLY)
    poly_resistor = layout.layer(*POLYRES)
    ext_block = layout.layer(*EXTBLOCK)

    # magic writes rppd without EXTBlock, so cover each body and its heads as the kit's PCell does
    margin = int(round(0.2 / layout.dbu))
    # neighbouring segments of one resistor share a block, closing gaps below EXTB.b (0.31 um)
    bridge = int(round(0.16 / layout.dbu))
    marked = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(poly_resistor))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(gate_poly)).interacting(body)
        block = (body + heads).sized(margin).sized(bridge).sized(-bridge)
        cell.shapes(ext_block).insert(block)
        marked += 1
    if marked == 0:
        sys.exit(f"{source}: no rppd found")
    layout.write(target)


if __name__ == "__main__":
    mark_resistors(sys.argv[1], sys.argv[2])
