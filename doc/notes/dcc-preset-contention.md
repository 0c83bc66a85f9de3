# verr pulled to ground while the OTA was off

## What failed
With en=0, verr should sit at the preset level (about 0.42 V) from the divider in the OTA cell. In the corrector bench it sat at 0.01 V and clkout did not toggle before enable.

## Cause
Switching off the OTA's supply header left its first-stage output floating. Leakage through the header charged it to about 0.6 V, so the second-stage NMOS stayed on and pulled verr down against the preset switch.

## Fix
Two small NMOS devices clamp the first-stage output to VSS while en=0 or verr_preset=1, so the second stage is off whenever the preset switch drives verr.
