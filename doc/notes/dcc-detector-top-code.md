# Detector sources out of saturation at the top trim code

## What failed
Probed at code 31, with the output held at that code's level plus 20 mV of ripple, the detector sources were out of saturation by 83 mV at tt and 231 mV at ss (0.665 V, 125 C, passives x1.2). The first sizing with the new reference (R5 100 kOhm at an output near 0.46 VDD, R4 22 kOhm, 2-fin switches) was still short by 56 mV at tt and 79 mV at ss.

## Cause
The DAC moves the source current by about a third from code 16 to code 31, so the output at the top code sits about 1.3 times its mid-code level. With the output near 0.46 VDD, 130 to 170 mV across R4 and a 2-fin switch that dropped 47 mV, nothing was left for the source.

## Fix
The output at 50% duty is now near 0.36 VDD, R4 is 20 kOhm (about 100 mV) and the steering and dump switches have 4 fins. The sources keep 55 mV of margin at ss and 98 mV at ss, -40 C.
