import sys

import klayout.db as db

# Magic writes rppd without its EXTBlock (111/0); the kit's rule Rppd.d wants
# it 0.18 um round the whole resistor poly, heads included.
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if marker.is_empty():
        print(f"extblock: {path} has no rppd")
        return
    bodies = (poly + marker).merged().interacting(marker)
    grown = bodies.sized(int(round(ENCLOSURE_UM / layout.dbu))).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(grown)
    layout.write(path)
    print(f"extblock: {path}, {grown.count()} shapes")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    main(sys.argv[1])
