# Charge pump matching under device mismatch

## What failed
With a 15 mV threshold sigma on every device, the up and down currents of the first pump differed by 67% sigma at code 7 (30 fixed seeds at tt, mid vctrl). Every current-setting device was one wide instance. The models take delvtrand per instance, whatever the fin count, so a 48-fin sink carried the full 15 mV. The sink and source also ran near weak inversion (gm/I near 20 /V at l=60n), where 15 mV moves a current by about 30%.

## Fix
Every current-setting device is now a row of repeated unit instances, so the offsets of the units average:

| Group | Units | Unit device |
|---|---|---|
| Reference diode | 4 | pmos_lvt, l=100n, nfin=1 |
| Code legs | 1, 2, 4, 8 | pmos_lvt, l=100n, nfin=1 |
| Sink diode, sink, replica sink | 16 each | nmos_lvt, l=100n, nfin=1 |
| Up source, replica source | 16 each | pmos_slvt, l=100n, nfin=2 |
| Replica amplifier pair and load | 4 + 4, 2 + 2 | nmos_slvt and pmos_slvt, l=60n, nfin=2 |
| Reference amplifier pair and load | 4 + 4, 2 + 2 | pmos_lvt and nmos_lvt, l=60n, nfin=1 |

The longer channel lowers gm/I to about 16 /V for the sink units at tt. The replica is now full size rather than a quarter, so the sink and its replica average over the same number of units. The up/down balance depends on the sink against the replica sink and the source against the replica source, so this cuts the spread of each ratio by about a third against a quarter-size replica of the same unit count.

## Result
A 30-seed check like the first (code 7, vctrl 0.35 V, tt, but with every pump transistor given its own delvtrand, seeds 101 to 130) now gives an up/down difference of 16.3% sigma (mean -3.3%), against 67% before. It was a design run of `benches/cp/currents.py` on netlists from `benches/spur/spur.py`'s `with_mismatch`, and it is not part of CI.

The spur_mismatch bench covers the spur itself: ten fixed seeds at tt, every transistor of the detector, pump and preset driver with its own delvtrand, N = 13, band 6, cp_code 11 (`signoff sim signoff/revel_duty.toml spur_mismatch`, schematic, 254 CPU seconds):

| Figure | Worst of ten seeds | Nominal |
|---|---|---|
| Reference spur | -79.1 dBc | -83.1 dBc |
| Static phase offset | 14.6 ps | 4.4 ps |

## Open point
The pump current itself still spreads by 19% sigma at code 7 in the 30-seed run (10.7 uA mean, 6.4 to 14.5 uA), made before the pump's output header and sink footer were added. The present pump's spread is measured in the model bench at every corner (14 to 21% sigma, note "Charge pump up/down matching"), and with the current at plus and minus three sigma the loop bandwidth leaves 5 to 16 MHz. Three sizing attempts recorded in that note did not bring it inside, so it stays listed in `signoff/pending` (cp_current_spread).
