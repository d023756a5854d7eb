#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."
source benches/review/run_decks.sh

[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "dcvs_xor2_pfet_length: no sky130A under PDK_ROOT (${PDK_ROOT:-unset})"; exit 1; }
command -v ngspice > /dev/null || { echo "dcvs_xor2_pfet_length: ngspice is not on PATH"; exit 1; }
[ -f build/extracted/em_dcvs_xor2_1.spice ] || { echo "dcvs_xor2_pfet_length: no build/extracted/em_dcvs_xor2_1.spice"; exit 1; }
out=build/review/dcvs_xor2_pfet_length
jobs_at_once=3

# CANDIDATES AND CORNERS
# L in um of both pfet_01v8 devices, which keep W 0.42.
lengths=(0.15 0.18)
corners=(
  "tt 1.80 25"
  "ss 1.60 100"
)

rm -rf "$out"
mkdir -p "$out"

# CELL COPIES
# Only l changes on the two pfet lines. Every wire R and C is kept.
cells=()
for length in "${lengths[@]}"; do
  folder="$out/l$length"
  mkdir -p "$folder"
  awk -v gate_length="$length" '
    $6 == "sky130_fd_pr__pfet_01v8" {
      for (i = 7; i <= NF; i++) if ($i ~ /^l=/) $i = "l=" gate_length
      found++
    }
    { print }
    END { exit found != 2 }
  ' build/extracted/em_dcvs_xor2_1.spice > "$folder/cell.spice" ||
    { echo "dcvs_xor2_pfet_length: em_dcvs_xor2_1.spice has not exactly two pfet_01v8 lines"; exit 1; }
  cells+=("$folder")
done

# SCRATCH DECKS
runs=()
for folder in "${cells[@]}"; do
  for corner in "${corners[@]}"; do
    read -r process vdd temp <<< "$corner"
    run="$folder/$process"
    mkdir -p "$run"
    awk -v process="$process" -v vdd="$vdd" -v temp="$temp" '
      $0 == "* CORNER" { print; corner = 3; found++; next }
      corner == 3 { print ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice " process; corner--; next }
      corner == 2 { print ".param supply=" vdd; corner--; next }
      corner == 1 { print ".temp " temp; corner--; next }
      /^\.include .*em_dcvs_xor2_1\.spice$/ { print ".include ../cell.spice"; found++; next }
      { print }
      END { exit found != 2 }
    ' benches/review/dcvs_xor2_pfet_length.sp > "$run/deck.sp" ||
      { echo "dcvs_xor2_pfet_length: no CORNER lines or cell include in the deck"; exit 1; }
    printf '%s %s %s %s\n' "${folder##*/l}" "$process" "$vdd" "$temp" > "$run/labels"
    runs+=("$run")
  done
done

# RUNS
start=$(date +%s)
run_decks "$jobs_at_once" "${runs[@]}"
end=$(date +%s)

# TABLES
python3 - "${runs[@]}" <<'PYTHON'
import re
import sys

transitions = ["A^ B0", "Av B0", "A^ B1", "Av B1", "B^ A0", "Bv A0", "B^ A1", "Bv A1"]
states = ["AL BL", "AH BL", "AL BH", "AH BH"]


def show(title, columns, rows):
    sizes = [max(len(row[index]) for row in rows + [columns]) for index in range(len(columns))]
    print(title)
    for row in [columns] + rows:
        print("  ".join(cell.ljust(size) if index < 2 else cell.rjust(size)
                        for index, (cell, size) in enumerate(zip(row, sizes))))
    print()


delays, leakage, problems = [], [], []
for run in sys.argv[1:]:
    length, process, vdd, temp = open(f"{run}/labels").read().split()
    corner = f"{process} {vdd} V {temp} C"
    values = dict(re.findall(r"^(\w+) = (\S+)$", open(f"{run}/run.log").read(), re.M))
    times = [values.get(f"delay_ps_{k}") for k in range(1, 9)]
    leaks = [values.get(f"leak_pw_{k}") for k in range(1, 5)]
    if None in times or None in leaks or "failed_transitions" not in values:
        problems.append(f"{run}/run.log")
    row = [length, corner] + ["-" if time is None else f"{float(time):.1f}" for time in times]
    measured = [(float(time), name) for time, name in zip(times, transitions) if time is not None]
    worst = max(measured) if measured else None
    row += [f"{worst[0]:.1f}" if worst else "-", worst[1] if worst else "-",
            str(int(float(values.get("failed_transitions", "nan")))) if "failed_transitions" in values else "-"]
    delays.append(row)
    leakage.append([length, corner] + ["-" if leak is None else f"{float(leak):.2f}" for leak in leaks])

show("em_dcvs_xor2_1 delay in ps to the later of X and XN, 0.1 ns slew, 10 fF on each (^ rise, v fall)",
     ["pfet L", "corner"] + transitions + ["slowest", "at", "failed"], delays)
show("em_dcvs_xor2_1 leakage power from VPWR in pW", ["pfet L", "corner"] + states, leakage)
for log in problems:
    print(f"dcvs_xor2_pfet_length: a figure is missing from {log}")
sys.exit(1 if problems else 0)
PYTHON
echo "dcvs_xor2_pfet_length: ${#runs[@]} runs in $((end - start)) s, $jobs_at_once at once"
