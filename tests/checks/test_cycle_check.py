import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cycle_check  # noqa: E402
from cycle_check import CheckError  # noqa: E402

CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}

LIBERTY = """/* two by two corner of the tt tables */
library ("emcasc__tt") {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.8;
  cell ("em_inv_2") {
    leakage_power () { when : "A"; value : 9; }
  }
  cell ("em_inv_1") {
    leakage_power () {
      when : "!A";
      value : 0.00548512;
    }
    leakage_power () {
      when : "A";
      value : 0.326785;
    }
    pin ("Y") {
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("emcasc_delay_7x7") {
          index_1 ("0.05, 0.1");
          index_2 ("0.003, 0.01");
          values ("0.0568194, 0.110678", \\
                  "0.0765177, 0.130275");
        }
        cell_fall ("emcasc_delay_7x7") {
          index_1 ("0.05, 0.1");
          index_2 ("0.003, 0.01");
          values ("0.0348265, 0.0614101", \\
                  "0.0428074, 0.0775179");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("emcasc_energy_7x7") {
          index_1 ("0.05, 0.1");
          index_2 ("0.003, 0.01");
          values ("0.00554003, 0.00577313", \\
                  "0.00560418, 0.00568961");
        }
        fall_power ("emcasc_energy_7x7") {
          index_1 ("0.05, 0.1");
          index_2 ("0.003, 0.01");
          values ("-0.0006752, -0.000467763", \\
                  "-0.000765683, -0.00055914");
        }
      }
    }
  }
}
"""

DATASHEET = """# em_inv_1

## Power, delay and figures of merit

| Figure | Unit | tt | ss |
|---|---|---:|---:|
| D, A to Y | ps | 130.28 (rise) | 159.42 (rise) |
| Energy per period | fJ | 37.532 | 29.929 |
| P | uW | 3.7532 | 2.9929 |
| PDP | fJ | 0.4889 | 0.4771 |
| EDP | 1e-24 J·s | 0.0637 | 0.07607 |
| PEP | 1e-21 W·J | 1.835 | 1.428 |

## A to Y
"""

OUTPUT = """No. of Data Rows : 15044
charge_period       =  2.08512e-14 from=  1.00000e-08 to=  2.00000e-08
delay_y_rise        =  1.302753e-10 targ=  1.763028e-08 trig=  1.750000e-08
charge_period = 2.08512E-14
charge_y_fall = -3.10157E-16
charge_y_rise = 2.11613E-14
delay_y_fall = 7.75178E-11
delay_y_rise = 1.30275E-10
ngspice-45 done
"""


def failed(results):
    return [result.figure for result in results if not result.passed]


class ComparisonTest(unittest.TestCase):
    def test_just_inside_passes(self):
        self.assertTrue(cycle_check.Comparison("P", "uW", "datasheet", 1.0199e-6, 1e-6).passed)
        self.assertTrue(cycle_check.Comparison("P", "uW", "datasheet", 0.9801e-6, 1e-6).passed)

    def test_just_past_fails(self):
        self.assertFalse(cycle_check.Comparison("P", "uW", "datasheet", 1.0201e-6, 1e-6).passed)
        self.assertFalse(cycle_check.Comparison("P", "uW", "datasheet", 0.9799e-6, 1e-6).passed)

    def test_negative_figures_keep_the_limit(self):
        self.assertTrue(cycle_check.Comparison("fall", "fJ", "liberty", -0.5489e-15, -0.56e-15).passed)
        self.assertFalse(cycle_check.Comparison("fall", "fJ", "liberty", -0.5487e-15, -0.56e-15).passed)
        self.assertFalse(cycle_check.Comparison("fall", "fJ", "liberty", 0.56e-15, -0.56e-15).passed)


class LibertyTest(unittest.TestCase):
    def test_reads_the_point(self):
        figures = cycle_check.liberty_figures(LIBERTY, CORNER)
        self.assertEqual(figures["cell_rise"], 0.130275)
        self.assertEqual(figures["cell_fall"], 0.0775179)
        self.assertEqual(figures["rise_power"], 0.00568961)
        self.assertEqual(figures["fall_power"], -0.00055914)
        self.assertEqual(figures["leakage A"], 0.326785)
        self.assertEqual(figures["leakage !A"], 0.00548512)

    def test_missing_table_fails(self):
        start = LIBERTY.index("        fall_power")
        end = LIBERTY.index("      }\n    }\n  }\n}")
        with self.assertRaises(CheckError):
            cycle_check.liberty_figures(LIBERTY[:start] + LIBERTY[end:], CORNER)

    def test_garbled_value_fails(self):
        with self.assertRaises(CheckError):
            cycle_check.liberty_figures(LIBERTY.replace("0.130275", "0.13o275"), CORNER)

    def test_short_row_fails(self):
        with self.assertRaises(CheckError):
            cycle_check.liberty_figures(LIBERTY.replace('"-0.000765683, -0.00055914"', '"-0.000765683"'),
                                        CORNER)

    def test_point_off_the_index_fails(self):
        with self.assertRaises(CheckError):
            cycle_check.liberty_figures(LIBERTY.replace('index_2 ("0.003, 0.01")', 'index_2 ("0.003, 0.011")', 1),
                                        CORNER)

    def test_other_sense_fails(self):
        with self.assertRaises(CheckError):
            cycle_check.liberty_figures(LIBERTY.replace("negative_unate", "positive_unate"), CORNER)

    def test_truncated_text_fails(self):
        with self.assertRaises(CheckError):
            cycle_check.liberty_figures(LIBERTY[:LIBERTY.index("internal_power")], CORNER)

    def test_other_units_fail(self):
        with self.assertRaises(CheckError):
            cycle_check.liberty_figures(LIBERTY.replace('"1ns"', '"1ps"'), CORNER)
        with self.assertRaises(CheckError):
            cycle_check.liberty_figures(LIBERTY.replace("(1, pf)", "(1, ff)"), CORNER)

    def test_other_corner_fails(self):
        with self.assertRaises(CheckError):
            cycle_check.liberty_figures(LIBERTY, dict(CORNER, vdd=1.6))


class DatasheetTest(unittest.TestCase):
    def test_reads_the_column(self):
        figures = cycle_check.datasheet_figures(DATASHEET, "ss")
        self.assertAlmostEqual(figures["D"], 159.42e-12)
        self.assertEqual(figures["D edge"], "rise")
        self.assertAlmostEqual(figures["EDP"], 0.07607e-24)

    def test_missing_row_fails(self):
        with self.assertRaises(CheckError):
            cycle_check.datasheet_figures(DATASHEET.replace("| PEP |", "| PEQ |"), "tt")

    def test_garbled_row_fails(self):
        with self.assertRaises(CheckError):
            cycle_check.datasheet_figures(DATASHEET.replace("3.7532", "3.75.32"), "tt")
        with self.assertRaises(CheckError):
            cycle_check.datasheet_figures(DATASHEET.replace("130.28 (rise)", "130.28"), "tt")
        with self.assertRaises(CheckError):
            cycle_check.datasheet_figures(DATASHEET.replace("| 1.835 | 1.428 |", "| 1.835 |"), "tt")

    def test_other_unit_fails(self):
        with self.assertRaises(CheckError):
            cycle_check.datasheet_figures(DATASHEET.replace("| P | uW |", "| P | mW |"), "tt")

    def test_missing_corner_fails(self):
        with self.assertRaises(CheckError):
            cycle_check.datasheet_figures(DATASHEET, "ff")


class MeasureTest(unittest.TestCase):
    def test_reads_the_echo_lines(self):
        measures = cycle_check.read_measures(OUTPUT)
        self.assertEqual(measures["charge_y_fall"], -3.10157e-16)
        self.assertEqual(measures["delay_y_rise"], 1.30275e-10)

    def test_failed_measure_fails(self):
        output = OUTPUT.replace("delay_y_rise = 1.30275E-10", "delay_y_rise = ")
        with self.assertRaises(CheckError):
            cycle_check.read_measures(output)
        with self.assertRaises(CheckError):
            cycle_check.read_measures(output + " meas tran delay_y_rise trig v(a) failed!\n")

    def test_error_line_fails(self):
        with self.assertRaises(CheckError):
            cycle_check.read_measures(OUTPUT + "Error: &delay_y_rise: no such variable.\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(CheckError):
            cycle_check.read_measures(OUTPUT.replace("7.75178E-11", "7.75178E-1l"))


class JudgeTest(unittest.TestCase):
    def setUp(self):
        self.library = cycle_check.liberty_figures(LIBERTY, CORNER)
        self.datasheet = cycle_check.datasheet_figures(DATASHEET, "tt")
        self.measures = cycle_check.read_measures(OUTPUT)

    def judge(self):
        return cycle_check.judge(CORNER["vdd"], self.library, self.datasheet, self.measures)

    def test_consistent_figures_pass(self):
        results = self.judge()
        self.assertEqual(len(results), 10)
        self.assertEqual(failed(results), [])

    def test_swapped_liberty_edges_fail(self):
        for first, second in (("rise_power", "fall_power"), ("cell_rise", "cell_fall")):
            self.library[first], self.library[second] = self.library[second], self.library[first]
        self.assertIn("Y rise half energy", failed(self.judge()))
        self.assertIn("delay Y rise", failed(self.judge()))

    def test_swapped_halves_fail(self):
        measures = self.measures
        measures["charge_y_rise"], measures["charge_y_fall"] = measures["charge_y_fall"], measures["charge_y_rise"]
        self.assertIn("Y rise half energy", failed(self.judge()))

    def test_zero_or_doubled_fall_energy_fails(self):
        for factor in (0, 2):
            self.setUp()
            self.library["fall_power"] *= factor
            self.assertEqual(failed(self.judge()), ["Y fall half energy"])

    def test_doubled_energy_fails(self):
        self.datasheet["Energy per period"] *= 2
        self.assertEqual(failed(self.judge()), ["energy per period"])

    def test_wrong_edge_of_d_fails(self):
        self.datasheet["D edge"] = "fall"
        self.assertEqual(len(failed(self.judge())), 1)


if __name__ == "__main__":
    unittest.main()
