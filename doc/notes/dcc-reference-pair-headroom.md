# Detector reference amplifier out of saturation at ss

## What failed
With a PMOS input pair at VDD/4 and an NMOS mirror load, the reference held vset 15 mV above vref at ss (0.665 V, 125 C), so the detector current was 9% high.

## Cause
At 125 C the replica needs pbias near 0.33 V, only 0.11 V below the pair's tail, while the pair's saturation voltage was 0.19 V. The output side of the pair ran in its linear region and the loop gain collapsed.

## Fix
The pair is NMOS slvt at 0.55 VDD with a PMOS mirror load and one bias unit as its tail, 8 units a side to lower its gate-source voltage. vset now sits within 0.6 mV of vref at ss and within 2.2 mV at ff, and the pair and tail keep at least 23 mV of margin at every corner in the note Detector current reference.
