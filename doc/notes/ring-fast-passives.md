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
That ring tuned by 37.1% at worst in this case.

## Crossings of the capacitor bank

The ring with the capacitor bank and minimum-length inverters was run at the same crossings with
the ring bench (schematic, two control voltages per band):

    python3 benches/ring/ring_bench.py --corner ss --set rfactor=0.8 --set cfactor=0.8
    python3 benches/ring/ring_bench.py --corner ff --set vdd=0.665 --set temp=125
    python3 benches/ring/ring_bench.py --corner ff --set rfactor=1.2 --set cfactor=1.2

| Crossing | Band 0 low (GHz) | Band 7 high (GHz) | Least overlap | Least tuning | CPU (s) |
|---|---|---|---|---|---|
| ss, 125 C, rfactor and cfactor 0.8 | 1.814 | 5.800 | 21.0% | 38.6% | 50.3 |
| ff, 125 C, 0.665 V | 1.848 | 6.069 | 32.6% | 47.5% | 47.4 |
| ff, -40 C, rfactor and cfactor 1.2 | 0.732 | 3.901 | 62.6% | 85.9% | 132.1 |

Every crossing covers 2.0 to 3.25 GHz with more than 5% overlap, and the least tuning (ss with
fast passives) stays above 35%.
