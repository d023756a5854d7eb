import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import related_load_check as check  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cases", "related_load.lib")
LOW, HIGH = check.COMPLEMENT_PF

STA_BLOCK = """Library: emcasc__tt
Cell: em_dcvs_xor2_1
Arc sense: non_unate
Arc type: combinational
B {edge} -> X ^
   --------- input_net_transition = 0.10
Table value = {delay}
Delay = {delay}

Slew = 0.20

.............................................

"""


def sta_text(delays):
    """report_dcalc's text for each complement load: delays[load] = (B rise, B fall) in ns."""
    text = ""
    for load, (rise, fall) in delays.items():
        text += f"related_load xn {load}\n"
        text += STA_BLOCK.format(edge="^", delay=rise) + STA_BLOCK.format(edge="v", delay=fall)
        text += STA_BLOCK.replace("-> X ^", "-> X v").format(edge="^", delay=9.0)
    return text


def spice_text(delays):
    return "".join(f"related_load {k} {side} {value}\n" for k, pair in enumerate(delays) for side, value in enumerate(pair))


class TableTest(unittest.TestCase):
    def setUp(self):
        with open(CASE) as stream:
            self.text = stream.read()

    def test_reads_the_point_of_each_index(self):
        # (slew 0.1, own load 0.01) is (i, j) = (1, 0); a swap of i and j would read 0.011.
        self.assertEqual(check.table_delays(self.text), {LOW: 0.101, HIGH: 0.103})
        self.assertEqual(check.operating_point(self.text), (1.8, 25.0))

    def test_missing_related_output_pin_fails(self):
        with self.assertRaises(check.CheckError):
            check.table_delays(self.text.replace('related_output_pin : "XN";\n        cell_rise ("emcasc_delay_7x7x3") {\n          index_1 ("0.01, 0.1, 0.6")', 'cell_rise ("emcasc_delay_7x7x3") {\n          index_1 ("0.01, 0.1, 0.6")'))

    def test_point_off_the_grid_fails(self):
        with self.assertRaises(check.CheckError):
            check.table_delays(self.text.replace('index_3 ("0.0005, 0.01, 0.035")', 'index_3 ("0.0005, 0.01, 0.036")'))

    def test_garbled_or_short_values_fail(self):
        with self.assertRaises(check.CheckError):
            check.table_delays(self.text.replace('"0.101, 0.102, 0.103"', '"0.101, O.102, 0.103"'))
        with self.assertRaises(check.CheckError):
            check.table_delays(self.text.replace('"0.101, 0.102, 0.103"', '"0.101, 0.102"'))
        with self.assertRaises(check.CheckError):
            check.table_delays(self.text[:len(self.text) // 2])
        with self.assertRaises(check.CheckError):
            check.operating_point(self.text.replace("nom_voltage : 1.8;", ""))


class OpenStaTest(unittest.TestCase):
    def test_takes_the_slower_edge_in_both_orders(self):
        self.assertEqual(check.parse_sta(sta_text({LOW: (0.2, 0.3), HIGH: (0.5, 0.4)}), check.COMPLEMENT_PF),
                         {LOW: 0.3, HIGH: 0.5})

    def test_missing_load_or_delay_fails(self):
        with self.assertRaises(check.CheckError):
            check.parse_sta(sta_text({LOW: (0.2, 0.3)}), check.COMPLEMENT_PF)
        with self.assertRaises(check.CheckError):
            check.parse_sta(sta_text({LOW: (0.2, 0.3), HIGH: (0.5, 0.4)}).replace("Delay = 0.5", ""),
                            check.COMPLEMENT_PF)
        with self.assertRaises(check.CheckError):
            check.parse_sta(sta_text({LOW: (0.2, 0.3), HIGH: (0.5, 0.4)}).replace("Delay = 0.5", "Delay = n/a"),
                            check.COMPLEMENT_PF)
        with self.assertRaises(check.CheckError):
            check.parse_sta("", check.COMPLEMENT_PF)

    def test_script_sets_both_loads(self):
        netlist, script = check.sta_script("emcasc__tt.lib", check.COMPLEMENT_PF)
        self.assertIn(".XN(xn)", netlist)
        self.assertIn(f"set_load {LOW} [get_ports xn]", script)
        self.assertIn(f"set_load {HIGH} [get_ports xn]", script)
        self.assertIn(f"set_load {check.LOAD_PF} [get_ports x]", script)


class NgspiceTest(unittest.TestCase):
    def test_takes_the_slower_side_in_both_orders(self):
        self.assertEqual(check.parse_spice(spice_text([(0.3, 0.2), (0.4, 0.5)]), check.COMPLEMENT_PF),
                         {LOW: 0.3, HIGH: 0.5})

    def test_missing_or_garbled_measure_fails(self):
        with self.assertRaises(check.CheckError):
            check.parse_spice(spice_text([(0.3, 0.2), (0.4,)]), check.COMPLEMENT_PF)
        with self.assertRaises(check.CheckError):
            check.parse_spice(spice_text([(0.3, 0.2), (0.4, 0.5)]).replace("0.5", "failed"), check.COMPLEMENT_PF)
        with self.assertRaises(check.CheckError):
            check.parse_spice(spice_text([(0.3, 0.2), (0.4, -0.1)]), check.COMPLEMENT_PF)

    def test_deck_ramps_both_inputs_at_the_slew(self):
        deck = check.spice_deck("x.spice", "m.lib", "tt", 1.8, 25, check.COMPLEMENT_PF)
        ramp = f"{check.SLEW_NS / 0.6 * 1e-9:.6g}"
        self.assertIn(f"alter @vb[pulse] = [ 0 1.8 1n {ramp} {ramp} 5n 20n ]", deck)
        self.assertIn(f"alter @vbn[pulse] = [ 1.8 0 1n {ramp} {ramp} 5n 20n ]", deck)
        self.assertIn(f"alter @vb[pulse] = [ 1.8 0 1n {ramp} {ramp} 5n 20n ]", deck)
        self.assertIn("alter cxn = 3.5e-14", deck)
        self.assertIn("set num_threads=1", deck)


class JudgeTest(unittest.TestCase):
    spice = {LOW: 0.400, HIGH: 1.000}

    def judge(self, table, sta, listed=frozenset()):
        return check.judge(table, sta, self.spice, listed)

    def test_all_within_passes(self):
        lines, failures = self.judge({LOW: 0.400, HIGH: 1.000}, {LOW: 0.419, HIGH: 0.951})
        self.assertEqual(failures, 0, lines)

    def test_sta_just_past_five_percent_fails(self):
        self.assertEqual(self.judge(self.spice, {LOW: 0.421, HIGH: 1.000})[1], 1)
        self.assertEqual(self.judge(self.spice, {LOW: 0.400, HIGH: 0.949})[1], 1)

    def test_table_just_past_two_percent_fails(self):
        self.assertEqual(self.judge({LOW: 0.409, HIGH: 1.000}, self.spice)[1], 1)
        self.assertEqual(self.judge({LOW: 0.400, HIGH: 0.979}, self.spice)[1], 1)
        self.assertEqual(self.judge({LOW: 0.407, HIGH: 0.981}, self.spice)[1], 0)

    def test_sta_that_does_not_grow_fails_in_both_orders(self):
        spice = {LOW: 0.400, HIGH: 0.410}
        self.assertEqual(check.judge(spice, {LOW: 0.410, HIGH: 0.400}, spice, frozenset())[1], 1)
        self.assertEqual(check.judge(spice, {LOW: 0.405, HIGH: 0.405}, spice, frozenset())[1], 1)
        self.assertEqual(check.judge(spice, {LOW: 0.400, HIGH: 0.410}, spice, frozenset())[1], 0)

    def test_ngspice_that_does_not_grow_fails(self):
        spice = {LOW: 0.410, HIGH: 0.400}
        self.assertEqual(check.judge(spice, spice, spice, frozenset())[1], 2)

    def test_listed_row_leaves_sta_items_open_but_not_the_table(self):
        flat = {LOW: 0.400, HIGH: 0.400}
        lines, failures = self.judge(self.spice, flat, {check.STA_ROW})
        self.assertEqual(failures, 0, lines)
        self.assertEqual(sum("open in signoff/pending" in line for line in lines), 2)
        self.assertEqual(self.judge({LOW: 0.400, HIGH: 0.500}, flat, {check.STA_ROW})[1], 1)

    def test_listed_row_with_every_sta_item_passing_fails(self):
        lines, failures = self.judge(self.spice, self.spice, {check.STA_ROW})
        self.assertEqual(failures, 1)
        self.assertIn("must leave signoff/pending", lines[-1])


class MainTest(unittest.TestCase):
    def test_missing_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            pending = os.path.join(folder, "pending")
            with open(pending, "w") as stream:
                stream.write("")
            arguments = ["--liberty", CASE, "--netlist", os.path.join(folder, "absent.spice"),
                         "--models", CASE, "--corner", "tt", "--pending", pending, "--out", folder]
            self.assertEqual(check.main(arguments), 1)
            arguments[arguments.index("--pending") + 1] = os.path.join(folder, "absent")
            self.assertEqual(check.main(arguments), 1)


if __name__ == "__main__":
    unittest.main()
