#!/usr/bin/env bash
# Times emchar's two decks a corner for the em_detff_1 study netlist on two processors.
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

processors=${PROCESSORS:-0,1}
start=$(date +%s)
taskset -c "$processors" "$emchar" --cards benches/review/detff_card --corners signoff/emcasc.limits.toml \
  --netlists "$out/netlists" --lef "$out/lef" --models "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" \
  --out "$out" --jobs 2
end=$(date +%s)
echo "detff_char_time: $((end - start)) s on processors $processors"
