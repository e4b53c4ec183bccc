#!/bin/sh
# Run the review decks in build/review and print their figures
set -e

root=$(cd "$(dirname "$0")/../.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"
PDK=ihp-sg13g2
export PDK_ROOT PDK

run_dir="$root/build/review"
mkdir -p "$run_dir"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run_dir/"
cd "$run_dir"

for deck in rx_pass rx_restorer se_branch se_fix; do
    echo "== $deck"
    ngspice -b "$root/benches/review/$deck.sp" > "$deck.log" 2>&1
    grep -E '^[a-z_0-9]+ *= |failed' "$deck.log" || true
done
