import sys

import klayout.db as db

# Magic writes rppd without its EXTBlock (111/0); the kit's rule Rppd.d wants
# it 0.18 um round the whole resistor poly, heads included. Blocks of
# stripes side by side are joined across gaps under the least EXTBlock
# space (EXTB.b), as Magic does for its own.
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18
SPACE_UM = 0.31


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
    # one unit short of half the space, so that a gap of exactly the space stays open
    half_space = int(round(SPACE_UM / 2 / layout.dbu)) - 1
    grown = grown.sized(half_space).sized(-half_space).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(grown)
    layout.write(path)
    print(f"extblock: {path}, {grown.count()} shapes")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    main(sys.argv[1])
