# Ring range with junction capacitance

## What failed

Once every transistor carried its junction areas and perimeters (design review DR-28), the ring
lost most of its top-end margin. The ring bench at ss (`signoff sim signoff/revel_duty.toml ring
--corner ss`, schematic, before the unit-device rework) gave band 7 at 3.373 GHz at -40 C against
3.529 GHz without junctions, 3.8% over the 3.25 GHz row (70.3 CPU s for that temperature).

## Cause

The drains of the inverters, starve devices and band switches add about 2 fF to each stage node
of roughly 25 fF, and the ring runs at a fixed current, so the frequency falls in proportion.

## Fix

The ring was sized again with junctions and unit devices, together with the mismatch margin (note
Ring range under mismatch). The fixed load went from 7.0 fF to 3.5 fF, and the band capacitors
were set from the product rule with r = 1.19 and the trims found for r = 1.15.
