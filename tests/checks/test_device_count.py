import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "device_count.py")
CASES = os.path.join(HERE, "..", "cases", "device_count")
BASE = os.path.join(CASES, "em_detff_1.cdl")
CELL = "em_detff_1"
EXPECTED = ["--devices", "20", "--clocked", "12"]

CLOCKED = {"XI1P", "XI1N", "XSP1", "XN1", "XSN1", "XSP2", "XN4", "XSN2", "XP5", "XN7", "XP6", "XN8"}


def run(path, *options, cell=CELL):
    command = [sys.executable, SCRIPT, path, "--cell", cell, *options]
    return subprocess.run(command, capture_output=True, text=True)


def report(result):
    """The key = value lines of the script's output."""
    return dict(line.split(" = ", 1) for line in result.stdout.splitlines())


def base_text():
    with open(BASE, encoding="utf-8") as stream:
        return stream.read()


class CountTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def edited(self, *replacements):
        text = base_text()
        for old, new in replacements:
            self.assertIn(old, text)
            text = text.replace(old, new)
        path = os.path.join(self.folder.name, "edited.cdl")
        with open(path, "w", encoding="utf-8") as stream:
            stream.write(text)
        return path

    def assertPasses(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        return report(result)

    def assertFails(self, result, *words):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertTrue(result.stderr.startswith("device_count: "), result.stderr)
        for word in words:
            self.assertIn(word, result.stderr)

    # COUNTS
    def test_em_detff_1_has_20_transistors_12_clocked(self):
        values = self.assertPasses(run(BASE, *EXPECTED))
        self.assertEqual((values["devices"], values["clocked"]), ("20", "12"))
        self.assertEqual(set(values["clocked_devices"].split()), CLOCKED)
        self.assertEqual(values["clock_nets"], "CLK CLKB")

    def test_counts_without_expectations(self):
        values = self.assertPasses(run(BASE))
        self.assertEqual((values["devices"], values["clocked"]), ("20", "12"))

    def test_extra_device_fails_against_20(self):
        self.assertFails(run(os.path.join(CASES, "extra_device.cdl"), *EXPECTED), "devices = 21, expected 20")

    def test_one_past_each_limit_fails(self):
        for option, value, found in (("--clocked", "11", "12"), ("--clocked", "13", "12"),
                                     ("--devices", "19", "20"), ("--devices", "21", "20")):
            with self.subTest(option=option, value=value):
                self.assertFails(run(BASE, option, value), f"{option[2:]} = {found}, expected {value}")

    # CONNECTIVITY
    def test_renamed_clkb_still_counts_12(self):
        values = self.assertPasses(run(os.path.join(CASES, "renamed_clkb.cdl"), *EXPECTED))
        self.assertEqual(set(values["clocked_devices"].split()), CLOCKED)
        self.assertEqual(values["clock_nets"], "CLK NET9")

    def test_gate_on_undriven_net_fails(self):
        late = os.path.join(CASES, "late_clock.cdl")
        for clocked in ("12", "11"):
            with self.subTest(clocked=clocked):
                self.assertFails(run(late, "--devices", "20", "--clocked", clocked), "XN1 on CLK_LATE")

    def test_inverter_chain_from_clock_is_clocked(self):
        path = self.edited(("XN8 Q CLK Q2", "XN8 Q CLKD Q2"),
                           (".ends", "XI2P CLKD CLKB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15\n"
                                     "XI2N CLKD CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n.ends"))
        values = self.assertPasses(run(path, "--devices", "22", "--clocked", "14"))
        self.assertEqual(values["clock_nets"], "CLK CLKB CLKD")

    def test_inverter_off_the_supplies_is_not_a_clock(self):
        path = self.edited(("XI1N CLKB CLK VGND", "XI1N CLKB CLK S1N"))
        values = self.assertPasses(run(path, "--devices", "20", "--clocked", "7"))
        self.assertEqual(values["clock_nets"], "CLK")

    def test_other_clock_port(self):
        path = self.edited((" CLK ", " CK "))
        self.assertPasses(run(path, "--clock", "CK", *EXPECTED))

    # NETLIST FORM
    def test_continuations_comments_and_mos_lines(self):
        path = self.edited((".subckt", ".SUBCKT"), (".ends", ".ENDS em_detff_1"),
                           ("XP1 X1 D S1P VPB sky130_fd_pr__pfet_01v8 w=0.775 l=0.15",
                            "XP1 X1 D S1P VPB\n* keep the stack short\n+ sky130_fd_pr__pfet_01v8\n+ w=0.775 l=0.15"),
                           ("XN2 Y1", "MN2 Y1"))
        self.assertPasses(run(path, *EXPECTED))

    def test_garbled_lines_fail(self):
        for case, words in (("cut_line.cdl", ("line 15", "XN5 ends in net S2N")),
                            ("empty_width.cdl", ("line 13", "XP3 parameter 'w='"))):
            with self.subTest(case=case):
                self.assertFails(run(os.path.join(CASES, case), *EXPECTED), *words)

    def test_unreadable_lines_fail(self):
        edits = {
            "terminals, not d g s b": ("XN2 Y1 D S1N VNB", "MN2 Y1 D S1N"),
            "unknown element RQ": (".ends", "RQ Q VGND 1k\n.ends"),
            "'l' is not key=value": ("XN7 Q CLKB Q1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
                                     "XN7 Q CLKB Q1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l"),
            "text after .ends": (".ends", ".ends extra"),
            "no .ends": (".ends", ""),
        }
        for message, replacement in edits.items():
            with self.subTest(message=message):
                self.assertFails(run(self.edited(replacement), *EXPECTED), message)

    # INPUTS
    def test_missing_file_fails(self):
        self.assertFails(run(os.path.join(CASES, "em_detff_2.cdl"), *EXPECTED), "em_detff_2.cdl")

    def test_missing_cell_fails(self):
        self.assertFails(run(BASE, *EXPECTED, cell="em_detff_2"), "no .subckt em_detff_2")

    def test_clock_that_is_not_a_port_fails(self):
        self.assertFails(run(BASE, "--clock", "CLKB", *EXPECTED), "CLKB is not a port")

    def test_help_states_the_clocked_definition(self):
        result = subprocess.run([sys.executable, SCRIPT, "--help"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0)
        for words in ("clock port", "inverters", "common drain", "connectivity"):
            self.assertIn(words, " ".join(result.stdout.split()))


if __name__ == "__main__":
    unittest.main()
