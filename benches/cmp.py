#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import deque
from pathlib import Path

from bench_env import BenchError, environment, subckt_ports

ROOT = Path(__file__).resolve().parent.parent

# STIMULUS
# Both libraries index input_transition by the 20% to 80% time, so a straight ramp of
# SLEW_NS / 0.6 from rail to rail sits at their 0.1 ns index.
SLEW_NS = 0.1
RAMP_NS = SLEW_NS / 0.6
LOAD_FF = 10.0
FIRST_NS = 1.0
STEP_NS = 2.0
MAX_STEP_PS = 1.0
# At the end of each step every output must lie within this share of the supply from its rail.
SETTLED = 0.1
SUPPLY_PORTS = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}


# FUNCTIONS
# The card's output functions, in the operators that emchar reads, with the same precedence:
# ! above &, & above ^, ^ above |.
def parse_function(text):
    tokens = re.findall(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01!&|^()]|\S)", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def binary(operator, operand, combine):
        node = operand()
        while peek() == operator:
            take()
            left, right = node, operand()
            node = (lambda a, b: lambda state: combine(a(state), b(state)))(left, right)
        return node

    def either():
        return binary("|", differ, lambda a, b: a or b)

    def differ():
        return binary("^", both, lambda a, b: a != b)

    def both():
        return binary("&", negation, lambda a, b: a and b)

    def negation():
        if peek() == "!":
            take()
            inner = negation()
            return lambda state: not inner(state)
        return primary()

    def primary():
        token = take()
        if token == "(":
            inner = either()
            if take() != ")":
                raise BenchError(f"function '{text}' has an unclosed bracket")
            return inner
        if token in ("0", "1"):
            value = token == "1"
            return lambda state: value
        if token is not None and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            def pin(state, name=token):
                if name not in state:
                    raise BenchError(f"function '{text}' names {name}, which is not an input")
                return state[name]
            return pin
        raise BenchError(f"function '{text}' does not parse at '{token}'")

    if not tokens:
        raise BenchError("an output has an empty function")
    function = either()
    if position != len(tokens):
        raise BenchError(f"function '{text}' does not parse at '{tokens[position]}'")
    return function


# CARD
class Card:
    """Our cell's pins and functions from its card, with the pins that the kit cell shares."""

    def __init__(self, name, inputs, complements, outputs, functions, output_complements):
        self.name = name
        self.inputs = inputs                        # the true inputs, in card order
        self.complements = complements              # true input -> its complement pin
        self.outputs = outputs                      # every output of ours
        self.functions = functions                  # output -> function of the true inputs
        self.output_complements = output_complements  # true output -> its complement pin

    @property
    def true_outputs(self):
        seconds = set(self.output_complements.values())
        return [output for output in self.outputs if output not in seconds]


def read_card(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"no card {path}")
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path} does not parse: {error}")
    pins = data.get("pin", [])
    directions = {pin.get("name"): pin.get("direction") for pin in pins}
    pairs = data.get("pairs", [])
    for pair in pairs:
        if len(pair) != 2 or any(name not in directions for name in pair):
            raise BenchError(f"{path}: pair {pair} does not name two pins")
        if directions[pair[0]] != directions[pair[1]]:
            raise BenchError(f"{path}: pair {pair} joins an input and an output")
    seconds = {pair[1] for pair in pairs}
    inputs = [name for name, direction in directions.items() if direction == "input" and name not in seconds]
    complements = {pair[0]: pair[1] for pair in pairs if directions[pair[0]] == "input"}
    output_complements = {pair[0]: pair[1] for pair in pairs if directions[pair[0]] == "output"}
    outputs = [name for name, direction in directions.items() if direction == "output"]
    if not inputs or not outputs:
        raise BenchError(f"{path} has no input or no output")
    functions = {}
    for pin in pins:
        if pin.get("direction") == "output":
            if "function" not in pin:
                raise BenchError(f"{path}: output {pin.get('name')} has no function")
            functions[pin["name"]] = parse_function(pin["function"])
    return Card(data.get("name", Path(path).stem), inputs, complements, outputs, functions, output_complements)


# SEQUENCE
def evaluate(card, output, key):
    return int(bool(card.functions[output](dict(zip(card.inputs, map(bool, key))))))


def arcs_needed(card):
    """Every (state, input) whose flip moves a true output: each arc, at each state that
    sensitises it, in both directions."""
    needed = []
    for key in itertools.product((0, 1), repeat=len(card.inputs)):
        for index, pin in enumerate(card.inputs):
            flipped = list(key)
            flipped[index] ^= 1
            if any(evaluate(card, out, key) != evaluate(card, out, tuple(flipped)) for out in card.true_outputs):
                needed.append((key, pin))
    return needed


def flip(inputs, key, pin):
    index = inputs.index(pin)
    values = list(key)
    values[index] ^= 1
    return tuple(values)


def walk(card, start=None):
    """Input flips, one pin at a time, that take every needed transition at least once. From
    each state the first needed transition left is taken; where none starts here, the walk
    goes by the fewest flips to the nearest state that has one."""
    needed = arcs_needed(card)
    if not needed:
        raise BenchError(f"no input of {card.name} moves an output")
    key = start or tuple(0 for _ in card.inputs)
    remaining = list(needed)
    flips = []
    bound = len(needed) * (len(card.inputs) + 1)
    while remaining:
        here = [transition for transition in remaining if transition[0] == key]
        if here:
            pin = here[0][1]
            remaining.remove(here[0])
        else:
            pin = first_step_towards(card.inputs, key, {transition[0] for transition in remaining})
        flips.append(pin)
        key = flip(card.inputs, key, pin)
        if len(flips) > bound:
            raise BenchError("the input walk did not close")
    return flips


def first_step_towards(inputs, key, goals):
    seen = {key: None}
    queue = deque([key])
    while queue:
        current = queue.popleft()
        if current in goals:
            while seen[current][0] != key:
                current = seen[current][0]
            return seen[current][1]
        for pin in inputs:
            after = flip(inputs, current, pin)
            if after not in seen:
                seen[after] = (current, pin)
                queue.append(after)
    raise BenchError("no walk reaches the transitions left")


def states_along(card, flips, start=None):
    key = start or tuple(0 for _ in card.inputs)
    states = [key]
    for pin in flips:
        key = flip(card.inputs, key, pin)
        states.append(key)
    return states


# NETLISTS
def check_kit_ports(card, kit, ports):
    signals = sorted(port for port in ports if port not in SUPPLY_PORTS)
    expected = sorted(card.inputs + card.true_outputs)
    if signals != expected:
        raise BenchError(f"{kit} has the signal ports {' '.join(signals)}, not {' '.join(expected)} as {card.name}")
    for port in SUPPLY_PORTS:
        if port not in ports:
            raise BenchError(f"{kit} has no {port} port")


def extract_kit(config, cells, folder):
    out = Path(folder) / "kit"
    command = ["signoff", "extract", config, *cells, "--to", str(out), "--out", str(Path(folder) / "kit_log"), "-j", "1"]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / "kit_extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"signoff extract failed for {' '.join(cells)} (log: {folder}/kit_extract.log)")
    return [out / f"{cell}.spice" for cell in cells]


# DECK
def node(group, pin):
    return f"{group}_{pin.lower()}"


def instance(name, cell, ports, group, nets):
    """One subckt call, each port wired by its name: supplies to the group's sources or ground,
    signals to nets[port], or to the group's net of that name."""
    wires = []
    for port in ports:
        if port in SUPPLY_PORTS:
            supply = SUPPLY_PORTS[port]
            wires.append("0" if supply == "0" else f"{group}_{supply}")
        else:
            wires.append(nets.get(port, node(group, port)))
    return f"x{name} {' '.join(wires)} {cell}"


def pwl(levels, vdd):
    """A piecewise-linear source that holds levels[0] and ramps to each next level at its step."""
    points = [(0.0, levels[0])]
    for step, (before, after) in enumerate(zip(levels, levels[1:])):
        start = (FIRST_NS + step * STEP_NS) * 1e-9
        if before != after:
            points += [(start, before), (start + RAMP_NS * 1e-9, after)]
    return "pwl(" + " ".join(f"{time:.6e} {level * vdd:g}" for time, level in points) + ")"


def stop_ns(flips):
    return FIRST_NS + len(flips) * STEP_NS


class Layout:
    """The nets of each group: its input sources and the outputs it is judged on."""

    def __init__(self, card, kit, complement):
        self.card = card
        self.kit = kit
        self.complement = complement
        self.groups = ["ours", "kit"] + (["pair"] if complement else [])
        self.sources = {group: [] for group in self.groups}   # (source name, net, pin, inverted)
        self.outputs = {group: [] for group in self.groups}   # (net, pin name shown, function output, inverted)
        for pin in card.inputs:
            self.sources["ours"].append((f"v{node('ours', pin)}", node("ours", pin), pin, False))
            if pin in card.complements:
                twin = card.complements[pin]
                self.sources["ours"].append((f"v{node('ours', twin)}", node("ours", twin), pin, True))
            for group in self.groups[1:]:
                self.sources[group].append((f"v{node(group, pin)}", node(group, pin), pin, False))
        for output in card.outputs:
            self.outputs["ours"].append((node("ours", output), output, output, False))
        for output in card.true_outputs:
            self.outputs["kit"].append((node("kit", output), output, output, False))
            if complement:
                self.outputs["pair"].append((node("pair", output), output, output, False))
                twin = card.output_complements.get(output, output + "N")
                self.outputs["pair"].append((node("pair", twin), twin, output, True))


def deck(layout, ports, header, netlists, corner, vdd, flips, folder):
    card = layout.card
    states = states_along(card, flips)
    lines = [f"* cmp: {card.name} against {layout.kit} at {corner}", f".include {Path(header).resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    for group in layout.groups:
        lines.append(f"* {group.upper()}")
        lines.append(f"v{group}_vpwr {group}_vpwr 0 {vdd:g}")
        lines.append(f"v{group}_vpb {group}_vpb 0 {vdd:g}")
        for source, net, pin, inverted in layout.sources[group]:
            index = card.inputs.index(pin)
            levels = [key[index] ^ int(inverted) for key in states]
            lines.append(f"{source} {net} 0 dc {levels[0] * vdd:g} {pwl(levels, vdd)}")
        for net, _, _, _ in layout.outputs[group]:
            lines.append(f"c{net} {net} 0 {LOAD_FF:g}f")
    lines.append(instance("ours", card.name, ports[card.name], "ours", {}))
    lines.append(instance("kit", layout.kit, ports[layout.kit], "kit", {}))
    if layout.complement:
        lines.append(instance("pair", layout.kit, ports[layout.kit], "pair", {}))
        twin_of = {output: layout.card.output_complements.get(output, output + "N") for output in card.true_outputs}
        for output, twin in twin_of.items():
            nets = {"A": node("pair", output), "Y": node("pair", twin)}
            lines.append(instance(f"pair_{twin.lower()}", layout.complement, ports[layout.complement], "pair", nets))

    vectors = []
    for group in layout.groups:
        vectors += [f"v({net})" for net, _, _, _ in layout.outputs[group]]
        vectors += [f"i(v{group}_vpwr)", f"i(v{group}_vpb)"]
        for source, net, _, _ in layout.sources[group]:
            vectors += [f"v({net})", f"i({source})"]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop_ns(flips):g}n 0 {MAX_STEP_PS:g}p",
        f"wrdata {folder}/waves.txt {' '.join(vectors)}",
    ]
    for key in itertools.product((0, 1), repeat=len(card.inputs)):
        for group in layout.groups:
            for source, _, pin, inverted in layout.sources[group]:
                level = key[card.inputs.index(pin)] ^ int(inverted)
                lines.append(f"alter {source} dc={level * vdd:g}")
        lines.append("op")
        for group in layout.groups:
            lines.append(f"let leak = -(i(v{group}_vpwr) + i(v{group}_vpb)) * {vdd:g}")
            lines.append(f"echo \"cmp leakage {group} {state_name(card.inputs, key)} $&leak\"")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_name(inputs, key):
    return "_".join(f"{pin}{'H' if value else 'L'}" for pin, value in zip(inputs, key))


# WAVEFORMS
def read_waves(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError("the waveform file holds no samples")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BenchError(f"line {number} of the waveform file has {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"line {number} of the waveform file does not parse")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"line {number} of the waveform file holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("the waveform file's time does not rise")
    return time, {name.lower(): values for name, values in columns.items()}


def column(waves, name):
    if name not in waves:
        raise BenchError(f"the waveform file has no column {name}")
    return waves[name]


# MEASURES
def crossing(time, values, level, rising, start, end):
    """The first time in (start, end) at which values cross level in the given sense,
    by linear interpolation; None if they do not."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        if time[index - 1] >= end:
            break
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            moment = time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)
            if start <= moment <= end:
                return moment
    return None


def value_at(time, values, moment):
    if moment < time[0] or moment > time[-1]:
        raise BenchError(f"no sample at {moment:.4e} s")
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def integral(time, values, start, end):
    """The trapezoid integral of values from start to end, the ends interpolated."""
    if start < time[0] or end > time[-1] or end <= start:
        raise BenchError(f"cannot integrate from {start:.4e} to {end:.4e} s")
    total = 0.0
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < end]
    points.append((end, value_at(time, values, end)))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return total


def arc_delays(layout, group, flips, time, waves, vdd):
    """Every arc's delays, keyed by (pin, input edge, output, output edge), and the level check
    at the end of every step."""
    card = layout.card
    states = states_along(card, flips)
    arcs = {}
    for step, pin in enumerate(flips):
        start = (FIRST_NS + step * STEP_NS) * 1e-9
        end = start + STEP_NS * 1e-9
        before, after = states[step], states[step + 1]
        rising_in = after[card.inputs.index(pin)] == 1
        source_net = node(group, pin)
        entry = crossing(time, column(waves, f"v({source_net})"), vdd / 2, rising_in, start, end)
        if entry is None:
            raise BenchError(f"input {pin} of {group} did not cross half the supply in step {step + 1}")
        for net, shown, output, inverted in layout.outputs[group]:
            old = evaluate(card, output, before) ^ int(inverted)
            new = evaluate(card, output, after) ^ int(inverted)
            values = column(waves, f"v({net})")
            settled = value_at(time, values, end - 1e-12)
            if abs(settled - new * vdd) > SETTLED * vdd:
                raise BenchError(f"{shown} of {group} reads {settled:.3f} V at the end of step {step + 1}, "
                                 f"not {new * vdd:g} V")
            if old == new:
                continue
            moment = crossing(time, values, vdd / 2, new == 1, entry, end)
            if moment is None:
                raise BenchError(f"{shown} of {group} did not cross half the supply in step {step + 1}")
            key = (pin, "rise" if rising_in else "fall", shown, "rise" if new else "fall")
            arcs.setdefault(key, []).append(moment - entry)
    return arcs


def slowest(arcs):
    if not arcs:
        raise BenchError("no arc was measured")
    key = max(arcs, key=lambda arc: (max(arcs[arc]), arc))
    return key, max(arcs[key])


def energies(layout, group, flips, time, waves, vdd):
    """The energy from the group's supplies over the whole sequence, and the charge that each
    input source delivers while it rises, times vdd: what a CMOS driver of each pin would draw
    from its own supply."""
    card = layout.card
    states = states_along(card, flips)
    start, end = FIRST_NS * 1e-9, stop_ns(flips) * 1e-9
    supply = [-(a + b) * vdd for a, b in zip(column(waves, f"i(v{group}_vpwr)"), column(waves, f"i(v{group}_vpb)"))]
    inputs = 0.0
    for source, _, pin, inverted in layout.sources[group]:
        current = [-value for value in column(waves, f"i({source})")]
        index = card.inputs.index(pin)
        for step in range(len(flips)):
            before = states[step][index] ^ int(inverted)
            after = states[step + 1][index] ^ int(inverted)
            if after > before:
                begin = (FIRST_NS + step * STEP_NS) * 1e-9
                inputs += vdd * integral(time, current, begin, begin + STEP_NS * 1e-9)
    return integral(time, supply, start, end), inputs


def read_leakage(text, layout):
    leakage = {}
    for line in text.splitlines():
        if not line.startswith("cmp leakage "):
            continue
        words = line.split()
        if len(words) != 5:
            raise BenchError(f"a leakage line does not parse: {line}")
        try:
            leakage[(words[2], words[3])] = float(words[4])
        except ValueError:
            raise BenchError(f"a leakage line does not parse: {line}")
    states = [state_name(layout.card.inputs, key) for key in itertools.product((0, 1), repeat=len(layout.card.inputs))]
    for group in layout.groups:
        for state in states:
            if (group, state) not in leakage:
                raise BenchError(f"ngspice printed no leakage for {group} in {state}")
    return leakage


# RUN
def run_ngspice(text, folder):
    path = Path(folder) / "cmp.sp"
    path.write_text(text)
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=env)
    output = result.stdout + result.stderr
    (Path(folder) / "cmp.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} (log: {folder}/cmp.log)")
    for line in output.splitlines():
        if re.search(r"\berror\b|\bfailed\b|timestep too small|singular", line, re.IGNORECASE):
            raise BenchError(f"ngspice: {line.strip()} (log: {folder}/cmp.log)")
    waves = Path(folder) / "waves.txt"
    if not waves.is_file():
        raise BenchError(f"ngspice wrote no waveform file (log: {folder}/cmp.log)")
    return output, waves.read_text()


def figures(layout, flips, time, waves, leakage, vdd):
    results = {}
    measured = {}
    for group in layout.groups:
        arcs = arc_delays(layout, group, flips, time, waves, vdd)
        key, worst = slowest(arcs)
        supply, inputs = energies(layout, group, flips, time, waves, vdd)
        measured[group] = (arcs, key, worst, supply, inputs)
    for group in layout.groups:
        arcs, key, worst, supply, inputs = measured[group]
        results[f"{group}_delay_ps"] = worst * 1e12
        results[f"{group}_energy_fj"] = supply * 1e15
        results[f"{group}_input_energy_fj"] = inputs * 1e15
        for arc in sorted(arcs):
            results[f"{group}_delay_{'_'.join(arc)}_ps"] = max(arcs[arc]) * 1e12
        states = {state: value for (owner, state), value in sorted(leakage.items()) if owner == group}
        for state, value in states.items():
            results[f"{group}_leakage_{state}_pw"] = value * 1e12
        results[f"{group}_leakage_mean_pw"] = sum(states.values()) / len(states) * 1e12
    for group in layout.groups[1:]:
        prefix = "" if group == "kit" else "pair_"
        if measured[group][2] <= 0 or measured[group][3] <= 0:
            raise BenchError(f"{group} has no positive delay or energy to divide by")
        results[f"{prefix}delay_ratio"] = measured["ours"][2] / measured[group][2]
        results[f"{prefix}energy_ratio"] = measured["ours"][3] / measured[group][3]
    slowest_arcs = {group: measured[group][1] for group in layout.groups}
    return results, slowest_arcs


def main(argv=None):
    parser = argparse.ArgumentParser(description="One of our cells against its nearest kit cell.")
    parser.add_argument("ours")
    parser.add_argument("kit")
    parser.add_argument("--complement", help="the kit cell that makes the complement of a dual-rail output")
    parser.add_argument("--config", default="signoff/emcasc.toml", help="configuration for signoff extract")
    parser.add_argument("--kit-netlist", action="append", default=[], metavar="FILE",
                        help="a kit cell's extracted netlist, in place of extracting it here")
    arguments = parser.parse_args(argv)
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']}, not a number")
        if not Path(header).is_file():
            raise BenchError(f"no header {header}")
        card = read_card(ROOT / "cells" / f"{arguments.ours}.toml")
        kit_cells = [arguments.kit] + ([arguments.complement] if arguments.complement else [])
        kit_netlists = ([Path(path) for path in arguments.kit_netlist] if arguments.kit_netlist
                        else extract_kit(arguments.config, kit_cells, folder))
        if len(kit_netlists) != len(kit_cells):
            raise BenchError(f"{len(kit_netlists)} kit netlists given for {len(kit_cells)} kit cells")
        ports = {card.name: subckt_ports(netlist, card.name)}
        for cell, path in zip(kit_cells, kit_netlists):
            ports[cell] = subckt_ports(path, cell)
        check_kit_ports(card, arguments.kit, ports[arguments.kit])
        if arguments.complement and sorted(p for p in ports[arguments.complement] if p not in SUPPLY_PORTS) != ["A", "Y"]:
            raise BenchError(f"{arguments.complement} is not an inverter with pins A and Y")
        layout = Layout(card, arguments.kit, arguments.complement)
        flips = walk(card)
        text = deck(layout, ports, header, [netlist, *kit_netlists], corner, vdd, flips, Path(folder).resolve())
        output, wave_text = run_ngspice(text, folder)
        time, waves = read_waves(wave_text)
        leakage = read_leakage(output, layout)
        results, slowest_arcs = figures(layout, flips, time, waves, leakage, vdd)
    except (BenchError, OSError) as error:
        print(f"cmp bench: {arguments.ours}: {error}", file=sys.stderr)
        return 1
    print(f"# {card.name} against {arguments.kit} at {corner}: {len(flips)} input steps, "
          f"{SLEW_NS:g} ns slew, {LOAD_FF:g} fF on every output")
    for group, arc in slowest_arcs.items():
        print(f"# slowest arc of {group}: {' '.join(arc)}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
