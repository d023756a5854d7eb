#!/usr/bin/env python3
# Outline and bounding box of our cells and their nearest kit cells, as doc/comparison.rst
# tabulates them. The outline is the prBoundary (235/4) for ours and the LEF SIZE for the
# kit's; the bounding box spans every shape on every layer, as signoff's size rows measure.
import os
import re
import sys
from pathlib import Path

import klayout.db as db

PAIRS = [
    ("em_inv_1", "sky130_fd_sc_hd__inv_1"),
    ("em_dcvs_xor2_1", "sky130_fd_sc_hd__xor2_1"),
    ("em_dcvs_mux2_1", "sky130_fd_sc_hd__mux2_1"),
]
BOUNDARY = (235, 4)


def bounding_box(layout, name):
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"kit_area: no cell {name}")
    box = cell.dbbox()
    return box.width() * box.height()


def boundary_area(layout, name):
    cell = layout.cell(name)
    index = layout.find_layer(*BOUNDARY)
    if cell is None or index is None:
        sys.exit(f"kit_area: {name} has no prBoundary")
    box = cell.dbbox_per_layer(index)
    return box.width() * box.height()


def lef_area(text, name):
    match = re.search(rf"MACRO {name}\n.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)
    if match is None:
        sys.exit(f"kit_area: the kit's LEF has no SIZE for {name}")
    return float(match.group(1)) * float(match.group(2))


def main():
    kit_root = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    kit = db.Layout()
    kit.read(str(kit_root / "gds/sky130_fd_sc_hd.gds"))
    lef = (kit_root / "lef/sky130_fd_sc_hd.lef").read_text()
    print(f"{'cell':18} {'outline':>8} {'bbox':>8}   {'kit cell':24} {'outline':>8} {'bbox':>8}")
    for ours, theirs in PAIRS:
        layout = db.Layout()
        layout.read(f"build/gds/{ours}.gds")
        print(f"{ours:18} {boundary_area(layout, ours):8.4f} {bounding_box(layout, ours):8.4f}   "
              f"{theirs:24} {lef_area(lef, theirs):8.4f} {bounding_box(kit, theirs):8.4f}")


if __name__ == "__main__":
    main()
