#!/usr/bin/env bash
# em_dcvs_xor2_1 variants through benches/cmp.py at tt, against the kit's xor2_1: wider
# cross-coupled pfets, nfets of twice the width (two fingers' worth, past what the template's
# single strip holds), and em_inv_1 on each output so that the DCVS nodes carry no load.
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)

[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "dcvs_xor2_leads: no sky130A under PDK_ROOT (${PDK_ROOT:-unset})"; exit 1; }
for netlist in build/extracted/em_dcvs_xor2_1.spice build/extracted/em_inv_1.spice; do
  [ -f "$netlist" ] || { echo "dcvs_xor2_leads: no $netlist (run make lib)"; exit 1; }
done
out=build/review/dcvs_xor2_leads
kit=sky130_fd_sc_hd__xor2_1
rm -rf "$out"
mkdir -p "$out"

# HEADER
# The models and supply that signoff's tt header gives, from the combined library.
printf '.lib %s tt\n.temp 25\n.param vdd=1.8\n' "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" > "$out/header.spice"

signoff extract signoff/emcasc.toml "$kit" --to "$out/kit" --out "$out/kit_log" -j 1 > "$out/kit_extract.log" 2>&1 ||
  { echo "dcvs_xor2_leads: signoff extract failed for $kit"; exit 1; }

# VARIANTS
for width in 0.42 0.55 0.775; do
  sed -E "/sky130_fd_pr__pfet_01v8 /s/w=0\.42/w=$width/" build/extracted/em_dcvs_xor2_1.spice > "$out/pfet_$width.spice"
  [ "$(grep -c "w=$width" "$out/pfet_$width.spice")" -eq 2 ] || { echo "dcvs_xor2_leads: not two pfets at W $width"; exit 1; }
done
sed -E "/sky130_fd_pr__nfet_01v8_lvt/s/w=0\.57/w=1.14/" build/extracted/em_dcvs_xor2_1.spice > "$out/nfet_1.14.spice"
[ "$(grep -c "w=1.14" "$out/nfet_1.14.spice")" -eq 6 ] || { echo "dcvs_xor2_leads: not six nfets at W 1.14"; exit 1; }
{
  sed 's/em_dcvs_xor2_1/dcvs_xor2_core/g' build/extracted/em_dcvs_xor2_1.spice
  cat build/extracted/em_inv_1.spice
  printf '%s\n' ".subckt em_dcvs_xor2_1 A AN B BN VGND VNB VPB VPWR X XN" \
    "xcore A AN B BN VGND VNB VPB VPWR inner_x inner_xn dcvs_xor2_core" \
    "xbuffer_x inner_xn VGND VNB VPB VPWR X em_inv_1" \
    "xbuffer_xn inner_x VGND VNB VPB VPWR XN em_inv_1" ".ends"
} > "$out/buffered.spice"

# RUNS
printf '%-12s %10s %10s %12s %12s\n' variant ours_ps kit_ps delay_ratio energy_ratio
for variant in pfet_0.42 pfet_0.55 pfet_0.775 nfet_1.14 buffered; do
  mkdir -p "$out/$variant"
  SIGNOFF_DIR="$root/$out/$variant" SIGNOFF_HEADER="$out/header.spice" SIGNOFF_NETLIST="$out/$variant.spice" \
    SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
    python3 benches/cmp.py em_dcvs_xor2_1 "$kit" --kit-netlist "$out/kit/$kit.spice" > "$out/$variant/figures.txt" ||
    { echo "dcvs_xor2_leads: cmp.py failed for $variant"; exit 1; }
  awk -v variant="$variant" '
    $1 == "ours_delay_ps" { ours = $3 } $1 == "kit_delay_ps" { kit = $3 }
    $1 == "delay_ratio" { delay = $3 } $1 == "energy_ratio" { energy = $3 }
    END { printf "%-12s %10s %10s %12s %12s\n", variant, ours, kit, delay, energy }' "$out/$variant/figures.txt"
done
