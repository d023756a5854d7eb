"""Times X of em_dcvs_xor2_1 in OpenSTA with XN at 0.5 fF and at 35 fF, against the Liberty table
and a fresh ngspice run of the extracted cell. While signoff/pending lists sta:related_output_load,
the OpenSTA items may miss; the table items may not."""
import argparse
import os
import re
import subprocess
import sys

from liberty_input import CheckError, number, parse_liberty, position_of, table
from pending_rows import OPEN, PendingError, finish, read_keys

CELL = "em_dcvs_xor2_1"
PIN = "X"
PARTNER = "XN"
INPUT = "B"
SLEW_NS = 0.1
LOAD_PF = 0.01
COMPLEMENT_PF = (0.0005, 0.035)
STA_LIMIT = 0.05    # OpenSTA against ngspice
TABLE_LIMIT = 0.02  # emchar's table against the second run of the same netlist
STA_ROW = "sta:related_output_load"


# LIBERTY
def read_table(liberty_text, cell=CELL, pin=PIN, related=INPUT, partner=PARTNER, group="cell_rise"):
    """(index_1, index_2, index_3, value) of the arc's 3-D table; value(i, j, k) looks it up."""
    library = parse_liberty(liberty_text)
    where = f"Liberty {cell}/{pin} from {related}"
    timing = (library.child("cell", f"Liberty cell {cell}", [cell])
              .child("pin", f"Liberty {cell} pin {pin}", [pin])
              .child("timing", where, related_pin=related, related_output_pin=partner))
    indices, values = table(timing, group, where)
    if len(indices) != 3:
        raise CheckError(f"{where} {group}: {len(indices)} indices, not 3")
    return (*indices, lambda i, j, k: values[i][j][k])


def operating_point(liberty_text):
    library = parse_liberty(liberty_text)
    return tuple(number(library.simple.get(name, ""), f"Liberty {name}") for name in ("nom_voltage", "nom_temperature"))


# OPENSTA
def sta_script(liberty, complement_pf):
    netlist = (f"module related_load (a, an, b, bn, x, xn);\n  input a, an, b, bn;\n  output x, xn;\n"
               f"  {CELL} u (.A(a), .AN(an), .B(b), .BN(bn), .X(x), .XN(xn));\nendmodule\n")
    script = [f"read_liberty {liberty}", "read_verilog related_load.v", "link_design related_load",
              f"set_input_transition {SLEW_NS} [all_inputs]", f"set_load {LOAD_PF} [get_ports x]"]
    for load in complement_pf:
        script += [f"set_load {load} [get_ports xn]", f'puts "related_load xn {load}"',
                   f"report_dcalc -from u/{INPUT} -to u/{PIN} -digits 6"]
    return netlist, "\n".join(script) + "\n"


def parse_sta(text, complement_pf):
    """The slower X rising delay from B, in ns, for each complement load, from report_dcalc."""
    delays = {}
    for section in re.split(r"^related_load xn ", text, flags=re.M)[1:]:
        try:
            load = float(section.split()[0])
        except (IndexError, ValueError) as error:
            raise CheckError(f"cannot read the load in {section[:40]!r}") from error
        # report_dcalc prints each arc it times as a block: a header such as "B ^ -> X ^",
        # the table, "Delay = 0.25" and the slew, then a line of dots.
        rising = []
        for block in re.split(r"^\.{10,}\s*$", section, flags=re.M):
            header = re.search(r"^\s*(\w+) ([v^]) -> (\w+) ([v^])\s*$", block, re.M)
            if not header or header.group(1) != INPUT or header.group(3) != PIN or header.group(4) != "^":
                continue
            delay = re.search(r"^\s*Delay\s*=\s*(\S+)\s*$", block, re.M)
            if not delay:
                raise CheckError(f"OpenSTA printed no delay for {header.group(0).strip()}")
            try:
                rising.append(float(delay.group(1)))
            except ValueError as error:
                raise CheckError(f"OpenSTA printed delay {delay.group(1)!r}") from error
        if not rising:
            raise CheckError(f"OpenSTA printed no {INPUT} to {PIN} rising delay with XN at {load:g} pF")
        delays[load] = max(rising)
    missing = [load for load in complement_pf if load not in delays]
    if missing:
        raise CheckError(f"OpenSTA printed nothing with XN at {', '.join(f'{m:g}' for m in missing)} pF")
    return delays


def run_sta(liberty, folder):
    netlist, script = sta_script(os.path.abspath(liberty), COMPLEMENT_PF)
    with open(os.path.join(folder, "related_load.v"), "w") as stream:
        stream.write(netlist)
    with open(os.path.join(folder, "related_load.tcl"), "w") as stream:
        stream.write(script)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "related_load.tcl"], cwd=folder,
                              capture_output=True, text=True)
    except FileNotFoundError as error:
        raise CheckError("sta is not on PATH") from error
    with open(os.path.join(folder, "sta.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^(Error|Critical)", done.stdout + done.stderr, re.M):
        raise CheckError(f"sta failed (rc {done.returncode}); see {folder}/sta.log")
    return parse_sta(done.stdout, COMPLEMENT_PF)


# NGSPICE
def spice_deck(netlist, models, corner, vdd, temperature, complement_pf):
    """One deck, one transient per side state and complement load; delays echoed in ns."""
    ramp = SLEW_NS / 0.6 * 1e-9  # a linear full-swing ramp whose 20-80% slew is SLEW_NS
    lines = [f"* related_load_check: {CELL} {INPUT} to {PIN} rising, {corner}",
             f'.lib "{os.path.abspath(models)}" {corner}', f".temp {temperature:g}",
             f'.include "{os.path.abspath(netlist)}"',
             f"vvpwr vpwr 0 {vdd:g}", "vvgnd vgnd 0 0", f"vvpb vpb 0 {vdd:g}", "vvnb vnb 0 0",
             "va a 0 0", "van an 0 0",
             f"vb b 0 pulse(0 {vdd:g} 1n {ramp:.6g} {ramp:.6g} 5n 20n)",
             f"vbn bn 0 pulse({vdd:g} 0 1n {ramp:.6g} {ramp:.6g} 5n 20n)",
             f"cx x 0 {LOAD_PF * 1e-12:g}", f"cxn xn 0 {COMPLEMENT_PF[0] * 1e-12:g}",
             "xdut a an b bn vgnd vnb vpb vpwr x xn " + CELL, "", ".control", "set num_threads=1",
             "option noinit"]
    half = vdd / 2
    for k, load in enumerate(complement_pf):
        lines.append(f"alter cxn = {load * 1e-12:g}")
        # B rises with A low, then B falls with A high; X rises in both.
        for side, (a_level, edge) in enumerate(((0, "rise"), (vdd, "fall"))):
            start = 0 if edge == "rise" else vdd
            lines += [f"alter @va[dc] = {a_level:g}", f"alter @van[dc] = {vdd - a_level:g}",
                      f"alter @vb[pulse] = [ {start:g} {vdd - start:g} 1n {ramp:.6g} {ramp:.6g} 5n 20n ]",
                      f"alter @vbn[pulse] = [ {vdd - start:g} {start:g} 1n {ramp:.6g} {ramp:.6g} 5n 20n ]",
                      "tran 1p 4n 0 1p",
                      f"meas tran d{k}{side} trig v(b) val={half:g} {edge}=1 targ v(x) val={half:g} rise=1",
                      f"let ns = d{k}{side} * 1e9", f'echo "related_load {k} {side} $&ns"', "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_spice(text, complement_pf):
    """The slower of the two side states' X rising delays, in ns, for each complement load."""
    found = {}
    for line in text.splitlines():
        if line.startswith("related_load "):
            fields = line.split()
            try:
                k, side, value = int(fields[1]), int(fields[2]), float(fields[3])
            except (IndexError, ValueError) as error:
                raise CheckError(f"ngspice printed {line!r}") from error
            found[(k, side)] = value
    delays = {}
    for k, load in enumerate(complement_pf):
        pair = [found.get((k, side)) for side in (0, 1)]
        if None in pair:
            raise CheckError(f"ngspice measured no X rise with XN at {load:g} pF")
        if min(pair) <= 0:
            raise CheckError(f"ngspice measured a delay of {min(pair):g} ns with XN at {load:g} pF")
        delays[load] = max(pair)
    return delays


def run_spice(netlist, models, corner, vdd, temperature, folder):
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(spice_deck(netlist, models, corner, vdd, temperature, COMPLEMENT_PF))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise CheckError("ngspice is not on PATH") from error
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CheckError(f"ngspice failed (rc {done.returncode}); see {folder}/run.log")
    return parse_spice(done.stdout, COMPLEMENT_PF)


# JUDGEMENT
def judge(table, sta, spice, listed):
    """Lines to print and the number of failures; each argument maps complement load to ns."""
    low, high = COMPLEMENT_PF
    items = []  # (name, held, open while STA_ROW is listed)
    for load in COMPLEMENT_PF:
        for name, value, limit, may_be_open in (("table", table[load], TABLE_LIMIT, False),
                                                ("OpenSTA", sta[load], STA_LIMIT, True)):
            error = abs(value - spice[load]) / spice[load]
            items.append((f"{name} {1000 * value:.1f} ps against ngspice {1000 * spice[load]:.1f} ps "
                          f"with XN at {1000 * load:g} fF: {100 * error:.1f}% (limit {100 * limit:g}%)",
                          error <= limit, may_be_open))
    items.append((f"ngspice's delay grows with XN's load: {1000 * spice[low]:.1f} ps to {1000 * spice[high]:.1f} ps",
                  spice[high] > spice[low], False))
    items.append((f"OpenSTA's delay grows with XN's load: {1000 * sta[low]:.1f} ps to {1000 * sta[high]:.1f} ps",
                  sta[high] > sta[low], True))
    lines, failures = [], 0
    open_items = [held for _, held, may_be_open in items if may_be_open]
    for text, held, may_be_open in items:
        if held:
            verdict = "pass"
        elif may_be_open and STA_ROW in listed:
            verdict = f"missed, {OPEN} as {STA_ROW}"
        else:
            verdict = "FAIL"
            failures += 1
        lines.append(f"related load: {text}: {verdict}")
    if STA_ROW in listed and all(open_items):
        lines.append(f"related load: every OpenSTA item passes, so {STA_ROW} must leave signoff/pending: FAIL")
        failures += 1
    return lines, failures


def table_delays(liberty_text):
    first, second, third, value = read_table(liberty_text)
    i = position_of(first, SLEW_NS, "index_1 (input slew)")
    j = position_of(second, LOAD_PF, "index_2 (own load)")
    return {load: value(i, j, position_of(third, load, "index_3 (complement load)")) for load in COMPLEMENT_PF}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--netlist", required=True, help="the extracted netlist that emchar simulated")
    parser.add_argument("--models", required=True)
    parser.add_argument("--corner", required=True, help="the models' section, e.g. tt")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--out", required=True, help="run folder, emptied of this check's files")
    arguments = parser.parse_args(argv)
    try:
        listed = read_keys(arguments.pending)
        for path in (arguments.liberty, arguments.netlist, arguments.models):
            if not os.path.isfile(path):
                raise CheckError(f"missing {path}")
        with open(arguments.liberty) as stream:
            liberty_text = stream.read()
        table = table_delays(liberty_text)
        vdd, temperature = operating_point(liberty_text)
        os.makedirs(arguments.out, exist_ok=True)
        sta = run_sta(arguments.liberty, arguments.out)
        spice = run_spice(arguments.netlist, arguments.models, arguments.corner, vdd, temperature, arguments.out)
        lines, failures = judge(table, sta, spice, listed)
    except (CheckError, PendingError) as error:
        print(f"related load: {error}")
        print("related load check FAILED")
        return 1
    return finish("related load", lines, failures, "items")


if __name__ == "__main__":
    sys.exit(main())
