#!/usr/bin/env bash
# usage: benches/review/dcvs_step_compare.sh DECK_FOLDER...  (folders under build/char)
set -euo pipefail
cd "$(dirname "$0")/../.."

out=build/review/step_compare
command -v ngspice > /dev/null || { echo "dcvs_step_compare: ngspice is not on PATH"; exit 1; }
[ "$#" -gt 0 ] || { echo "dcvs_step_compare: name at least one deck folder"; exit 1; }
rm -rf "$out"
mkdir -p "$out"

# RUNS
# Each deck runs twice, with its step set to 1.999 ps and to 4.999 ps, two processes at once.
for folder in "$@"; do
  [ -f "$folder/deck.sp" ] || { echo "dcvs_step_compare: no deck in $folder"; exit 1; }
  name=$(echo "$folder" | sed 's#^build/char/##; s#/#_#g')
  for step in 1.999e-12 4.999e-12; do
    grep -q '^ *let step = ' "$folder/deck.sp" || { echo "dcvs_step_compare: no step in $folder/deck.sp"; exit 1; }
    sed "s/^\( *\)let step = .*/\1let step = $step/" "$folder/deck.sp" > "$out/${name}_$step.sp"
  done
done
ls "$out"/*.sp | xargs -P 2 -I {} sh -c 'ngspice -b {} > {}.log 2>&1'

# TABLE
# Each measure of the 4.999 ps run against the 1.999 ps run, the largest relative change for
# each kind, over the values whose magnitude says they are not settled levels near zero.
python3 - "$out" "$@" <<'PYTHON'
import os
import sys

out, folders = sys.argv[1], sys.argv[2:]
kinds = {"d": "delay", "s": "slew", "q": "supply charge", "c": "input charge", "n": "partner charge"}


def measures(path):
    values = {}
    for line in open(path):
        words = line.split()
        if len(words) > 2 and words[0] == "emchar" and words[1] == "t":
            values[tuple(words[2:-1])] = float(words[-1])
    if not values:
        sys.exit(f"dcvs_step_compare: no measures in {path}")
    return values


for folder in folders:
    name = folder.replace("build/char/", "").replace("/", "_")
    fine = measures(os.path.join(out, f"{name}_1.999e-12.sp.log"))
    coarse = measures(os.path.join(out, f"{name}_4.999e-12.sp.log"))
    if fine.keys() != coarse.keys():
        sys.exit(f"dcvs_step_compare: the two runs of {folder} printed different measures")
    worst = {}
    for key, value in fine.items():
        kind = key[-1]
        if kind in kinds and value != 0:
            change = abs(coarse[key] - value) / abs(value)
            worst[kind] = max(worst.get(kind, 0), change)
    print(folder + ": " + ", ".join(f"{kinds[kind]} {100 * worst[kind]:.2f}%" for kind in kinds if kind in worst))
PYTHON
