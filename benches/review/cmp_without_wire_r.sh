#!/usr/bin/env bash
# The comparison benches at tt with our cells' wire resistors shorted (each Rw set to 1 mOhm),
# to size what the kit's extraction without resistance is worth to the kit's side.
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)

[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "cmp_without_wire_r: no sky130A under PDK_ROOT (${PDK_ROOT:-unset})"; exit 1; }
out=build/review/cmp_without_wire_r
rm -rf "$out"
mkdir -p "$out"
printf '.lib %s tt\n.temp 25\n.param vdd=1.8\n' "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" > "$out/header.spice"

benches=(
  "em_inv_1 sky130_fd_sc_hd__inv_1"
  "em_dcvs_xor2_1 sky130_fd_sc_hd__xor2_1"
  "em_dcvs_mux2_1 sky130_fd_sc_hd__mux2_1"
)
printf '%-16s %-8s %10s %10s %12s\n' cell wires ours_ps kit_ps delay_ratio
for bench in "${benches[@]}"; do
  read -r cell kit <<< "$bench"
  [ -f "build/extracted/$cell.spice" ] || { echo "cmp_without_wire_r: no build/extracted/$cell.spice (run make lib)"; exit 1; }
  signoff extract signoff/emcasc.toml "$kit" --to "$out/kit" --out "$out/kit_log" -j 1 > "$out/$kit.log" 2>&1 ||
    { echo "cmp_without_wire_r: signoff extract failed for $kit"; exit 1; }
  cp "build/extracted/$cell.spice" "$out/${cell}_rc.spice"
  awk '$1 ~ /^Rw/ { $4 = "1e-3" } { print }' "build/extracted/$cell.spice" > "$out/${cell}_c.spice"
  for wires in rc c; do
    mkdir -p "$out/${cell}_$wires"
    SIGNOFF_DIR="$root/$out/${cell}_$wires" SIGNOFF_HEADER="$out/header.spice" SIGNOFF_NETLIST="$out/${cell}_$wires.spice" \
      SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
      python3 benches/cmp.py "$cell" "$kit" --kit-netlist "$out/kit/$kit.spice" > "$out/${cell}_$wires/figures.txt" ||
      { echo "cmp_without_wire_r: cmp.py failed for $cell with $wires"; exit 1; }
    awk -v cell="$cell" -v wires="$wires" '
      $1 == "ours_delay_ps" { ours = $3 } $1 == "kit_delay_ps" { kit = $3 } $1 == "delay_ratio" { ratio = $3 }
      END { printf "%-16s %-8s %10s %10s %12s\n", cell, wires, ours, kit, ratio }' "$out/${cell}_$wires/figures.txt"
  done
done
