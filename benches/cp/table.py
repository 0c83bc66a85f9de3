#!/usr/bin/env python3
"""Tabulate the up and down currents that cp_dc_tb.sp echoes."""
import sys


def table(lines):
    up, down, off = {}, {}, []
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0] in ("up", "dn"):
            key = (int(fields[1]), float(fields[2]))
            (up if fields[0] == "up" else down)[key] = float(fields[3])
        elif len(fields) == 4 and fields[0] == "off":
            off.append(abs(float(fields[3])))
    if not up or up.keys() != down.keys():
        raise SystemExit("table: missing or unpaired pump currents")
    rows = []
    for key in sorted(up):
        mismatch = 200 * (up[key] - down[key]) / (up[key] + down[key])
        rows.append((*key, up[key], down[key], mismatch))
    return rows, off


def main(path):
    with open(path) as handle:
        rows, off = table(handle)
    print(f"{'code':>4} {'vctrl':>6} {'up_uA':>8} {'dn_uA':>8} {'mismatch_%':>10}")
    for code, vctrl, up, down, mismatch in rows:
        print(f"{code:4d} {vctrl:6.2f} {up:8.2f} {down:8.2f} {mismatch:10.2f}")
    worst = max(rows, key=lambda row: abs(row[4]))
    if off:
        print(f"disabled_leakage_na = {max(off):.3f}")
    print(f"worst_mismatch_pct = {worst[4]:.2f} (code {worst[0]}, vctrl {worst[1]})")


if __name__ == "__main__":
    main(sys.argv[1])
