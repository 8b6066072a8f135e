import argparse
import sys
from collections import Counter

import klayout.db as kdb

from ..gds import LayoutError, read


def _read(path):
    layout = read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def _layer(layout, top, info, scale):
    """The flattened polygons and texts of one layer, in the common database unit."""
    index = layout.find_layer(info)
    if index is None:
        return kdb.Region(), Counter()
    transform = kdb.ICplxTrans(scale)
    region = kdb.Region(top.begin_shapes_rec(index)).transformed(transform)
    texts = Counter()
    for text in kdb.Texts(top.begin_shapes_rec(index)).transformed(transform).each():
        texts[(text.string, text.x, text.y)] += 1
    return region, texts


def xor_files(a, b):
    """Differences between two GDS files, as a dict (layer, datatype) -> count.

    A count is the number of polygons in the XOR of the flattened top cells, plus the number of
    texts that are in one file and not at the same place in the other.
    """
    first, first_top = _read(a)
    second, second_top = _read(b)

    # Both files are compared in the finer of their database units.
    unit = min(first.dbu, second.dbu)
    infos = {(info.layer, info.datatype): info
             for layout in (first, second) for info in layout.layer_infos()}

    differences = {}
    for key in sorted(infos):
        region_a, texts_a = _layer(first, first_top, infos[key], first.dbu / unit)
        region_b, texts_b = _layer(second, second_top, infos[key], second.dbu / unit)
        count = (region_a ^ region_b).count()
        count += sum(((texts_a - texts_b) + (texts_b - texts_a)).values())
        if count:
            differences[key] = count
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.studies.xor",
                                     description="XOR two GDS files on every layer.")
    parser.add_argument("first")
    parser.add_argument("second")
    arguments = parser.parse_args(argv)
    try:
        differences = xor_files(arguments.first, arguments.second)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for (layer, datatype), count in differences.items():
        print(f"{layer}/{datatype}: {count}")
    if differences:
        return 1
    print("no differences")
    return 0


if __name__ == "__main__":
    sys.exit(main())
