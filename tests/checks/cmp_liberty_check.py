#!/usr/bin/env python3
import argparse
import bisect
import itertools
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import cmp  # noqa: E402
from liberty_input import CheckError, number, parse_liberty, table  # noqa: E402

SLEW_NS = cmp.SLEW_NS
LOAD_PF = cmp.LOAD_FF * 1e-3
POINT = {
    "input_net_transition": SLEW_NS,
    "input_transition_time": SLEW_NS,
    "total_output_net_capacitance": LOAD_PF,
    "related_out_total_output_net_capacitance": LOAD_PF,
}

# Bands of measured over Liberty. Ours is emchar on the same netlists, so each arc must agree
# within 5%, which is less than the gap between any rising and falling arc of our cells. Our
# energy tables keep the costliest side state, so a sequence may read up to 15% below them.
OURS_DELAY = (0.95, 1.05)
OURS_ENERGY = (0.85, 1.10)
# The kit's tables read up to 20% fast on rise against today's models at this point. Each of
# the kit's three cells has its rising and falling arcs further apart than this band.
KIT_DELAY = (0.85, 1.30)
KIT_ENERGY = (0.85, 1.20)
RATIO = (0.75, 1.33)


# FIGURES
def read_figures(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"no bench output {path}")
    values = {}
    for number_of_line, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(" = ")
        if len(parts) != 2:
            raise CheckError(f"{path} line {number_of_line} does not parse: {line}")
        values[parts[0].strip()] = number(parts[1].strip(), f"{path} line {number_of_line}")
    if not values:
        raise CheckError(f"{path} holds no figures")
    return values


def figure(values, name, where):
    if name not in values:
        raise CheckError(f"{where} has no figure {name}")
    return values[name]


def bench_arcs(values, group):
    """(related pin, output, output edge) -> slowest delay in ns over both input edges."""
    arcs = {}
    prefix = f"{group}_delay_"
    for name, value in values.items():
        if not (name.startswith(prefix) and name.endswith("_ps")) or name == f"{group}_delay_ps":
            continue
        words = name[len(prefix):-len("_ps")].split("_")
        if len(words) != 4 or words[1] not in ("rise", "fall") or words[3] not in ("rise", "fall"):
            raise CheckError(f"figure {name} does not name an arc")
        key = (words[0], words[2], words[3])
        arcs[key] = max(arcs.get(key, 0.0), value * 1e-3)
    if not arcs:
        raise CheckError(f"the bench printed no arc of {group}")
    return arcs


# LIBERTY
def templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.children(kind):
            variables = []
            for key in ("variable_1", "variable_2", "variable_3"):
                if key in group.simple:
                    variables.append(group.simple[key])
            found[group.arguments[0]] = variables
    return found


def interpolate(indices, values, variables, where):
    """The table's value at POINT, multilinear between its index entries."""
    if len(variables) != len(indices):
        raise CheckError(f"{where}: {len(indices)} indices against {len(variables)} template variables")
    nested = values[0] if len(indices) == 1 else values
    corners = []
    for index, variable in zip(indices, variables):
        if variable not in POINT:
            raise CheckError(f"{where}: no point for the table variable {variable}")
        target = POINT[variable]
        if len(index) == 1:
            corners.append([(0, 1.0)])
            continue
        if not index[0] - 1e-12 <= target <= index[-1] + 1e-12:
            raise CheckError(f"{where}: {target:g} lies outside {variable} {index[0]:g} to {index[-1]:g}")
        upper = min(max(bisect.bisect_left(index, target), 1), len(index) - 1)
        share = (target - index[upper - 1]) / (index[upper] - index[upper - 1])
        corners.append([(upper - 1, 1 - share), (upper, share)])
    total = 0.0
    for combination in itertools.product(*corners):
        entry = nested
        for place, _ in combination:
            entry = entry[place]
        total += math.prod(share for _, share in combination) * entry
    return total


def table_value(group, kind, names, where):
    tables = group.children(kind)
    if len(tables) != 1:
        raise CheckError(f"{where}: expected one {kind}, found {len(tables)}")
    template = tables[0].arguments[0] if tables[0].arguments else ""
    if template not in names:
        raise CheckError(f"{where}: no template {template}")
    indices, values = table(group, kind, where, least=1)
    return interpolate(indices, values, names[template], f"{where} {kind}")


def cell_of(library, name):
    return library.child("cell", f"Liberty cell {name}", [name])


def pin_of(cell, name):
    return cell.child("pin", f"Liberty {cell.arguments[0]} pin {name}", [name])


def liberty_delays(library, cell_name, arcs):
    """Each bench arc's delay in ns from the Liberty, the slowest of its timing groups."""
    names = templates(library)
    cell = cell_of(library, cell_name)
    found = {}
    for related, output, edge in arcs:
        pin = pin_of(cell, output)
        groups = [timing for timing in pin.children("timing") if timing.simple.get("related_pin") == related]
        kind = "cell_rise" if edge == "rise" else "cell_fall"
        values = [table_value(timing, kind, names, f"{cell_name} {output} from {related}")
                  for timing in groups if timing.children(kind)]
        if not values:
            raise CheckError(f"{cell_name} has no {kind} from {related} to {output}")
        found[(related, output, edge)] = max(values)
    return found


def liberty_energy(library, card, cell_name, outputs, flips, vdd):
    """Energy in fJ over the bench's sequence from the Liberty: each changing output's
    internal_power from the flipped pin, the load's CV² for each output that rises, and the
    flipped pin's own internal_power where the Liberty has it."""
    names = templates(library)
    cell = cell_of(library, cell_name)
    states = cmp.states_along(card, flips)
    load = LOAD_PF * 1e-12
    total = 0.0
    for step, pin in enumerate(flips):
        before, after = states[step], states[step + 1]
        input_rises = after[card.inputs.index(pin)] == 1
        input_pin = pin_of(cell, pin)
        for power in input_pin.children("internal_power"):
            kind = "rise_power" if input_rises else "fall_power"
            if power.children(kind):
                total += table_value(power, kind, names, f"{cell_name} {pin} internal_power") * 1e-12
        for output, inverted in outputs:
            old = cmp.evaluate(card, output, before) ^ inverted
            new = cmp.evaluate(card, output, after) ^ inverted
            if old == new:
                continue
            if new:
                total += load * vdd * vdd
            if inverted:
                continue
            pin_group = pin_of(cell, output)
            kind = "rise_power" if new else "fall_power"
            powers = [power for power in pin_group.children("internal_power") if power.simple.get("related_pin") == pin]
            values = [table_value(power, kind, names, f"{cell_name} {output} internal_power from {pin}")
                      for power in powers if power.children(kind)]
            if not values:
                raise CheckError(f"{cell_name} has no {kind} on {output} from {pin}")
            total += max(values) * 1e-12
    return total * 1e15


# JUDGEMENT
def within(value, band):
    return band[0] <= value <= band[1]


def judge(bench, card, kit_name, values, ours_library, kit_library, vdd):
    """Lines for the report, and the failures among them."""
    lines, failures = [], []

    def compare(what, measured, listed, band):
        share = measured / listed if listed else math.inf
        verdict = "ok" if within(share, band) else "FAIL"
        line = f"{verdict:4}  {bench} {what}: bench {measured:.4g}, Liberty {listed:.4g}, ratio {share:.3f} " \
               f"(band {band[0]:.3f} to {band[1]:.3f})"
        lines.append(line)
        if verdict == "FAIL":
            failures.append(line)

    ours_arcs = bench_arcs(values, "ours")
    kit_arcs = bench_arcs(values, "kit")
    ours_listed = liberty_delays(ours_library, card.name, ours_arcs)
    kit_listed = liberty_delays(kit_library, kit_name, kit_arcs)
    for arc in sorted(ours_arcs):
        compare(f"ours {arc[0]} to {arc[1]} {arc[2]} (ns)", ours_arcs[arc], ours_listed[arc], OURS_DELAY)
    for arc in sorted(kit_arcs):
        compare(f"kit {arc[0]} to {arc[1]} {arc[2]} (ns)", kit_arcs[arc], kit_listed[arc], KIT_DELAY)
    compare("delay_ratio", figure(values, "delay_ratio", bench),
            max(ours_listed.values()) / max(kit_listed.values()), RATIO)

    flips = cmp.walk(card)
    ours_outputs = [(output, 0) for output in card.true_outputs]
    ours_outputs += [(card.output_complements[output], 1) for output in card.true_outputs if output in card.output_complements]
    kit_outputs = [(output, 0) for output in card.true_outputs]
    ours_energy = liberty_energy(ours_library, card, card.name, ours_outputs, flips, vdd)
    kit_energy = liberty_energy(kit_library, card, kit_name, kit_outputs, flips, vdd)
    compare("ours energy (fJ)", figure(values, "ours_energy_fj", bench), ours_energy, OURS_ENERGY)
    compare("kit energy (fJ)", figure(values, "kit_energy_fj", bench), kit_energy, KIT_ENERGY)
    compare("energy_ratio", figure(values, "energy_ratio", bench), ours_energy / kit_energy, RATIO)
    return lines, failures


def operating_vdd(library):
    conditions = library.children("operating_conditions")
    if len(conditions) < 1 or "voltage" not in conditions[0].simple:
        raise CheckError("the Liberty has no operating voltage")
    return number(conditions[0].simple["voltage"], "operating_conditions voltage")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The kit comparisons against both Liberty files at tt.")
    parser.add_argument("--ours", required=True, help="our Liberty at tt")
    parser.add_argument("--kit", required=True, help="the kit's Liberty at tt")
    parser.add_argument("--cards", default="cells", help="folder of our cell cards")
    parser.add_argument("bench", nargs="+", metavar="BENCH=OURS,KIT,OUTPUT",
                        help="a bench, our cell, the kit cell and the bench's printed output at tt")
    arguments = parser.parse_args(argv)
    failures = []
    try:
        libraries = []
        for path in (arguments.ours, arguments.kit):
            try:
                libraries.append(parse_liberty(Path(path).read_text()))
            except FileNotFoundError:
                raise CheckError(f"no Liberty {path}")
        ours_library, kit_library = libraries
        vdd = operating_vdd(ours_library)
        if not math.isclose(vdd, operating_vdd(kit_library), rel_tol=1e-6):
            raise CheckError("the two Liberty files are not at one voltage")
        for entry in arguments.bench:
            name, _, rest = entry.partition("=")
            parts = rest.split(",")
            if len(parts) != 3 or not name:
                raise CheckError(f"'{entry}' is not BENCH=OURS,KIT,OUTPUT")
            ours, kit, output = parts
            card = cmp.read_card(Path(arguments.cards) / f"{ours}.toml")
            lines, found = judge(name, card, kit, read_figures(output), ours_library, kit_library, vdd)
            print("\n".join(lines))
            failures += found
    except (CheckError, cmp.BenchError) as error:
        print(f"cmp Liberty check FAILED: {error}")
        return 1
    if failures:
        print(f"cmp Liberty check FAILED: {len(failures)} figures outside their band")
        return 1
    print("cmp Liberty check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
