# EXTBlock over rppd resistors in a GDS written by Magic
#
# Magic writes rppd without EXTBlock (111/0), and the kit's deck needs it
# to see a resistor. It covers the PolyRes body and its poly heads with
# 0.18 um to spare (Rppd.d).

import sys

import klayout.db as db


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py FILE.gds")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(5, 0)
    polyres = layout.layer(128, 0)
    extblock = layout.layer(111, 0)
    count = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(body)
        cell.shapes(extblock).insert((body + heads).merged().sized(180))
        count += 1
    layout.write(path)
    print(f"extblock: {path}: EXTBlock in {count} resistor cells", flush=True)
    if count == 0:
        sys.exit("extblock: no rppd found, so the GDS is not the expected one")


if __name__ == "__main__":
    main()
