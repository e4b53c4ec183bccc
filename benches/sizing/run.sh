#!/bin/sh
# Run the sizing decks in build/sizing and print their figures
set -e

root=$(cd "$(dirname "$0")/../.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"
PDK=ihp-sg13g2
export PDK_ROOT PDK

run_dir="$root/build/sizing"
mkdir -p "$run_dir"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run_dir/"
cd "$run_dir"

# A deck with a "* processes: tt ss ..." line is run once per process, with the section of its
# cornerMOS .lib line swapped, because .lib cannot be changed from a .control loop.
runs=""
for deck in "$root"/benches/sizing/*.sp; do
    [ -e "$deck" ] || continue
    name=$(basename "$deck" .sp)
    processes=$(sed -n 's/^\* *processes: *//p' "$deck" | head -1)
    if [ -z "$processes" ]; then
        cp "$deck" "$name.sp"
        runs="$runs $name"
        continue
    fi
    for process in $processes; do
        sed "/^\.lib.*cornerMOS/s/mos_[a-z]*/mos_$process/" "$deck" > "${name}_$process.sp"
        runs="$runs ${name}_$process"
    done
done

# every run in parallel, figures printed in order
for run in $runs; do
    ngspice -b "$run.sp" > "$run.log" 2>&1 &
done
wait

for run in $runs; do
    echo "== $run"
    grep -E '^[A-Za-z_0-9]+ = [^ ]+$|failed|[Ee]rror' "$run.log" || true
done
