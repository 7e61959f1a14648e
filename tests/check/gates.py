"""Counts the transistor channels of a GDS: GatPoly over Activ, outside the substrate ring.

Usage: $PYTHON_EXE tests/check/gates.py CELL.gds
Prints one line 'channels N', one line 'width_um W' for each channel (its longer side, sorted) and one
line 'label NAME LAYER/DATATYPE' for each text. Exits non-zero on an unreadable file or no top cell.
"""
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)


def main(path):
    ly = db.Layout()
    ly.read(path)
    tops = ly.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]

    def region(ld):
        li = ly.find_layer(*ld)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))

    channels = (region(GATPOLY) & region(ACTIV)).merged()
    widths = sorted(max(p.bbox().width(), p.bbox().height()) * ly.dbu for p in channels.each())
    print(f"channels {len(widths)}")
    for w in widths:
        print(f"width_um {w:.3f}")
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                print(f"label {shape.text_string} {info.layer}/{info.datatype}")
            it.next()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
