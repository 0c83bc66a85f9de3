#!/bin/sh
# Usage: benches/bias/run.sh CORNER [name=value ...]
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
bench=$(basename "$(cd "$(dirname "$0")" && pwd)")
corner=${1:-tt}
[ $# -gt 0 ] && shift
tag=$(echo "$corner $*" | tr ' =' '_-' | sed 's/_$//')
run="$root/build/run/${RUN_NAME:-pump}/${bench}_$tag"
mkdir -p "$run"
printf 'set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n' > "$run/.spiceinit"
python3 "$root/tools/header.py" "$corner" "$@" > "$run/header.spice"

cd "$root"
CELLS=${CELLS:-xschem/bias.sch}
python3 tools/netlist.py $CELLS > /dev/null
: > "$run/cells.spice"
for cell in $CELLS; do
    cat "build/netlist/$(basename "$cell" .sch).spice" >> "$run/cells.spice"
done

cd "$run"
for deck in "$root"/benches/$bench/*.sp; do
    name=$(basename "$deck" .sp)
    cp "$deck" .
    ngspice -b "$name.sp" > "$name.log" 2>&1
    grep -q "CPU time since last call\|Total analysis time\|elapsed" "$name.log" || true
    grep -E "^[a-z_0-9]+ *= " "$name.log" | sed "s/^/$name: /"
    grep -iE "error|abort|singular|timestep too small" "$name.log" | head -5 || true
done
