import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import outline_check  # noqa: E402

LIMITS = """
[[spec]]
name = "em_probe_height"
figure = "em_probe.height_um"
min = 2.38
max = 2.38

[[spec]]
name = "em_probe_area"
figure = "em_probe.area_um2"
max = 3.7536

[[spec]]
name = "em_probe_area_goal"
figure = "em_probe.area_um2"
max = 2.0
stretch = true

[[spec]]
name = "em_other_height"
figure = "em_other.height_um"
min = 2.38
max = 2.38

[[spec]]
name = "em_probe_delay"
figure = "cmp_probe.delay_ratio"
max = 1.0
"""


class OutlineTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.limits = os.path.join(self.folder.name, "limits.toml")
        with open(self.limits, "w") as stream:
            stream.write(LIMITS)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, boxes, cell_name=None):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(cell_name or name)
        for layer, box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
        layout.write(os.path.join(self.folder.name, name + ".gds"))

    def run_check(self, *cells, listed=frozenset()):
        return outline_check.judge(self.limits, self.folder.name, list(cells), listed)

    def test_exact_height_and_area_pass(self):
        self.write("em_probe", [((235, 4), (0, 0, 1380, 2380)), ((68, 20), (0, -240, 1380, 240))])
        lines, misses = self.run_check("em_probe")
        self.assertEqual(misses, 0, lines)
        self.assertTrue(any("em_probe_area_goal" in line and "missed, stretch" in line for line in lines))

    def test_height_five_over_fails(self):
        self.write("em_probe", [((235, 4), (0, 0, 1380, 2385))])
        self.assertEqual(self.run_check("em_probe")[1], 1)

    def test_height_five_under_fails(self):
        self.write("em_probe", [((235, 4), (0, 0, 1380, 2375))])
        self.assertEqual(self.run_check("em_probe")[1], 1)

    def test_area_just_over_fails(self):
        # 1.580 x 2.380 = 3.7604 um2 against 3.7536
        self.write("em_probe", [((235, 4), (0, 0, 1580, 2380))])
        lines, misses = self.run_check("em_probe")
        self.assertEqual(misses, 1)
        self.assertTrue(any("em_probe_area " in line and "FAIL" in line for line in lines))

    def test_a_failing_cell_fails_in_either_order(self):
        self.write("em_probe", [((235, 4), (0, 0, 1380, 2380))])
        self.write("em_other", [((235, 4), (0, 0, 460, 2720))])
        self.assertEqual(self.run_check("em_probe", "em_other")[1], 1)
        self.assertEqual(self.run_check("em_other", "em_probe")[1], 1)

    def test_missing_boundary_fails(self):
        self.write("em_probe", [((68, 20), (0, -240, 1380, 240))])
        self.assertEqual(self.run_check("em_probe")[1], 1)

    def test_two_boundaries_fail(self):
        self.write("em_probe", [((235, 4), (0, 0, 1380, 2380)), ((235, 4), (2000, 0, 2460, 2380))])
        self.assertEqual(self.run_check("em_probe")[1], 1)

    def test_missing_gds_fails(self):
        self.assertEqual(self.run_check("em_probe")[1], 1)

    def test_garbled_gds_fails(self):
        with open(os.path.join(self.folder.name, "em_probe.gds"), "wb") as stream:
            stream.write(b"\x00\x06\x00\x02\x02\x58garbage")
        self.assertEqual(self.run_check("em_probe")[1], 1)

    def test_cell_without_rows_fails(self):
        self.write("em_absent", [((235, 4), (0, 0, 460, 2380))])
        self.assertEqual(self.run_check("em_absent")[1], 1)

    def test_missing_or_garbled_limits_fail(self):
        self.write("em_probe", [((235, 4), (0, 0, 1380, 2380))])
        os.remove(self.limits)
        with self.assertRaises(outline_check.OutlineError):
            self.run_check("em_probe")
        with open(self.limits, "w") as stream:
            stream.write("[[spec]\nname = ")
        with self.assertRaises(outline_check.OutlineError):
            self.run_check("em_probe")
        self.assertEqual(outline_check.main([self.limits, self.folder.name, "em_probe",
                                             "--pending", self.pending("")]), 1)

    def pending(self, text):
        path = os.path.join(self.folder.name, "pending")
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def test_listed_binding_miss_is_open(self):
        self.write("em_probe", [((235, 4), (0, 0, 1580, 2380))])
        lines, misses = self.run_check("em_probe", listed={"emcasc:spec:em_probe_area"})
        self.assertEqual(misses, 0, lines)
        self.assertTrue(any("em_probe_area " in line and "open in signoff/pending" in line for line in lines))

    def test_another_row_listed_leaves_the_miss_failing(self):
        self.write("em_probe", [((235, 4), (0, 0, 1580, 2380))])
        self.assertEqual(self.run_check("em_probe", listed={"emcasc:spec:em_probe_height"})[1], 1)
        self.assertEqual(self.run_check("em_probe", listed={"em_probe_area"})[1], 1)

    def test_main_reads_pending(self):
        self.write("em_probe", [((235, 4), (0, 0, 1580, 2380))])
        arguments = [self.limits, self.folder.name, "em_probe", "--pending"]
        self.assertEqual(outline_check.main(arguments + [self.pending("")]), 1)
        listed = self.pending("# open\nemcasc:spec:em_probe_area  1.580 um wide, over the row\n")
        self.assertEqual(outline_check.main(arguments + [listed]), 0)

    def test_missing_or_garbled_pending_fails(self):
        self.write("em_probe", [((235, 4), (0, 0, 1380, 2380))])
        arguments = [self.limits, self.folder.name, "em_probe", "--pending"]
        self.assertEqual(outline_check.main(arguments + [os.path.join(self.folder.name, "absent")]), 1)
        self.assertEqual(outline_check.main(arguments + [self.pending("emcasc:spec:em_probe_area\n")]), 1)


if __name__ == "__main__":
    unittest.main()
