# Ring tuning with fast passives on slow transistors

## What failed

At ss and 125 C with rfactor and cfactor both at 0.8, band 7 tuned by only 33% over the vctrl
window, against the 35% that the loop needs. The nine standard cases all tuned by 38% or more.

## Cause

The smaller resistors raise the V-to-I current by about 25%. The vctrl device then runs at a
higher gate voltage, which compresses its share, and with the band2 leg on the stages were
close to being limited by their inverters (96 and 120 fins) rather than by the starve devices.

## Fix

The inverters went to 128 and 160 fins. The fixed node capacitor went from 12 fF to 8 fF to keep
the range, and the band2 leg from 56 to 52 fins to keep the band3 to band4 step near the others.
The case now tunes by 37.1% at worst. We keep it as a run of the ring bench:

    python3 benches/ring/run_ring.py ss temp=125 rfactor=0.8 cfactor=0.8

The other crossings we ran pass as well: ff at 125 C and 0.665 V (least overlap 12.6%) and ff at
-40 C with rfactor and cfactor at 1.2 (band 0 starts at 0.84 GHz).
