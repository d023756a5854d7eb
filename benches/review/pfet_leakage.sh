#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."
source benches/review/run_decks.sh

[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "pfet_leakage: no sky130A under PDK_ROOT (${PDK_ROOT:-unset})"; exit 1; }
command -v ngspice > /dev/null || { echo "pfet_leakage: ngspice is not on PATH"; exit 1; }
out=build/review/pfet_leakage
jobs_at_once=3

# LIBRARIES AND CORNERS
# combined is what the sign-off header and emchar include, ngspice is the kit's binned set.
libraries=(combined ngspice)
corners=(
  "tt 1.80 25"
  "ss 1.60 100"
  "fs 1.80 100"
  "ff 1.80 100"
)

rm -rf "$out"
mkdir -p "$out"

# SCRATCH DECKS
runs=()
for library in "${libraries[@]}"; do
  for corner in "${corners[@]}"; do
    read -r process vdd temp <<< "$corner"
    run="$out/${library}_$process"
    mkdir -p "$run"
    awk -v library="$library" -v process="$process" -v vdd="$vdd" -v temp="$temp" '
      $0 == "* CORNER" { print; corner = 3; found = 1; next }
      corner == 3 { print ".lib $PDK_ROOT/sky130A/libs.tech/" library "/sky130.lib.spice " process; corner--; next }
      corner == 2 { print ".param supply=" vdd; corner--; next }
      corner == 1 { print ".temp " temp; corner--; next }
      { print }
      END { exit !found }
    ' benches/review/pfet_leakage.sp > "$run/deck.sp" ||
      { echo "pfet_leakage: no CORNER lines in the deck"; exit 1; }
    printf '%s %s %s %s\n' "$library" "$process" "$vdd" "$temp" > "$run/labels"
    runs+=("$run")
  done
done

# RUNS
start=$(date +%s)
run_decks "$jobs_at_once" "${runs[@]}"
end=$(date +%s)

# TABLES
python3 - "${runs[@]}" <<'PYTHON'
import sys

families = {"p15": "pfet_01v8 L 0.15", "p18": "pfet_01v8 L 0.18", "h15": "pfet_01v8_hvt L 0.15",
            "n15": "nfet_01v8_lvt L 0.15"}
values = {}
corners = []
missing = []
for run in sys.argv[1:]:
    library, process, vdd, temp = open(f"{run}/labels").read().split()
    corner = f"{process} {vdd} V {temp} C"
    if corner not in corners:
        corners.append(corner)
    found = 0
    for line in open(f"{run}/run.log"):
        words = line.split()
        if len(words) == 4 and words[0] == "off_pa":
            values[(words[1], words[2], corner, library)] = float(words[3])
            found += 1
    if found != 36:
        missing.append(f"{run}/run.log")

widths = ["0p42", "0p5", "0p55", "0p64", "0p7", "0p775", "0p84", "1p0", "1p26"]
columns = ["W um"]
for corner in corners:
    columns += [f"{corner.split()[0]} combined", f"{corner.split()[0]} ngspice"]
for family, title in families.items():
    rows = []
    for width in widths:
        row = [width.replace("p", ".")]
        for corner in corners:
            for library in ("combined", "ngspice"):
                value = values.get((family, width, corner, library))
                row.append("-" if value is None else f"{value:.1f}")
        rows.append(row)
    sizes = [max(len(row[index]) for row in rows + [columns]) for index in range(len(columns))]
    print(f"{title}, off current in pA ({', '.join(corners)})")
    for row in [columns] + rows:
        print("  ".join(cell.rjust(size) for cell, size in zip(row, sizes)))
    print()
print("Every figure holds gmin times the supply (1.8 pA at 1.8 V, 1.6 pA at 1.6 V).")
for log in missing:
    print(f"pfet_leakage: not every device printed a current in {log}")
sys.exit(1 if missing else 0)
PYTHON
echo "pfet_leakage: ${#runs[@]} runs in $((end - start)) s, $jobs_at_once at once"
