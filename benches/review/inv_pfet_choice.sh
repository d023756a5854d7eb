#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."
source benches/review/run_decks.sh

[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "inv_pfet_choice: no sky130A under PDK_ROOT (${PDK_ROOT:-unset})"; exit 1; }
command -v ngspice > /dev/null || { echo "inv_pfet_choice: ngspice is not on PATH"; exit 1; }
command -v signoff > /dev/null || { echo "inv_pfet_choice: signoff is not on PATH"; exit 1; }
[ -f build/extracted/em_inv_1.spice ] || { echo "inv_pfet_choice: no build/extracted/em_inv_1.spice"; exit 1; }
out=build/review/inv_pfet_choice
jobs_at_once=3
kit=sky130_fd_sc_hd__inv_1

# CANDIDATES
# pfet W and L in um. The nfet stays nfet_01v8_lvt W 0.54 L 0.15.
candidates=(
  "0.42 0.15"
  "0.55 0.15"
  "0.64 0.15"
  "0.775 0.15"
  "0.55 0.18"
  "0.64 0.18"
  "0.775 0.18"
)

# CORNERS
# Name, vdd, temperature and whether the transient runs as well as the leakage.
corners=(
  "tt 1.80 25 1"
  "ss 1.60 100 1"
  "fs 1.80 100 0"
  "ff 1.80 100 0"
)

rm -rf "$out"
mkdir -p "$out"

# KIT CELL
start=$(date +%s)
signoff extract signoff/emcasc.toml "$kit" --to "$out/kit" --out "$out/kit_log" -j 1 > "$out/kit_extract.log" 2>&1 ||
  { echo "inv_pfet_choice: signoff extract failed for $kit (log: $out/kit_extract.log)"; exit 1; }
[ -f "$out/kit/$kit.spice" ] || { echo "inv_pfet_choice: signoff extract wrote no $out/kit/$kit.spice"; exit 1; }

# CELL COPIES
# Only the pfet line changes. ad and as scale with W, and pd and ps move by twice the change
# in W, so the diffusion keeps its length. Every wire R and C is kept.
cells=()
for candidate in "${candidates[@]}"; do
  read -r width length <<< "$candidate"
  folder="$out/em_inv_1_w${width}_l${length}"
  mkdir -p "$folder"
  awk -v width="$width" -v gate_length="$length" '
    $6 == "sky130_fd_pr__pfet_01v8" {
      for (i = 7; i <= NF; i++) { split($i, pair, "="); old[pair[1]] = pair[2] }
      for (i = 7; i <= NF; i++) {
        split($i, pair, "=")
        if (pair[1] == "ad" || pair[1] == "as") $i = pair[1] "=" sprintf("%.6g", pair[2] * width / old["w"])
        else if (pair[1] == "pd" || pair[1] == "ps") $i = pair[1] "=" sprintf("%.6g", pair[2] + 2 * (width - old["w"]))
        else if (pair[1] == "w") $i = "w=" width
        else if (pair[1] == "l") $i = "l=" gate_length
      }
      found++
    }
    { print }
    END { exit found != 1 }
  ' build/extracted/em_inv_1.spice > "$folder/cell.spice" ||
    { echo "inv_pfet_choice: em_inv_1.spice has not exactly one pfet_01v8 line"; exit 1; }
  printf 'em_inv_1 %s %s\n' "$width" "$length" > "$folder/labels"
  cells+=("$folder")
done
folder="$out/kit_inv_1"
mkdir -p "$folder"
cp "$out/kit/$kit.spice" "$folder/cell.spice"
read -r width length <<< "$(awk '$6 == "sky130_fd_pr__pfet_01v8_hvt" {
  for (i = 7; i <= NF; i++) { split($i, pair, "="); value[pair[1]] = pair[2] }
  print value["w"], value["l"] }' "$folder/cell.spice")"
printf '%s %s %s\n' "$kit" "${width:-?}" "${length:-?}" > "$folder/labels"
cells+=("$folder")

# SCRATCH DECKS
# The cell include points at the folder's copy, and the kit's instances take its name.
runs=()
for folder in "${cells[@]}"; do
  read -r cell _ <<< "$(cat "$folder/labels")"
  for corner in "${corners[@]}"; do
    read -r process vdd temp transient <<< "$corner"
    run="$folder/$process"
    mkdir -p "$run"
    awk -v process="$process" -v vdd="$vdd" -v temp="$temp" -v transient="$transient" -v cell="$cell" '
      $0 == "* CORNER" { print; corner = 4; found++; next }
      corner == 4 { print ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice " process; corner--; next }
      corner == 3 { print ".param supply=" vdd; corner--; next }
      corner == 2 { print ".temp " temp; corner--; next }
      corner == 1 { print ".param transient=" transient; corner--; next }
      /^\.include .*em_inv_1\.spice$/ { print ".include ../cell.spice"; found++; next }
      /^X/ { sub(/ em_inv_1$/, " " cell) }
      { print }
      END { exit found != 2 }
    ' benches/review/inv_pfet_choice.sp > "$run/deck.sp" ||
      { echo "inv_pfet_choice: no CORNER lines or cell include in the deck"; exit 1; }
    printf '%s %s %s %s\n' "$process" "$vdd" "$temp" "$transient" > "$run/labels"
    runs+=("$run")
  done
done

# RUNS
run_decks "$jobs_at_once" "${runs[@]}"
end=$(date +%s)

# TABLES
python3 - "${cells[@]}" <<'PYTHON'
import re
import sys


def show(title, columns, rows):
    sizes = [max(len(row[index]) for row in rows + [columns]) for index in range(len(columns))]
    print(title)
    for row in [columns] + rows:
        print("  ".join(cell.ljust(size) if index < 3 else cell.rjust(size)
                        for index, (cell, size) in enumerate(zip(row, sizes))))
    print()


def number(values, key, form):
    return form.format(float(values[key])) if key in values else "-"


timing, leakage, problems = [], [], []
timing_corners, leakage_corners = [], []
for folder in sys.argv[1:]:
    cell, width, length = open(f"{folder}/labels").read().split()
    timing_row, leakage_row = [cell, width, length], [cell, width, length]
    for process in ("tt", "ss", "fs", "ff"):
        _, vdd, temp, transient = open(f"{folder}/{process}/labels").read().split()
        corner = f"{process} {vdd} V {temp} C"
        values = dict(re.findall(r"^(\w+) = (\S+)$", open(f"{folder}/{process}/run.log").read(), re.M))
        needed = ["leak_high_pw", "leak_low_pw"] + (["rise_ps", "fall_ps", "input_ff"] if transient == "1" else [])
        if any(key not in values for key in needed):
            problems.append(f"{folder}/{process}/run.log")
        if transient == "1":
            if corner not in timing_corners:
                timing_corners.append(corner)
            timing_row += [number(values, "rise_ps", "{:.1f}"), number(values, "fall_ps", "{:.1f}"),
                           number(values, "input_ff", "{:.3f}")]
        if corner not in leakage_corners:
            leakage_corners.append(corner)
        leakage_row += [number(values, "leak_high_pw", "{:.1f}"), number(values, "leak_low_pw", "{:.1f}")]
    timing.append(timing_row)
    leakage.append(leakage_row)

columns = ["cell", "pfet W", "pfet L"]
for corner in timing_corners:
    name = corner.split()[0]
    columns += [f"{name} rise ps", f"{name} fall ps", f"{name} C(A) fF"]
show(f"Delay from A to Y, 0.1 ns slew, 10 fF ({', '.join(timing_corners)})", columns, timing)

columns = ["cell", "pfet W", "pfet L"]
for corner in leakage_corners:
    name = corner.split()[0]
    columns += [f"{name} A high", f"{name} A low"]
show(f"Leakage power from VPWR in pW ({', '.join(leakage_corners)})", columns, leakage)
for log in problems:
    print(f"inv_pfet_choice: a figure is missing from {log}")
sys.exit(1 if problems else 0)
PYTHON
echo "inv_pfet_choice: ${#runs[@]} runs and one extraction in $((end - start)) s, $jobs_at_once at once"
