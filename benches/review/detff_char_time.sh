#!/usr/bin/env bash
# Times emchar's decks for the em_detff_1 study netlist on two processors, at every corner or at
# the one named as the first argument.
set -euo pipefail
cd "$(dirname "$0")/../.."

emchar=build/cmake/emchar
out=build/review/detff_char
[ -x "$emchar" ] || { echo "detff_char_time: build emchar first (make build)"; exit 1; }
rm -rf "$out"
mkdir -p "$out/netlists" "$out/lef"

# The study netlist keeps its own name; emchar reads CELL.spice and the area from CELL.lef.
# The cell is not drawn, so a stand-in LEF of 18 sites (19.71 um2, under the 20.0192 um2 of the
# specification) gives the Liberty its area and nothing else.
cp benches/review/em_detff_1_study.spice "$out/netlists/em_detff_1.spice"
printf 'MACRO em_detff_1\n  SIZE 8.280 BY 2.380 ;\nEND em_detff_1\n' > "$out/lef/em_detff_1.lef"

# CORNERS
corners=signoff/emcasc.limits.toml
if [ $# -gt 0 ]; then
  corners="$out/corners.toml"
  python3 - "$1" "$corners" <<'PYTHON'
import sys
import tomllib

with open("signoff/emcasc.limits.toml", "rb") as stream:
    found = [corner for corner in tomllib.load(stream)["corner"] if corner["name"] == sys.argv[1]]
if not found:
    sys.exit(f"detff_char_time: no corner {sys.argv[1]}")
corner = found[0]
with open(sys.argv[2], "w") as stream:
    stream.write(f'[[corner]]\nname = "{corner["name"]}"\nprocess = "{corner["process"]}"\n'
                 f'vdd = {corner["vdd"]}\ntemp = {corner["temp"]}\n')
PYTHON
fi

processors=${PROCESSORS:-0,1}
start=$(date +%s)
taskset -c "$processors" "$emchar" --cards benches/review/detff_card --corners "$corners" \
  --netlists "$out/netlists" --lef "$out/lef" --models "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" \
  --out "$out" --jobs 2
end=$(date +%s)
echo "detff_char_time: $((end - start)) s on processors $processors"
