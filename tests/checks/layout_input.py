import os

import klayout.db as db


class LayoutInputError(Exception):
    pass


def read_cell(path, name):
    """(layout, cell); the file must exist, parse, hold the cell and count in nanometres."""
    if not os.path.isfile(path):
        raise LayoutInputError(f"missing {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises RuntimeError for a stream it cannot parse
        raise LayoutInputError(f"cannot read {path}: {error}") from error
    if not layout.has_cell(name):
        raise LayoutInputError(f"{path} has no cell {name}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LayoutInputError(f"{path} has a database unit of {layout.dbu} um, not 0.001")
    return layout, layout.cell(name)
