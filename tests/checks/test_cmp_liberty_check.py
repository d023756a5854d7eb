import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests" / "checks"))
import cmp_liberty_check as check  # noqa: E402
from liberty_input import CheckError, parse_liberty  # noqa: E402

OURS = ROOT / "lib" / "emcasc__tt.lib"
KIT = Path(os.environ.get("PDK_ROOT", "nokit")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
BENCHES = {
    "cmp_inv_1": ("em_inv_1", "sky130_fd_sc_hd__inv_1"),
    "cmp_xor2": ("em_dcvs_xor2_1", "sky130_fd_sc_hd__xor2_1"),
}

# A 2 x 2 table: 10 and 30 ps at 0.05 ns, 20 and 60 ps at 0.15 ns, for 5 and 15 fF. At 0.1 ns
# and 10 fF the bilinear value is the mean of the four, 30 ps.
SMALL = """library (small) {
  lu_table_template (t2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }
  cell (em_small) { pin (Y) { timing () { related_pin : "A";
    cell_rise (t2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.010, 0.030", "0.020, 0.060"); }
  } } }
}
"""


class Interpolation(unittest.TestCase):
    def library(self, text):
        return parse_liberty(text)

    def test_bilinear_by_hand(self):
        library = self.library(SMALL)
        delays = check.liberty_delays(library, "em_small", {("A", "Y", "rise"): 0})
        self.assertAlmostEqual(delays[("A", "Y", "rise")], 0.030, delta=1e-9)

    # An input pin's own energy has one index: 10 and 30 fJ at 0.05 and 0.15 ns give 20 fJ.
    def test_one_index_by_hand(self):
        library = self.library("""library (small) {
  power_lut_template (p1) { variable_1 : input_transition_time; }
  cell (em_small) { pin (A) { internal_power () {
    rise_power (p1) { index_1 ("0.05, 0.15"); values ("0.010, 0.030"); }
  } } }
}
""")
        power = library.child("cell", "small", ["em_small"]).child("pin", "small", ["A"]).child("internal_power", "small")
        value = check.table_value(power, "rise_power", check.templates(library), "small")
        self.assertAlmostEqual(value, 0.020, delta=1e-9)

    def test_point_outside_the_table(self):
        library = self.library(SMALL.replace('index_1 ("0.05, 0.15")', 'index_1 ("0.15, 0.25")'))
        with self.assertRaises(CheckError):
            check.liberty_delays(library, "em_small", {("A", "Y", "rise"): 0})

    def test_values_that_do_not_fill_the_table(self):
        library = self.library(SMALL.replace('"0.020, 0.060"', '"0.020"'))
        with self.assertRaises(CheckError):
            check.liberty_delays(library, "em_small", {("A", "Y", "rise"): 0})

    def test_missing_arc(self):
        with self.assertRaises(CheckError):
            check.liberty_delays(self.library(SMALL), "em_small", {("A", "Y", "fall"): 0})


class Bands(unittest.TestCase):
    """Bench outputs made from both Liberty files at the comparison point, then scaled."""

    @classmethod
    def setUpClass(cls):
        cls.ours = parse_liberty(OURS.read_text())
        cls.kit = parse_liberty(KIT.read_text())

    def output(self, bench, ours_scale=1.0, kit_scale=1.1, swap=None, ratio_scale=1.0, energy_scale=1.0):
        cell, kit = BENCHES[bench]
        card = check.cmp.read_card(ROOT / "cells" / f"{cell}.toml")
        flips = check.cmp.walk(card)
        lines = []
        worst = {}
        for group, library, name, scale in (("ours", self.ours, cell, ours_scale), ("kit", self.kit, kit, kit_scale)):
            outputs = card.outputs if group == "ours" else card.true_outputs
            arcs = {(pin, out, edge): 0 for pin in card.inputs for out in outputs for edge in ("rise", "fall")}
            listed = check.liberty_delays(library, name, arcs)
            for (pin, out, edge), value in listed.items():
                shown = {"rise": "fall", "fall": "rise"}[edge] if swap == group else edge
                lines.append(f"{group}_delay_{pin}_rise_{out}_{shown}_ps = {value * scale * 1e3:.6g}")
            worst[group] = max(listed.values()) * scale
        vdd = check.operating_vdd(self.ours)
        ours_outputs = [(out, 0) for out in card.true_outputs]
        ours_outputs += [(card.output_complements[out], 1) for out in card.true_outputs if out in card.output_complements]
        energy = {
            "ours": check.liberty_energy(self.ours, card, cell, ours_outputs, flips, vdd) * energy_scale,
            "kit": check.liberty_energy(self.kit, card, kit, [(out, 0) for out in card.true_outputs], flips, vdd),
        }
        lines += [f"ours_energy_fj = {energy['ours']:.6g}", f"kit_energy_fj = {energy['kit']:.6g}",
                  f"delay_ratio = {worst['ours'] / worst['kit'] * ratio_scale:.6g}",
                  f"energy_ratio = {energy['ours'] / energy['kit']:.6g}"]
        return "# a bench output made from the Liberty\n" + "\n".join(lines) + "\n"

    # The libraries are parsed once for the class, so the bands are judged through judge();
    # main() is run on its own refusals below.
    def run_check(self, bench, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "command.log"
        path.write_text(text)
        cell, kit = BENCHES[bench]
        card = check.cmp.read_card(ROOT / "cells" / f"{cell}.toml")
        try:
            lines, failures = check.judge(bench, card, kit, check.read_figures(path), self.ours, self.kit,
                                          check.operating_vdd(self.ours))
        except CheckError as error:
            return 1, str(error)
        return (1 if failures else 0), "\n".join(lines)

    def test_agreeing_figures_pass(self):
        for bench in BENCHES:
            with self.subTest(bench=bench):
                status, printed = self.run_check(bench, self.output(bench))
                self.assertEqual(status, 0, printed)

    def test_just_past_each_delay_band(self):
        for scale, expected in ((1.049, 0), (1.051, 1), (0.951, 0), (0.949, 1)):
            with self.subTest(ours=scale):
                self.assertEqual(self.run_check("cmp_inv_1", self.output("cmp_inv_1", ours_scale=scale))[0], expected)
        for scale, expected in ((1.29, 0), (1.31, 1), (0.86, 0), (0.84, 1)):
            with self.subTest(kit=scale):
                self.assertEqual(self.run_check("cmp_inv_1", self.output("cmp_inv_1", kit_scale=scale))[0], expected)

    def test_factor_of_two(self):
        for arguments in ({"ours_scale": 2.0}, {"kit_scale": 2.0}, {"ratio_scale": 2.0}, {"ratio_scale": 0.5},
                          {"energy_scale": 2.0}, {"energy_scale": 0.5}):
            with self.subTest(**arguments):
                self.assertEqual(self.run_check("cmp_xor2", self.output("cmp_xor2", **arguments))[0], 1)

    def test_swapped_edges(self):
        for bench in BENCHES:
            for group in ("ours", "kit"):
                with self.subTest(bench=bench, group=group):
                    self.assertEqual(self.run_check(bench, self.output(bench, swap=group))[0], 1)

    def test_missing_figure(self):
        text = "\n".join(line for line in self.output("cmp_inv_1").splitlines() if not line.startswith("delay_ratio"))
        status, printed = self.run_check("cmp_inv_1", text)
        self.assertEqual(status, 1)
        self.assertIn("no figure delay_ratio", printed)

    def test_garbled_line(self):
        status, printed = self.run_check("cmp_inv_1", self.output("cmp_inv_1") + "delay_ratio: 0.9\n")
        self.assertEqual(status, 1)
        self.assertIn("does not parse", printed)

    def test_arc_name_that_is_not_an_arc(self):
        status, _ = self.run_check("cmp_inv_1", self.output("cmp_inv_1") + "ours_delay_A_up_Y_fall_ps = 1\n")
        self.assertEqual(status, 1)

    def test_missing_output_and_liberty(self):
        with redirect_stdout(io.StringIO()):
            self.assertEqual(check.main(["--ours", str(OURS), "--kit", str(KIT),
                                         "cmp_inv_1=em_inv_1,sky130_fd_sc_hd__inv_1,nokit/command.log"]), 1)
            self.assertEqual(check.main(["--ours", "nokit.lib", "--kit", str(KIT),
                                         "cmp_inv_1=em_inv_1,sky130_fd_sc_hd__inv_1,nokit/command.log"]), 1)
            self.assertEqual(check.main(["--ours", str(OURS), "--kit", str(KIT), "cmp_inv_1=em_inv_1"]), 1)


class GarbledLiberty(unittest.TestCase):
    def test_unreadable_text(self):
        with self.assertRaises(CheckError):
            parse_liberty("library (x) { cell (y) { area : ; }")


if __name__ == "__main__":
    unittest.main()
