import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import cmp  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cmp"
CARDS = ROOT / "cells"


def card(name):
    return cmp.read_card(CARDS / f"{name}.toml")


def figures(text):
    values = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def edited(test, old, new):
    """A copy of the ideal inverters with one line replaced, in a folder that the test removes."""
    text = (CASES / "ideal_inv.spice").read_text()
    test.assertIn(old, text)
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    netlist = Path(folder.name) / "edited.spice"
    netlist.write_text(text.replace(old, new, 1))
    return netlist


# IDEAL CELLS
# tests/cases/cmp holds ideal cells whose delays are lossless lines and whose supply current is
# one resistor, so that every figure can be worked out by hand.
class Bench:
    def __init__(self, test, netlist, header=CASES / "header.spice"):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.path = Path(folder.name)
        self.env = dict(os.environ, SIGNOFF_DIR=str(self.path), SIGNOFF_NETLIST=str(netlist),
                        SIGNOFF_HEADER=str(header), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")

    def run(self, *arguments):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "cmp.py"), *arguments],
                              env=self.env, capture_output=True, text=True)


class HandCalculations(unittest.TestCase):
    def inverters(self, netlist=CASES / "ideal_inv.spice"):
        result = Bench(self, netlist).run("em_inv_1", "sky130_fd_sc_hd__inv_1", "--kit-netlist", str(netlist))
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    # Ours: Y falls 50 ps after A rises and rises 100 ps after A falls. The kit's: 100 ps both ways.
    def test_each_edge_has_its_own_delay(self):
        values = self.inverters()
        self.assertAlmostEqual(values["ours_delay_A_rise_Y_fall_ps"], 50, delta=0.5)
        self.assertAlmostEqual(values["ours_delay_A_fall_Y_rise_ps"], 100, delta=0.5)
        self.assertAlmostEqual(values["ours_delay_ps"], 100, delta=0.5)
        self.assertAlmostEqual(values["delay_ratio"], 1.0, delta=0.01)

    # 1.8 V across 1800 Ohm is 1.8 mW and across 3600 Ohm 0.9 mW, over two 2 ns steps.
    def test_supply_energy_by_hand(self):
        values = self.inverters()
        self.assertAlmostEqual(values["ours_energy_fj"], 7200, delta=1)
        self.assertAlmostEqual(values["kit_energy_fj"], 3600, delta=1)
        self.assertAlmostEqual(values["energy_ratio"], 2.0, delta=0.001)

    def test_leakage_by_hand(self):
        values = self.inverters()
        self.assertAlmostEqual(values["ours_leakage_AH_pw"], 1.8e9, delta=1e6)
        self.assertAlmostEqual(values["kit_leakage_AL_pw"], 0.9e9, delta=1e6)

    # 10 fF on A, charged once to 1.8 V, draws 32.4 fJ from a driver's supply.
    def test_input_energy_by_hand(self):
        values = self.inverters(edited(self, "Rsupply VPWR VGND 1800", "Rsupply VPWR VGND 1800\nCin A VGND 10f"))
        self.assertAlmostEqual(values["ours_input_energy_fj"], 32.4, delta=0.1)
        self.assertAlmostEqual(values["kit_input_energy_fj"], 0, delta=0.01)

    # Ours 50 ps, the kit's XOR 80 ps, and its inverter 20 ps more for the complement.
    def test_dual_rail_against_kit_and_pair(self):
        netlist = CASES / "ideal_xor2.spice"
        result = Bench(self, netlist).run("em_dcvs_xor2_1", "sky130_fd_sc_hd__xor2_1", "--complement",
                                          "sky130_fd_sc_hd__inv_1", "--kit-netlist", str(netlist),
                                          "--kit-netlist", str(netlist))
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["delay_ratio"], 0.625, delta=0.005)
        self.assertAlmostEqual(values["pair_delay_ps"], 100, delta=0.5)
        self.assertAlmostEqual(values["pair_delay_A_rise_X_rise_ps"], 80, delta=0.5)
        self.assertAlmostEqual(values["pair_delay_ratio"], 0.5, delta=0.005)
        self.assertAlmostEqual(values["energy_ratio"], 1.0, delta=0.001)
        self.assertAlmostEqual(values["pair_energy_ratio"], 2 / 3, delta=0.001)
        self.assertIn("ours_delay_B_fall_XN_fall_ps", values)


class Refusals(unittest.TestCase):
    def refuse(self, result, words):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(words, result.stderr)

    def test_missing_kit_netlist(self):
        netlist = CASES / "ideal_inv.spice"
        result = Bench(self, netlist).run("em_inv_1", "sky130_fd_sc_hd__inv_1", "--kit-netlist", "nokit.spice")
        self.refuse(result, "no netlist nokit.spice")

    def test_kit_cell_missing_from_netlist(self):
        netlist = CASES / "ideal_inv.spice"
        result = Bench(self, netlist).run("em_inv_1", "nokit_inv_1", "--kit-netlist", str(netlist))
        self.refuse(result, "has no .subckt nokit_inv_1")

    def test_kit_cell_with_other_pins(self):
        netlist = CASES / "ideal_xor2.spice"
        result = Bench(self, netlist).run("em_dcvs_xor2_1", "sky130_fd_sc_hd__inv_1", "--kit-netlist", str(netlist))
        self.refuse(result, "has the signal ports A Y")

    def test_unset_environment(self):
        bench = Bench(self, CASES / "ideal_inv.spice")
        del bench.env["SIGNOFF_VDD"]
        self.refuse(bench.run("em_inv_1", "sky130_fd_sc_hd__inv_1"), "SIGNOFF_VDD is not set")

    def test_garbled_supply_voltage(self):
        bench = Bench(self, CASES / "ideal_inv.spice")
        bench.env["SIGNOFF_VDD"] = "1v8"
        self.refuse(bench.run("em_inv_1", "sky130_fd_sc_hd__inv_1"), "not a number")

    def test_garbled_header_stops_ngspice(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        header = Path(folder.name) / "header.spice"
        header.write_text(".param vdd=1.8\nXnone a b nokit_missing_subckt\n")
        netlist = CASES / "ideal_inv.spice"
        result = Bench(self, netlist, header).run("em_inv_1", "sky130_fd_sc_hd__inv_1", "--kit-netlist", str(netlist))
        self.refuse(result, "ngspice")

    # An inverter whose output never leaves the rail must not give a delay.
    def test_output_that_does_not_switch(self):
        netlist = edited(self, "BY Y VGND V = v(VPWR, VGND) - max(v(far50, VGND), v(far100, VGND))", "BY Y VGND V = 0")
        result = Bench(self, netlist).run("em_inv_1", "sky130_fd_sc_hd__inv_1", "--kit-netlist", str(netlist))
        self.refuse(result, "Y of ours did not cross")

    # A buffer in place of the inverter switches the wrong way at every step.
    def test_swapped_sense(self):
        netlist = edited(self, "BY Y VGND V = v(VPWR, VGND) - v(far, VGND)", "BY Y VGND V = v(far, VGND)")
        result = Bench(self, netlist).run("em_inv_1", "sky130_fd_sc_hd__inv_1", "--kit-netlist", str(netlist))
        self.refuse(result, "Y of kit reads")


class Functions(unittest.TestCase):
    def truth(self, text, inputs):
        function = cmp.parse_function(text)
        table = []
        for value in range(2 ** len(inputs)):
            state = {pin: bool(value >> (len(inputs) - 1 - i) & 1) for i, pin in enumerate(inputs)}
            table.append(int(function(state)))
        return table

    def test_xor_and_mux(self):
        self.assertEqual(self.truth("A ^ B", ["A", "B"]), [0, 1, 1, 0])
        self.assertEqual(self.truth("(A0 & !S) | (A1 & S)", ["A0", "A1", "S"]), [0, 0, 0, 1, 1, 0, 1, 1])
        self.assertEqual(self.truth("!((A0 & !S) | (A1 & S))", ["A0", "A1", "S"]), [1, 1, 1, 0, 0, 1, 0, 0])

    # & binds tighter than ^, and ^ tighter than |.
    def test_precedence(self):
        self.assertEqual(self.truth("A | B & C", ["A", "B", "C"]), [0, 0, 0, 1, 1, 1, 1, 1])
        self.assertEqual(self.truth("A ^ B & C", ["A", "B", "C"]), [0, 0, 0, 1, 1, 1, 1, 0])
        self.assertEqual(self.truth("A | B ^ C", ["A", "B", "C"]), [0, 1, 1, 0, 1, 1, 1, 1])

    def test_garbled_functions(self):
        for text in ("A &", "(A ^ B", "A $ B", "", "A B", "A ^ B)"):
            with self.subTest(text=text), self.assertRaises(cmp.BenchError):
                cmp.parse_function(text)

    def test_pin_that_is_not_an_input(self):
        with self.assertRaises(cmp.BenchError):
            cmp.parse_function("A ^ C")({"A": True, "B": False})


class Cards(unittest.TestCase):
    def test_dual_rail_card(self):
        mux = card("em_dcvs_mux2_1")
        self.assertEqual(mux.inputs, ["A0", "A1", "S"])
        self.assertEqual(mux.complements, {"A0": "A0N", "A1": "A1N", "S": "SN"})
        self.assertEqual(mux.outputs, ["X", "XN"])
        self.assertEqual(mux.true_outputs, ["X"])

    def test_single_rail_card(self):
        inverter = card("em_inv_1")
        self.assertEqual((inverter.inputs, inverter.outputs, inverter.complements), (["A"], ["Y"], {}))

    def refuse(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "em_probe.toml"
        path.write_text(text)
        with self.assertRaises(cmp.BenchError):
            cmp.read_card(path)

    def test_missing_card(self):
        with self.assertRaises(cmp.BenchError):
            cmp.read_card(CARDS / "nokit_inv_1.toml")

    def test_garbled_card(self):
        self.refuse('name = "em_probe"\n[[pin]\n')

    def test_pair_naming_a_missing_pin(self):
        self.refuse('name = "em_probe"\npairs = [["A", "AN"]]\n[[pin]]\nname = "A"\ndirection = "input"\n'
                    '[[pin]]\nname = "Y"\ndirection = "output"\nfunction = "A"\n')

    def test_output_without_function(self):
        self.refuse('name = "em_probe"\n[[pin]]\nname = "A"\ndirection = "input"\n'
                    '[[pin]]\nname = "Y"\ndirection = "output"\n')


class Sequences(unittest.TestCase):
    def covered(self, name):
        cell = card(name)
        flips = cmp.walk(cell)
        states = cmp.states_along(cell, flips)
        taken = {(states[i], pin) for i, pin in enumerate(flips)}
        for before, after in zip(states, states[1:]):
            self.assertEqual(sum(a != b for a, b in zip(before, after)), 1)
        return cmp.arcs_needed(cell), taken, flips

    def test_every_arc_in_both_directions(self):
        for name, count in (("em_inv_1", 2), ("em_dcvs_xor2_1", 8), ("em_dcvs_mux2_1", 12)):
            with self.subTest(cell=name):
                needed, taken, _ = self.covered(name)
                self.assertEqual(len(needed), count)
                self.assertLessEqual(set(needed), taken)

    def test_walk_is_fixed(self):
        self.assertEqual(self.covered("em_dcvs_mux2_1")[2], self.covered("em_dcvs_mux2_1")[2])


class Measures(unittest.TestCase):
    # A 1 ns ramp from 0 to 1.8 V crosses 0.9 V at 0.5 ns, whatever the sampling.
    def test_crossing_of_a_ramp(self):
        time = [0, 0.3e-9, 0.7e-9, 1e-9, 2e-9]
        values = [0, 0.54, 1.26, 1.8, 1.8]
        self.assertAlmostEqual(cmp.crossing(time, values, 0.9, True, 0, 2e-9), 0.5e-9, delta=1e-15)
        self.assertIsNone(cmp.crossing(time, values, 0.9, False, 0, 2e-9))
        self.assertIsNone(cmp.crossing(time, values, 0.9, True, 0.6e-9, 2e-9))

    def test_integral_by_hand(self):
        time = [0, 1e-9, 2e-9, 3e-9]
        self.assertAlmostEqual(cmp.integral(time, [1e-3] * 4, 0, 3e-9), 3e-12, delta=1e-18)
        self.assertAlmostEqual(cmp.integral(time, [0, 1, 2, 3], 0.5e-9, 2.5e-9), 3e-9, delta=1e-18)
        with self.assertRaises(cmp.BenchError):
            cmp.integral(time, [0] * 4, 0, 4e-9)

    def test_slowest_in_both_orders(self):
        first = {("A", "rise", "Y", "fall"): [1e-12, 3e-12], ("A", "fall", "Y", "rise"): [2e-12]}
        second = {("A", "rise", "Y", "fall"): [2e-12], ("A", "fall", "Y", "rise"): [1e-12, 3e-12]}
        self.assertEqual(cmp.slowest(first), (("A", "rise", "Y", "fall"), 3e-12))
        self.assertEqual(cmp.slowest(second), (("A", "fall", "Y", "rise"), 3e-12))
        with self.assertRaises(cmp.BenchError):
            cmp.slowest({})


class Waveforms(unittest.TestCase):
    def test_good_file(self):
        time, waves = cmp.read_waves("time v(a)\n0 0\n1e-9 1.8\n2e-9 1.8\n")
        self.assertEqual(time, [0, 1e-9, 2e-9])
        self.assertEqual(waves["v(a)"], [0, 1.8, 1.8])

    def test_refusals(self):
        for text in ("", "time v(a)\n0 0\n1e-9 x\n", "time v(a)\n0 0\n1e-9\n2e-9 1\n",
                     "time v(a)\n0 0\n2e-9 1\n1e-9 1\n", "time v(a)\n0 0\n1e-9 nan\n2e-9 1\n"):
            with self.subTest(text=text), self.assertRaises(cmp.BenchError):
                cmp.read_waves(text)

    def test_leakage_lines(self):
        layout = cmp.Layout(card("em_inv_1"), "sky130_fd_sc_hd__inv_1", None)
        text = "cmp leakage ours AL 1e-12\ncmp leakage ours AH 2e-12\ncmp leakage kit AL 3e-12\n"
        with self.assertRaises(cmp.BenchError):
            cmp.read_leakage(text, layout)
        with self.assertRaises(cmp.BenchError):
            cmp.read_leakage(text + "cmp leakage kit AH three\n", layout)
        self.assertEqual(cmp.read_leakage(text + "cmp leakage kit AH 4e-12\n", layout)[("kit", "AH")], 4e-12)


if __name__ == "__main__":
    unittest.main()
