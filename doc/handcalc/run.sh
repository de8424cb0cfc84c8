#!/usr/bin/env bash
# Runs unit_op.sp at a list of corners, each in its own folder under build/handcalc.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
out="${1:-build/handcalc}"
kit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2"

# name process vdd temp
while read -r name process vdd temp; do
  dir="$out/$name"
  mkdir -p "$dir"
  cp "$kit/libs.tech/ngspice/.spiceinit" "$dir/"
  sed -e "s/mos_tt/mos_$process/" -e "s/^\.temp 27/.temp $temp/" -e "s/vdd=1.2/vdd=$vdd/" \
    "$here/unit_op.sp" > "$dir/unit_op.sp"
  (cd "$dir" && PDK=ihp-sg13g2 ngspice -b unit_op.sp > run.txt 2>&1)
  grep -q "rout_hand_mohm" "$dir/run.txt" || { echo "$name: ngspice printed no figures"; exit 1; }
  printf '%-8s %s\n' "$name" "$(grep -E '^(x_mv|m1_margin_mv|m2_margin_mv|m1_gm_over_id|ro1_mohm|ro2_mohm|gain2|rout_hand_mohm) ' "$dir/run.txt" | awk '{printf "%s=%.4g ", $1, $3}')"
done <<'CORNERS'
tt      tt 1.2  27
slow    ss 1.08 125
fast    ff 1.32 -40
ss_cold ss 1.08 -40
ff_hot  ff 1.08 125
sf      sf 1.2  27
fs      fs 1.2  27
CORNERS
