# verr preset too slow to help

## What failed
A preset of six refclk cycles (24 ns) left verr near 0.28 V instead of the preset level of 0.42 V, so the loop started from the far end of the duty-alter's window after each trim.

## Cause
The preset level came from an 80k/120k divider (48 kOhm) through a 2-fin NMOS switch, and while the preset is asserted the first stage is clamped to VSS, so the switch must also charge the whole Miller capacitor. The time constant was near 100 ns.

## Fix
A 6k/9k divider (3.6 kOhm, 47 uA while the IP runs) and a 16-fin pass gate. In the corrector bench verr now reaches 0.38 to 0.40 V within the 24 ns preset.
