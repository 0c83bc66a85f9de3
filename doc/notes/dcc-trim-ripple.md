# Trim-clock ripple at the comparator input

## What failed
With cal=1 the comparator samples the OTA first-stage output against its mirror gate. In the trim bench at 3.25 GHz (trim clock 1.6 GHz) that difference moved by about 70 mV peak to peak within each trim-clock cycle, so near the balance point the decision depended on where in the trim-clock cycle the strobe fell.

## Cause
At half rate each detector RC sees twice the charge per cycle, and with the Miller capacitor switched out nothing filtered the first-stage output, so the detector ripple reached the comparator amplified by the first stage.

## Fix
- A fixed 30 fF capacitor from the first-stage output to VSS. In normal operation it only adds to the Miller node, far above the loop bandwidth.
- The detector capacitors went from 100 fF to 150 fF (time constant near 9 ns).

The ripple at the comparator input is now about 9 mV peak to peak, against about 200 mV per DAC step at the first-stage output near balance.
