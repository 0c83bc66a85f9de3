#!/bin/sh
# Run alter_range.sp at one corner from the corrector's own run folder
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:-tt}
folder="$root/build/run/dcc/alter_$corner"
mkdir -p "$folder"
printf 'set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n' > "$folder/.spiceinit"
python3 "$root/tools/header.py" "$corner" > "$folder/header.spice"
sed "s#ROOT#$root#" "$root/benches/dcc/alter_range.sp" > "$folder/alter_range.sp"
cd "$folder"
ngspice -b alter_range.sp > alter_range.log 2>&1
grep "^alter period" alter_range.log
