import argparse
import os
import sys

import klayout.db as db

from layout_input import LayoutInputError, read_cell


def shapes_by_layer(layout, cell):
    regions = {}
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        if not region.is_empty():
            regions[key] = region
        for shape in cell.each_shape(index):
            if shape.is_text():
                text = shape.text
                labels.add((key, text.string, text.x, text.y))
    return regions, labels


def compare(ours_path, theirs_path, name):
    """Returns a list of differences, empty when the two cells are equal."""
    ours_layout, ours = read_cell(ours_path, name)
    theirs_layout, theirs = read_cell(theirs_path, name)
    ours_regions, ours_labels = shapes_by_layer(ours_layout, ours)
    theirs_regions, theirs_labels = shapes_by_layer(theirs_layout, theirs)

    differences = []
    for key in sorted(set(ours_regions) | set(theirs_regions)):
        empty = db.Region()
        difference = ours_regions.get(key, empty) ^ theirs_regions.get(key, empty)
        if not difference.is_empty():
            box = difference.bbox()
            differences.append(
                f"{name} {key[0]}/{key[1]}: {difference.count()} pieces, "
                f"{difference.area()} nm2, within ({box.left},{box.bottom})-({box.right},{box.top})")
    for label in sorted(ours_labels ^ theirs_labels):
        side = "ours only" if label in ours_labels else "Magic's only"
        (layer, datatype), string, x, y = label
        differences.append(f"{name} label {string} on {layer}/{datatype} at ({x},{y}): {side}")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ours", help="folder of our GDS files")
    parser.add_argument("theirs", help="folder of Magic's GDS files")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)

    failures = []
    for name in arguments.cells:
        try:
            differences = compare(os.path.join(arguments.ours, name + ".gds"),
                                  os.path.join(arguments.theirs, name + ".gds"), name)
        except LayoutInputError as error:
            failures.append(str(error))
            continue
        failures.extend(differences)
        if not differences:
            print(f"xor: {name} equal on every layer and label")

    if failures:
        for failure in failures:
            print(f"xor: {failure}")
        print(f"XOR test FAILED: {len(failures)} differences or errors")
        return 1
    print(f"XOR test passed: {len(arguments.cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
