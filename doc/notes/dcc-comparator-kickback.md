# Comparator kickback on the OTA mirror node

## What failed
In the trim bench with swap=1 and code 16, the comparator returned 0 although the OTA first-stage output sat 68 mV above the mirror gate. A standalone run of the comparator with DC inputs at the same common mode resolved 10 mV either way.

## Cause
The strobe kicked the mirror node up by about 110 mV within 20 ps, past the first-stage output. That node had 30 fF for ripple filtering, while the mirror node had only its device and wire capacitance, so the kick was almost all differential.

## Fix
A 30 fF capacitor from the mirror node to VSS matches the one on the first-stage output, so the kick is common mode. The same case now gives cmp_out 1 at +54 mV. The mirror pole stays near 270 MHz, far above the loop bandwidth.
