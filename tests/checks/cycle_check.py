import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib

from liberty_input import CheckError, number, parse_liberty, position_of, table

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELL = "em_inv_1"
DECK = os.path.join(ROOT, "tests", "cases", "em_inv_1_cycle.sp")
NETLIST = os.path.join(ROOT, "build", "extracted", "em_inv_1.spice")
LIMITS = os.path.join(ROOT, "signoff", "emcasc.limits.toml")
DATASHEET = os.path.join(ROOT, "doc", "datasheets", "em_inv_1.md")
MODEL_FILE = os.path.join("sky130A", "libs.tech", "combined", "sky130.lib.spice")
PLACEHOLDERS = ("@MODEL_FILE@", "@PROCESS@", "@NETLIST@", "@TEMP@", "@VDD@")

TOLERANCE = 0.02

# CONDITIONS OF THE DECK
SLEW = 0.1  # ns, 20% to 80%
LOAD = 0.01  # pF
PERIOD = 10e-9  # s

# KIT UNITS
LIBERTY_UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
NANOSECOND = 1e-9
PICOFARAD = 1e-12
PICOJOULE = 1e-12
NANOWATT = 1e-9
SCALES = {"fJ": 1e-15, "uW": 1e-6, "ps": 1e-12, "1e-24 J·s": 1e-24, "1e-21 W·J": 1e-21}

MEASURES = ("charge_period", "charge_y_fall", "charge_y_rise", "delay_y_fall", "delay_y_rise")
DATASHEET_SECTION = "## Power, delay and figures of merit"
DATASHEET_ROWS = {
    "D, A to Y": "ps",
    "Energy per period": "fJ",
    "P": "uW",
    "PDP": "fJ",
    "EDP": "1e-24 J·s",
    "PEP": "1e-21 W·J",
}


def read_text(path):
    if not os.path.isfile(path):
        raise CheckError(f"missing {path}")
    with open(path, encoding="utf-8") as stream:
        return stream.read()


def table_value(group, name, where):
    (index_1, index_2), rows = table(group, name, where)
    return rows[position_of(index_1, SLEW, f"{where} {name} index_1")][
        position_of(index_2, LOAD, f"{where} {name} index_2")]


def liberty_figures(text, corner):
    """Tables at (SLEW, LOAD) and leakage of the cell, in the kit units."""
    library = parse_liberty(text)
    if library.kind != "library":
        raise CheckError(f"Liberty: top group is {library.kind}, not library")

    for name, unit in LIBERTY_UNITS.items():
        if library.simple.get(name) != unit:
            raise CheckError(f"Liberty: {name} is {library.simple.get(name)!r}, not {unit!r}")
    load_unit = library.complex.get("capacitive_load_unit", [])
    if len(load_unit) != 1 or [word.lower() for word in load_unit[0]] != ["1", "pf"]:
        raise CheckError(f"Liberty: capacitive_load_unit is {load_unit}, not (1, pf)")
    for name, value in (("nom_voltage", corner["vdd"]), ("nom_temperature", corner["temp"])):
        if not math.isclose(number(library.simple.get(name, ""), f"Liberty {name}"), value):
            raise CheckError(f"Liberty: {name} is {library.simple.get(name)}, corner has {value}")

    cell = library.child("cell", f"Liberty cell {CELL}", [CELL])
    figures = {}
    for state in ("A", "!A"):
        group = cell.child("leakage_power", f"Liberty {CELL} leakage when {state}", when=state)
        figures[f"leakage {state}"] = number(group.simple.get("value", ""), f"Liberty {CELL} leakage {state}")
    pin = cell.child("pin", f"Liberty {CELL} pin Y", ["Y"])
    timing = pin.child("timing", f"Liberty {CELL} Y timing from A", related_pin="A")
    if timing.simple.get("timing_sense") != "negative_unate":
        raise CheckError(f"Liberty: {CELL} Y from A is {timing.simple.get('timing_sense')}, "
                         "the deck measures A rising to Y falling")
    power = pin.child("internal_power", f"Liberty {CELL} Y internal_power from A", related_pin="A")
    for name in ("cell_rise", "cell_fall"):
        figures[name] = table_value(timing, name, f"Liberty {CELL} Y timing")
    for name in ("rise_power", "fall_power"):
        figures[name] = table_value(power, name, f"Liberty {CELL} Y internal_power")
    return figures


# DATASHEET
def datasheet_figures(text, corner):
    """Values of the figures of merit table in the corner's column, in SI units, and D's edge."""
    lines = text.splitlines()
    if DATASHEET_SECTION not in lines:
        raise CheckError(f"datasheet: no section {DATASHEET_SECTION!r}")
    start = lines.index(DATASHEET_SECTION) + 1
    rows = []
    for line in lines[start:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    if len(rows) < 2 or rows[0][:2] != ["Figure", "Unit"] or corner not in rows[0]:
        raise CheckError(f"datasheet: no table with a {corner} column under {DATASHEET_SECTION!r}")
    column = rows[0].index(corner)

    found = {}
    for cells in rows[2:]:
        name = cells[0]
        if name not in DATASHEET_ROWS:
            continue
        if name in found:
            raise CheckError(f"datasheet: row {name!r} appears twice")
        if len(cells) != len(rows[0]):
            raise CheckError(f"datasheet: row {name!r} has {len(cells)} cells, header has {len(rows[0])}")
        if cells[1] != DATASHEET_ROWS[name]:
            raise CheckError(f"datasheet: row {name!r} is in {cells[1]!r}, not {DATASHEET_ROWS[name]!r}")
        found[name] = cells[column]
    missing = [name for name in DATASHEET_ROWS if name not in found]
    if missing:
        raise CheckError(f"datasheet: no row {', '.join(missing)}")

    figures = {}
    match = re.fullmatch(r"(\S+) \((rise|fall)\)", found["D, A to Y"])
    if not match:
        raise CheckError(f"datasheet: D {found['D, A to Y']!r} is not a value and its edge")
    figures["D"] = number(match.group(1), "datasheet D") * SCALES["ps"]
    figures["D edge"] = match.group(2)
    for name in ("Energy per period", "P", "PDP", "EDP", "PEP"):
        figures[name] = number(found[name], f"datasheet {name}") * SCALES[DATASHEET_ROWS[name]]
    return figures


# SIMULATION
def read_measures(text):
    """The deck's `name = value` lines, in SI units."""
    values = {}
    for line in text.splitlines():
        if re.search(r"\berror\b|\bfailed\b", line, re.I):
            raise CheckError(f"ngspice: {line.strip()}")
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in MEASURES:
            raise CheckError(f"ngspice: unexpected line {line.strip()!r}")
        if name in values:
            raise CheckError(f"ngspice: {name} printed twice")
        values[name] = number(value, f"ngspice {name}")
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise CheckError(f"ngspice: no value for {', '.join(missing)}")
    return values


def write_deck(corner, folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CheckError("PDK_ROOT is not set")
    models = os.path.join(pdk, MODEL_FILE)
    for path in (models, NETLIST):
        if not os.path.isfile(path):
            raise CheckError(f"missing {path}")

    deck = read_text(DECK)
    values = {
        "@MODEL_FILE@": models,
        "@PROCESS@": corner["process"],
        "@NETLIST@": NETLIST,
        "@TEMP@": f"{corner['temp']:g}",
        "@VDD@": f"{corner['vdd']:g}",
    }
    for placeholder in PLACEHOLDERS:
        if placeholder not in deck:
            raise CheckError(f"{DECK}: no {placeholder}")
        deck = deck.replace(placeholder, values[placeholder])
    left = re.findall(r"@[A-Z_]+@", deck)
    if left:
        raise CheckError(f"{DECK}: unknown placeholders {', '.join(sorted(set(left)))}")

    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\n")
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(deck)


def simulate(corner, folder):
    """Measures of the deck and the wall time of the run."""
    write_deck(corner, folder)
    start = time.monotonic()
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    elapsed = time.monotonic() - start
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write(log)
    if run.returncode != 0:
        raise CheckError(f"ngspice exited with {run.returncode}, see {folder}/run.log")
    return read_measures(log), elapsed


# COMPARISON
class Comparison:
    def __init__(self, figure, unit, source, claimed, measured, edge_agrees=True):
        self.figure = figure
        self.unit = unit
        self.source = source
        self.claimed = claimed
        self.measured = measured
        self.edge_agrees = edge_agrees
        self.difference = claimed - measured
        self.passed = edge_agrees and abs(self.difference) <= TOLERANCE * abs(measured)

    def line(self):
        scale = SCALES[self.unit]
        share = f"{self.difference / abs(self.measured):+.2%}" if self.measured else "n/a"
        edge = "" if self.edge_agrees else ", edge differs"
        return (f"{self.figure}: {self.source} {self.claimed / scale:.5g} {self.unit}, "
                f"cycle {self.measured / scale:.5g} {self.unit}, "
                f"difference {self.difference / scale:+.4g} {self.unit} ({share}{edge}) "
                f"{'pass' if self.passed else 'FAIL'}")


def judge(vdd, library, datasheet, measures):
    energy_period = measures["charge_period"] * vdd
    energy_y_rise = measures["charge_y_rise"] * vdd
    energy_y_fall = measures["charge_y_fall"] * vdd
    power = energy_period / PERIOD
    edges = {"rise": measures["delay_y_rise"], "fall": measures["delay_y_fall"]}
    slower = max(edges, key=edges.get)
    delay = edges[slower]

    # The input crosses 50% in the middle of each half, so each half spends a quarter period in
    # either state. emchar charges its edge window with the final state's leakage alone.
    quarter = PERIOD / 4
    leakage_low = library["leakage !A"] * NANOWATT
    leakage_high = library["leakage A"] * NANOWATT
    claimed_y_rise = (library["rise_power"] * PICOJOULE + LOAD * PICOFARAD * vdd ** 2
                      + (leakage_high + leakage_low) * quarter)
    claimed_y_fall = library["fall_power"] * PICOJOULE + (leakage_low + leakage_high) * quarter

    return [
        Comparison("energy per period", "fJ", "datasheet", datasheet["Energy per period"], energy_period),
        Comparison("P", "uW", "datasheet", datasheet["P"], power),
        Comparison("Y rise half energy", "fJ", "liberty", claimed_y_rise, energy_y_rise),
        Comparison("Y fall half energy", "fJ", "liberty", claimed_y_fall, energy_y_fall),
        Comparison("delay Y rise", "ps", "liberty", library["cell_rise"] * NANOSECOND, edges["rise"]),
        Comparison("delay Y fall", "ps", "liberty", library["cell_fall"] * NANOSECOND, edges["fall"]),
        Comparison(f"D, slower edge Y {slower}", "ps", f"datasheet (Y {datasheet['D edge']})",
                   datasheet["D"], delay, edge_agrees=datasheet["D edge"] == slower),
        Comparison("PDP", "fJ", "datasheet", datasheet["PDP"], power * delay),
        Comparison("EDP", "1e-24 J·s", "datasheet", datasheet["EDP"], power * delay * delay),
        Comparison("PEP", "1e-21 W·J", "datasheet", datasheet["PEP"], power * power * delay),
    ]


def corner_conditions(name):
    try:
        with open(LIMITS, "rb") as stream:
            limits = tomllib.load(stream)
    except FileNotFoundError:
        raise CheckError(f"missing {LIMITS}") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"cannot read {LIMITS}: {error}") from error
    found = [row for row in limits.get("corner", []) if row.get("name") == name]
    if len(found) != 1:
        raise CheckError(f"{LIMITS}: expected one corner {name}, found {len(found)}")
    corner = found[0]
    for key in ("process", "vdd", "temp"):
        if key not in corner:
            raise CheckError(f"{LIMITS}: corner {name} has no {key}")
    return corner


def check(name):
    corner = corner_conditions(name)
    library = liberty_figures(read_text(os.path.join(ROOT, "lib", f"emcasc__{name}.lib")), corner)
    datasheet = datasheet_figures(read_text(DATASHEET), name)
    folder = os.path.join(ROOT, "build", "cycle", name)
    measures, elapsed = simulate(corner, folder)
    print(f"cycle {name}: ngspice ran {elapsed:.1f} s in {os.path.relpath(folder, ROOT)}")
    return judge(corner["vdd"], library, datasheet, measures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Second simulation of em_inv_1 against its Liberty and datasheet")
    parser.add_argument("corner", help="corner name in signoff/emcasc.limits.toml (tt or ss)")
    arguments = parser.parse_args(argv)
    try:
        results = check(arguments.corner)
    except CheckError as error:
        print(f"cycle check FAILED: {error}")
        return 1
    for result in results:
        print(f"cycle {arguments.corner}: {result.line()}")
    failed = [result.figure for result in results if not result.passed]
    if failed:
        print(f"cycle check FAILED: {len(failed)} of {len(results)} figures ({', '.join(failed)})")
        return 1
    print("cycle check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
