import os
import signal
import stat
import subprocess
import tempfile
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
EMCHAR = os.environ.get("EMCASC_EMCHAR", str(ROOT / "build" / "cmake" / "emchar"))

CORNERS = """[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.60
temp = 100
"""

TIE_CARD = """name = "em_conb_1"
kind = "tie"
summary = "Constant high and low outputs"

[[pin]]
name = "HI"
direction = "output"
function = "1"

[[pin]]
name = "LO"
direction = "output"
function = "0"

[supply]
VPWR = "primary_power"
VGND = "primary_ground"
VPB = "nwell"
VNB = "pwell"
"""

TIE_NETLIST = ".subckt em_conb_1 HI LO VGND VNB VPB VPWR\n.ends\n"
TIE_LEF = "MACRO em_conb_1\n  SIZE 1.380 BY 2.380 ;\nEND em_conb_1\n"

# A tie cell's deck prints one leakage state: 1 pA drawn, HI high and LO low.
TIE_LOG = """emchar l 0 i -1e-12
emchar l 0 o HI {vdd}
emchar l 0 o LO 0
emchar end
"""


DCVS_NETLIST = ".subckt em_dcvs_xor2_1 A AN B BN VGND VNB VPB VPWR X XN\n.ends\n"
DCVS_LEF = "MACRO em_dcvs_xor2_1\n  SIZE 3.220 BY 2.380 ;\nEND em_dcvs_xor2_1\n"
DCVS_FAKE = ROOT / "tests" / "cases" / "dcvs_fake_ngspice.py"


class Project:
    def __init__(self, test, simulator_body):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.path = Path(folder.name)
        for name in ("cards", "netlists", "lef", "out/lib"):
            (self.path / name).mkdir(parents=True)
        (self.path / "cards" / "em_conb_1.toml").write_text(TIE_CARD)
        (self.path / "corners.toml").write_text(CORNERS)
        (self.path / "netlists" / "em_conb_1.spice").write_text(TIE_NETLIST)
        (self.path / "lef" / "em_conb_1.lef").write_text(TIE_LEF)
        (self.path / "models.lib").write_text("* models\n")
        (self.path / "out" / "lib" / "emcasc__tt.lib").write_text("stale\n")
        simulator = self.path / "fake_ngspice"
        simulator.write_text("#!/usr/bin/env python3\nimport sys\n" + simulator_body)
        simulator.chmod(simulator.stat().st_mode | stat.S_IXUSR)
        self.arguments = ["--cards", str(self.path / "cards"), "--corners", str(self.path / "corners.toml"),
                          "--netlists", str(self.path / "netlists"), "--lef", str(self.path / "lef"),
                          "--models", str(self.path / "models.lib"), "--out", str(self.path / "out"),
                          "--simulator", str(simulator), "--jobs", "2"]

    def run(self, *changes):
        arguments = list(self.arguments)
        for option, value in changes:
            if option in arguments:
                arguments[arguments.index(option) + 1] = value
            else:
                arguments += [option, value]
        return subprocess.run([EMCHAR, *arguments], capture_output=True, text=True)

    def liberty(self, corner):
        return self.path / "out" / "lib" / f"emcasc__{corner}.lib"


class DcvsProject(Project):
    """em_dcvs_xor2_1 alone, from its own card, run by the fake of tests/cases."""

    def __init__(self, test, drop=""):
        super().__init__(test, f"drop = {drop!r}\nexec(open({str(DCVS_FAKE)!r}).read())\n")
        for folder in ("cards", "netlists", "lef"):
            for path in (self.path / folder).iterdir():
                path.unlink()
        card = (ROOT / "cells" / "em_dcvs_xor2_1.toml").read_text()
        (self.path / "cards" / "em_dcvs_xor2_1.toml").write_text(card)
        (self.path / "netlists" / "em_dcvs_xor2_1.spice").write_text(DCVS_NETLIST)
        (self.path / "lef" / "em_dcvs_xor2_1.lef").write_text(DCVS_LEF)

    def deck(self, corner, output):
        return (self.path / "out" / "char" / corner / "em_dcvs_xor2_1" / output / "deck.sp").read_text()


def echo(text):
    return f"text = {text!r}\nvdd = '1.8' if 'em_conb_1 at tt' in open(sys.argv[2]).read() else '1.6'\n" \
           "print(text.replace('{vdd}', vdd), end='')\n"


class Emchar(unittest.TestCase):
    def assertRefused(self, result, message, project):
        self.assertNotEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(message, result.stderr)
        self.assertFalse(project.liberty("tt").exists(), "a Liberty file was left")
        self.assertFalse(project.liberty("ss").exists(), "a Liberty file was left")

    def test_tie_cell_writes_both_libraries(self):
        project = Project(self, echo(TIE_LOG))
        result = project.run()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("emchar: 2 decks for 1 cells at 2 corners, 2 at once", result.stdout)
        self.assertIn("2 of 2 decks, 1 of 1 cells", result.stdout)
        tt = project.liberty("tt").read_text()
        ss = project.liberty("ss").read_text()
        # 1 pA from 1.8 V is 1.8 pW; from 1.6 V, 1.6 pW.
        self.assertIn("cell_leakage_power : 0.0018;", tt)
        self.assertIn("cell_leakage_power : 0.0016;", ss)
        self.assertIn('function : "1";', tt)
        self.assertIn("area : 3.2844;", tt)
        verilog = (project.path / "out" / "verilog" / "em_conb_1.v").read_text()
        self.assertIn("assign LO = powered ? 1'b0 : 1'bx;", verilog)

    def test_deck_that_prints_nothing_stops_the_run(self):
        project = Project(self, "pass\n")
        self.assertRefused(project.run(), "the deck stopped before its last line", project)

    def test_ngspice_error_stops_the_run(self):
        project = Project(self, echo("Error: no such vector hi\n" + TIE_LOG))
        self.assertRefused(project.run(), "ngspice reported", project)

    def test_garbled_number_stops_the_run(self):
        project = Project(self, echo(TIE_LOG.replace("-1e-12", "-1e-1.2")))
        self.assertRefused(project.run(), "supply current reads '-1e-1.2', which is not a number", project)

    def test_output_at_the_wrong_level_stops_the_run(self):
        project = Project(self, echo(TIE_LOG.replace("o HI {vdd}", "o HI 0.9")))
        self.assertRefused(project.run(), "level of HI is 0.9 V", project)

    def test_simulator_exit_status_stops_the_run(self):
        project = Project(self, echo(TIE_LOG) + "sys.exit(3)\n")
        self.assertRefused(project.run(), "ngspice exited with status 3", project)

    def test_missing_simulator_stops_the_run(self):
        project = Project(self, "pass\n")
        self.assertRefused(project.run(("--simulator", str(project.path / "nokit-ngspice"))), "exited with status 127",
                           project)

    def test_missing_inputs_stop_the_run(self):
        project = Project(self, echo(TIE_LOG))
        (project.path / "netlists" / "em_conb_1.spice").unlink()
        self.assertRefused(project.run(), "cannot read the netlist", project)
        project = Project(self, echo(TIE_LOG))
        self.assertRefused(project.run(("--models", str(project.path / "nokit.lib"))), "no model library", project)
        project = Project(self, echo(TIE_LOG))
        (project.path / "lef" / "em_conb_1.lef").unlink()
        self.assertRefused(project.run(), "cannot read the LEF", project)

    def test_wrong_ports_or_kit_stop_the_run(self):
        project = Project(self, echo(TIE_LOG))
        (project.path / "netlists" / "em_conb_1.spice").write_text(TIE_NETLIST.replace(" LO ", " LOW "))
        self.assertRefused(project.run(), "ports differ", project)
        project = Project(self, echo(TIE_LOG))
        (project.path / "corners.toml").write_text(CORNERS.replace('process = "ss"', 'process = "nokit"'))
        self.assertRefused(project.run(), "no known process", project)

    def test_a_kill_stops_every_deck(self):
        project = Project(self, "import os, time\n"
                                "open(os.path.join(os.environ['EMCASC_PIDS'], str(os.getpid())), 'w').close()\n"
                                "time.sleep(600)\n")
        pids = project.path / "pids"
        pids.mkdir()
        arguments = list(project.arguments)
        emchar = subprocess.Popen([EMCHAR, *arguments], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                  env=dict(os.environ, EMCASC_PIDS=str(pids)))
        self.addCleanup(emchar.kill)
        for _ in range(200):
            if len(list(pids.iterdir())) == 2:
                break
            time.sleep(0.05)
        decks = [int(path.name) for path in pids.iterdir()]
        self.assertEqual(len(decks), 2, "both decks should be running")
        emchar.send_signal(signal.SIGTERM)
        stdout, stderr = emchar.communicate(timeout=60)
        self.assertNotEqual(emchar.returncode, 0)
        self.assertIn("stopped by signal 15", stderr)
        for pid in decks:
            with self.assertRaises(ProcessLookupError, msg=f"deck {pid} still runs"):
                os.kill(pid, 0)
        self.assertFalse(project.liberty("tt").exists())

    def test_dcvs_cell_runs_one_deck_for_each_output(self):
        project = DcvsProject(self)
        result = project.run()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("emchar: 4 decks for 1 cells at 2 corners, 2 at once", result.stdout)
        self.assertIn("em_dcvs_xor2_1 at ss, output XN done", result.stdout)
        self.assertIn("4 of 4 decks, 1 of 1 cells", result.stdout)
        self.assertIn("\nop\n", project.deck("tt", "X"))
        self.assertNotIn("\nop\n", project.deck("tt", "XN"))
        self.assertIn("* ARC 4: A to XN", project.deck("ss", "XN"))
        tt = project.liberty("tt").read_text()
        self.assertIn("variable_3 : related_out_total_output_net_capacitance;", tt)
        self.assertIn('related_pin : "AN";\n        related_output_pin : "X";', tt)
        self.assertIn('rise_power ("emcasc_energy_7x7")', tt)
        self.assertIn("cell_leakage_power : 0.0018;", tt)
        self.assertIn("cell_leakage_power : 0.0016;", project.liberty("ss").read_text())
        verilog = (project.path / "out" / "verilog" / "em_dcvs_xor2_1.v").read_text()
        self.assertIn("assign X = (powered && (A ^ AN) && (B ^ BN)) ? (A ^ B) : 1'bx;", verilog)
        self.assertIn("(BN => XN) = (0.0500, 0.0500);", verilog)
        sheet = (project.path / "out" / "datasheets" / "em_dcvs_xor2_1.md").read_text()
        self.assertIn("em_dcvs_xor2_1/X/deck.sp and ", sheet)

    def test_dcvs_cell_missing_a_measure_stops_the_run(self):
        project = DcvsProject(self, drop="t 7 6 6 2 f p")
        self.assertRefused(project.run(), "settled level of X of B to XN, input fall, slew 1.5 ns, load 0.035 pF with X at "
                                          "0.035 pF has no value", project)

    def test_bad_options_stop_the_run(self):
        project = Project(self, echo(TIE_LOG))
        result = project.run(("--jobs", "0"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("--jobs takes a count", result.stderr)
        self.assertRefused(project.run(("--typical", "nokit")), "no corner named nokit", project)


if __name__ == "__main__":
    unittest.main()
