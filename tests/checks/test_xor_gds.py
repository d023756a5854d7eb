import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xor_gds  # noqa: E402


def write_cell(folder, name, boxes, texts=(), cell_name=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name or name)
    for (layer, datatype), box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    for (layer, datatype), string, x, y in texts:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Text(string, x, y))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


LI = (67, 20)
MET1 = (68, 20)
BASE = [(LI, (0, 0, 170, 500)), (MET1, (0, -240, 460, 240))]
LABEL = [((67, 5), "A", 85, 250)]


class XorTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.ours = os.path.join(self.folder.name, "ours")
        self.theirs = os.path.join(self.folder.name, "theirs")
        os.makedirs(self.ours)
        os.makedirs(self.theirs)

    def tearDown(self):
        self.folder.cleanup()

    def pair(self, theirs_boxes, theirs_texts=LABEL):
        write_cell(self.ours, "em_probe", BASE, LABEL)
        write_cell(self.theirs, "em_probe", theirs_boxes, theirs_texts)
        return xor_gds.compare(os.path.join(self.ours, "em_probe.gds"),
                               os.path.join(self.theirs, "em_probe.gds"), "em_probe")

    def test_equal_cells_pass(self):
        self.assertEqual(self.pair(BASE), [])

    def test_split_shapes_equal_merged(self):
        split = [(LI, (0, 0, 170, 200)), (LI, (0, 200, 170, 500)), BASE[1]]
        self.assertEqual(self.pair(split), [])

    def test_one_unit_off_fails(self):
        moved = [(LI, (0, 0, 170, 501)), BASE[1]]
        differences = self.pair(moved)
        self.assertEqual(len(differences), 1)
        self.assertIn("67/20", differences[0])

    def test_missing_layer_fails(self):
        differences = self.pair([BASE[0]])
        self.assertEqual(len(differences), 1)
        self.assertIn("68/20", differences[0])

    def test_extra_layer_fails(self):
        self.assertEqual(len(self.pair(BASE + [((66, 20), (0, 0, 150, 150))])), 1)

    def test_moved_label_fails(self):
        differences = self.pair(BASE, [((67, 5), "A", 85, 255)])
        self.assertEqual(len(differences), 2)

    def test_label_on_other_layer_fails(self):
        self.assertEqual(len(self.pair(BASE, [((67, 16), "A", 85, 250)])), 2)

    def test_missing_file_fails(self):
        write_cell(self.ours, "em_probe", BASE)
        with self.assertRaises(xor_gds.LayoutInputError):
            xor_gds.compare(os.path.join(self.ours, "em_probe.gds"),
                            os.path.join(self.theirs, "em_probe.gds"), "em_probe")

    def test_garbled_file_fails(self):
        write_cell(self.ours, "em_probe", BASE)
        garbled = os.path.join(self.theirs, "em_probe.gds")
        with open(garbled, "wb") as stream:
            stream.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 200)))
        with self.assertRaises(xor_gds.LayoutInputError):
            xor_gds.compare(os.path.join(self.ours, "em_probe.gds"), garbled, "em_probe")

    def test_wrong_cell_name_fails(self):
        write_cell(self.ours, "em_probe", BASE)
        write_cell(self.theirs, "em_probe", BASE, cell_name="nokit_probe")
        with self.assertRaises(xor_gds.LayoutInputError):
            xor_gds.compare(os.path.join(self.ours, "em_probe.gds"),
                            os.path.join(self.theirs, "em_probe.gds"), "em_probe")

    def test_main_exit_codes(self):
        write_cell(self.ours, "em_probe", BASE, LABEL)
        write_cell(self.theirs, "em_probe", BASE, LABEL)
        self.assertEqual(xor_gds.main([self.ours, self.theirs, "em_probe"]), 0)
        write_cell(self.theirs, "em_probe", [(LI, (0, 0, 170, 499)), BASE[1]], LABEL)
        self.assertEqual(xor_gds.main([self.ours, self.theirs, "em_probe"]), 1)
        self.assertEqual(xor_gds.main([self.ours, self.theirs, "em_probe", "em_absent"]), 1)


if __name__ == "__main__":
    unittest.main()
