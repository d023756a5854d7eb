#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."
source benches/review/run_decks.sh
root=$(pwd)

[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "dcvs_sizing: no sky130A under PDK_ROOT (${PDK_ROOT:-unset})"; exit 1; }
out=build/review/dcvs_sizing
jobs_at_once=3
gates=(xor2 mux2)
candidates=(0.42 0.54 0.57 0.615)
pfet_w=0.42

# CORNERS
# Name, model section, vdd, temperature and device speed. In this kit's models sf has the
# nfets fast and the pfets slow, and fs the reverse, so fs is the weakest pull-down.
corners=(
  "tt tt 1.80 25 n-typ/p-typ"
  "ss ss 1.60 100 n-slow/p-slow"
  "sf_cold sf 1.60 -40 n-fast/p-slow"
  "sf_hot sf 1.60 100 n-fast/p-slow"
  "fs_cold fs 1.60 -40 n-slow/p-fast"
  "fs_hot fs 1.60 100 n-slow/p-fast"
)

command -v ngspice > /dev/null || { echo "dcvs_sizing: ngspice is not on PATH"; exit 1; }
rm -rf "$out"
mkdir -p "$out"

# SCRATCH DECKS
# The three lines under "* CORNER" and the line under "* CANDIDATE" are replaced. The cell
# include is made absolute because the copy no longer sits two folders under the root.
runs=()
for gate in "${gates[@]}"; do
  for candidate in "${candidates[@]}"; do
    for corner in "${corners[@]}"; do
      read -r name process vdd temp speed <<< "$corner"
      run="$out/${gate}_${candidate}_${name}"
      mkdir -p "$run"
      awk -v process="$process" -v vdd="$vdd" -v temp="$temp" -v nfet_w="$candidate" \
        -v pfet_w="$pfet_w" -v cells="$root/cells/" '
        $0 == "* CORNER" { print; corner = 3; found++; next }
        $0 == "* CANDIDATE" { print; candidate = 1; found++; next }
        corner == 3 { print ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice " process; corner--; next }
        corner == 2 { print ".param supply=" vdd; corner--; next }
        corner == 1 { print ".temp " temp; corner--; next }
        candidate { print ".param nfet_w=" nfet_w " pfet_w=" pfet_w; candidate = 0; next }
        { sub(/^\.include \.\.\/\.\.\/cells\//, ".include " cells); print }
        END { exit found != 2 }
      ' "benches/review/dcvs_${gate}_sizing.sp" > "$run/deck.sp" ||
        { echo "dcvs_sizing: no CORNER or CANDIDATE lines in the $gate deck"; exit 1; }
      printf '%s %s %s %s %s %s\n' "$gate" "$candidate" "$name" "$vdd" "$temp" "$speed" > "$run/labels"
      runs+=("$run")
    done
  done
done

# RUNS
start=$(date +%s)
run_decks "$jobs_at_once" "${runs[@]}"
end=$(date +%s)

# TABLE
python3 - "${runs[@]}" <<'PYTHON'
import re
import sys

columns = ["gate", "nfet W", "corner", "devices", "static V", "of vdd", "pfet W at vdd/2",
           "width margin", "delay 10/10 fF", "delay 10/60 fF", "result"]
rows = []
for run in sys.argv[1:]:
    gate, candidate, name, vdd, temp, speed = open(f"{run}/labels").read().split()
    values = dict(re.findall(r"^(\w+) = (\S+)$", open(f"{run}/run.log").read(), re.M))
    corner = f"{name.split('_')[0]} {vdd} V {temp} C"
    needed = ["static_level", "static_share", "width_limit", "width_margin", "delay_light_ps",
              "delay_heavy_ps", "failed_transitions"]
    if any(key not in values for key in needed):
        rows.append([f"em_dcvs_{gate}_1", candidate, corner, speed] + ["-"] * 6 + [f"no result ({run}/run.log)"])
        continue
    level = float(values["static_level"])
    share = float(values["static_share"])
    limit = float(values["width_limit"])
    margin = float(values["width_margin"])
    failed = int(float(values["failed_transitions"]))
    if limit <= 0:
        limit_text, margin_text = "none", "none"
    elif limit >= 4:
        limit_text, margin_text = "> 4 um", f"> {margin:.2f}"
    else:
        limit_text, margin_text = f"{limit:.3f} um", f"{margin:.2f}"
    faults = []
    if share >= 0.5:
        faults.append("static")
    if failed:
        faults.append(f"{failed} transitions")
    rows.append([f"em_dcvs_{gate}_1", candidate, corner, speed, f"{level:.3f}", f"{100 * share:.1f} %",
                 limit_text, margin_text, f"{float(values['delay_light_ps']):.0f} ps",
                 f"{float(values['delay_heavy_ps']):.0f} ps", "fail: " + ", ".join(faults) if faults else "pass"])

widths = [max(len(row[index]) for row in rows + [columns]) for index in range(len(columns))]
for row in [columns] + rows:
    print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
PYTHON
echo "dcvs_sizing: ${#runs[@]} runs in $((end - start)) s, $jobs_at_once at once"
