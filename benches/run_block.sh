#!/bin/sh
# Usage: benches/run_block.sh BENCH_DIR CORNER [name=value ...]; DECKS="deck.sp ..." picks decks.
# BENCH_DIR/cells lists the schematics that its decks need.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
bench=$(basename "$1")
[ -f "$root/benches/$bench/cells" ] || { echo "run_block: benches/$bench/cells is missing" >&2; exit 1; }
shift
corner=${1:-tt}
[ $# -gt 0 ] && shift
tag=$(echo "$corner $*" | tr ' =' '_-' | sed 's/_$//')
run="$root/build/run/${RUN_NAME:-blocks}/${bench}_$tag"
mkdir -p "$run"
printf 'set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n' > "$run/.spiceinit"
python3 "$root/tools/header.py" "$corner" "$@" > "$run/header.spice"

# NETLISTS
cd "$root"
cells=$(cat "benches/$bench/cells")
python3 tools/netlist.py $cells > /dev/null
: > "$run/cells.spice"
for cell in $cells; do
    cat "build/netlist/$(basename "$cell" .sch).spice" >> "$run/cells.spice"
done

# DECKS
cd "$run"
for deck in $(cd "$root/benches/$bench" && ls ${DECKS:-*.sp}); do
    name=$(basename "$deck" .sp)
    cp "$root/benches/$bench/$deck" .
    ngspice -b "$name.sp" > "$name.log" 2>&1 || echo "$name: ngspice exit status $?"
    grep -q "Total analysis time" "$name.log" || echo "$name: run did not complete"
    grep -E "^[a-z_0-9]+ *= " "$name.log" | sed "s/^/$name: /" || true
    if [ -x "$root/benches/$bench/$name.post" ]; then
        "$root/benches/$bench/$name.post" "$run" | sed "s/^/$name: /"
    fi
    grep -iE "error|abort|singular|timestep too small" "$name.log" | head -5 | sed "s/^/$name: /" || true
done
