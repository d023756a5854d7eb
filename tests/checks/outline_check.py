import argparse
import os
import sys
import tomllib

from layout_input import LayoutInputError, read_cell
from pending_rows import OPEN, PendingError, finish, read_keys

BOUNDARY = (235, 4)
SIZES = {"height_um": "um", "width_um": "um", "area_um2": "um2"}
TOLERANCE = 1e-9


class OutlineError(Exception):
    pass


def size_rows(limits_path):
    if not os.path.isfile(limits_path):
        raise OutlineError(f"missing {limits_path}")
    try:
        with open(limits_path, "rb") as stream:
            limits = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise OutlineError(f"cannot read {limits_path}: {error}") from error
    rows = []
    for row in limits.get("spec", []):
        cell, _, quantity = row.get("figure", "").partition(".")
        if quantity in SIZES:
            if "min" not in row and "max" not in row:
                raise OutlineError(f"{limits_path}: row {row.get('name')} has no bound")
            rows.append(dict(row, cell=cell, quantity=quantity))
    return rows


def outline(path, name):
    """(width, height, area) of the cell's one prBoundary rectangle, in um and um2."""
    try:
        layout, cell = read_cell(path, name)
    except LayoutInputError as error:
        raise OutlineError(str(error)) from error
    index = layout.find_layer(*BOUNDARY)
    shapes = list(cell.each_shape(index)) if index is not None else []
    if len(shapes) != 1 or not shapes[0].is_box():
        raise OutlineError(f"{name}: prBoundary {BOUNDARY[0]}/{BOUNDARY[1]} must be exactly one rectangle, "
                           f"found {len(shapes)} shapes")
    box = shapes[0].dbox
    return {"width_um": box.width(), "height_um": box.height(), "area_um2": box.width() * box.height()}


def judge(limits_path, gds_folder, cells, listed=frozenset()):
    """Lines to print, and the number of binding rows missed or cells that could not be read.

    A binding row missed while signoff/pending lists it as emcasc:spec:ROW is open, not
    counted; `listed` holds the pending keys.
    """
    rows = size_rows(limits_path)
    lines, misses = [], 0
    for name in cells:
        try:
            measured = outline(os.path.join(gds_folder, name + ".gds"), name)
        except OutlineError as error:
            lines.append(f"outline: {error}")
            misses += 1
            continue
        mine = [row for row in rows if row["cell"] == name]
        if not mine:
            lines.append(f"outline: {name} has no size row in {limits_path}")
            misses += 1
        for row in mine:
            value = round(measured[row["quantity"]], 6)
            low, high = row.get("min", -float("inf")), row.get("max", float("inf"))
            held = low - TOLERANCE <= value <= high + TOLERANCE
            key = f"emcasc:spec:{row['name']}"
            if held:
                verdict = "pass"
            elif row.get("stretch"):
                verdict = "missed, stretch"
            elif key in listed:
                verdict = f"missed, {OPEN} as {key}"
            else:
                verdict = "FAIL"
                misses += 1
            bounds = f"{row.get('min', '')}..{row.get('max', '')}"
            lines.append(f"outline: {row['name']} {row['figure']} = {value:g} {SIZES[row['quantity']]} "
                         f"({bounds}) {verdict}")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("limits", help="the locked limits file")
    parser.add_argument("gds", help="folder of the cells' GDS files")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--pending", required=True, help="signoff/pending, whose rows leave a miss open")
    arguments = parser.parse_args(argv)
    try:
        listed = read_keys(arguments.pending)
        lines, misses = judge(arguments.limits, arguments.gds, arguments.cells, listed)
    except (OutlineError, PendingError) as error:
        print(f"outline: {error}")
        print("outline check FAILED")
        return 1
    return finish("outline", lines, misses, "rows or cells")


if __name__ == "__main__":
    sys.exit(main())
