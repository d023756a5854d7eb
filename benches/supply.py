#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from bench_env import BenchError, environment, subckt_ports

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
TIES_SCRIPT = Path(__file__).with_name("supply_ties.tcl")

# Label points on the em7t row, clear of the tap stacks: the n-well runs from y = 1.19
# to 2.57 and the rails are 0.48 um wide.
NWELL_POINT = (0.02, 1.60)
SUBSTRATE_POINT = (0.02, 0.60)


# SUPPLY CURRENT
def supply_deck(cell, ports, header, netlist):
    rails = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    others = [port for port in ports if port not in rails]
    if others:
        raise BenchError(f"{cell} has signal ports ({' '.join(others)}), which a supply bench cannot drive")
    for needed in ("VPWR", "VGND"):
        if needed not in ports:
            raise BenchError(f"{cell} has no {needed} port")
    lines = [f"* {cell}: current drawn from the positive supplies", f".include {header}", f".include {netlist}"]
    for port in ports:
        level = "{vdd}" if rails[port] == "vdd" else "0"
        lines.append(f"V{port.lower()} {port.lower()} 0 {level}")
    lines.append(f"Xcell {' '.join(port.lower() for port in ports)} {cell}")
    drawn = " + ".join(f"i(v{port.lower()})" for port in ports if rails[port] == "vdd")
    lines += [
        ".control",
        "op",
        f"let supply_current_pa = abs({drawn}) * 1e12",
        "echo \"supply_current_pa = $&supply_current_pa\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder):
    path = Path(folder) / "supply.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "supply.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} (log: {folder}/supply.log)")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BenchError(f"ngspice: {line.strip()}")
    match = re.search(r"^supply_current_pa = (\S+)$", result.stdout, re.MULTILINE)
    if match is None:
        raise BenchError(f"ngspice printed no supply_current_pa (log: {folder}/supply.log)")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"supply_current_pa = {match.group(1)} does not parse")


# TIES
def nets_of(ext_text):
    parent = {}

    def find(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for number, line in enumerate(ext_text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] in ("node", "port", "substrate"):
            match = re.match(r'\s*\w+\s+"([^"]+)"', line)
            if match is None:
                raise BenchError(f"line {number} of the extraction does not parse: {line.strip()}")
            find(match.group(1))
        elif words[0] == "equiv":
            match = re.match(r'\s*equiv\s+"([^"]+)"\s+"([^"]+)"\s*$', line)
            if match is None:
                raise BenchError(f"line {number} of the extraction does not parse: {line.strip()}")
            parent[find(match.group(1))] = find(match.group(2))
    return find, set(parent)


def ties(cell, gds, folder):
    pdk = environment("PDK_ROOT")
    if not Path(gds).is_file():
        raise BenchError(f"no layout at {gds}")
    env = dict(os.environ)
    env.update({
        "SUPPLY_GDS": str(Path(gds).resolve()),
        "SUPPLY_CELL": cell,
        "SUPPLY_OUT": str(Path(folder).resolve()),
        "SUPPLY_NWELL": "{} {}".format(*NWELL_POINT),
        "SUPPLY_SUBSTRATE": "{} {}".format(*SUBSTRATE_POINT),
    })
    command = ["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk}/{MAGICRC}", str(TIES_SCRIPT)]
    result = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (Path(folder) / "ties.log").write_text(result.stdout + result.stderr)
    extraction = Path(folder) / f"{cell}.ext"
    if result.returncode != 0 or not extraction.is_file():
        raise BenchError(f"Magic did not extract {cell} (log: {folder}/ties.log)")

    find, names = nets_of(extraction.read_text())
    for name in ("VPWR", "VGND", "VPB", "VNB"):
        if name not in names:
            raise BenchError(f"the extraction of {cell} has no net {name}")
    return {
        "nwell_on_vpwr": int(find("VPB") == find("VPWR")),
        "substrate_on_vgnd": int(find("VNB") == find("VGND")),
        "rails_apart": int(find("VPWR") != find("VGND")),
    }


def main():
    parser = argparse.ArgumentParser(description="Supply current and well ties of a cell with no logic.")
    parser.add_argument("cell")
    parser.add_argument("--ties", metavar="GDS", help="also extract this layout with the wells labelled")
    arguments = parser.parse_args()
    try:
        folder = environment("SIGNOFF_DIR")
        netlist = environment("SIGNOFF_NETLIST")
        header = environment("SIGNOFF_HEADER")
        for path in (netlist, header):
            if not Path(path).is_file():
                raise BenchError(f"no file {path}")
        ports = subckt_ports(netlist, arguments.cell)
        current = run_ngspice(supply_deck(arguments.cell, ports, header, netlist), folder)
        figures = {"supply_current_pa": current}
        if arguments.ties:
            figures.update(ties(arguments.cell, arguments.ties, folder))
    except (BenchError, OSError) as error:
        print(f"supply bench: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
