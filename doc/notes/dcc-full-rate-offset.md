# Residual duty error after trim

## What failed
In the first dcc bench runs at tt, with no mismatch, the trim ended below mid-code and the output then settled above 50% at input duty 35%:

| f_out | Pass codes | Final code | clkout duty at 35% input, 92 ns after trim |
|---|---|---|---|
| 2.0 GHz | 7 + 8 | 15 | 50.94% |
| 3.25 GHz | 7 + 7 | 14 | 51.89%, still rising by about 0.3% over the last 15 ns |

The 3.25 GHz figure is outside the specification's 51.5%. One code moves the output by about 0.54% at tt.

## Cause
Two parts, of which only the first is confirmed.
- The trim result is truncated. Each pass finds the largest pass code c whose DAC code 2c still asks to go up, so the balance lies anywhere in [2c, 2c + 2) and the pass sits one DAC code low on average. The loaded code c1 + c2 is the mean of two such DAC codes and keeps the same bias. In the 3.25 GHz run stage1 ended 305 mV above the mirror gate at code 14 and 36 mV below it at code 16 in the swapped pass, so the balance at half rate lay near 15.8, and the module loaded 14.
- The rest of the error grows with f_out (about +1.3% at 3.25 GHz and +0.4% at 2.0 GHz once the truncation is taken out), which points at charge or delay lost at each clock edge that the half-rate trim clock sees only half as often. The detector output capacitors are 33 fF, so the steering switches' charge injection and the drain charge that each switch takes from its RC weigh about 4.5 times more than with the first-cut 150 fF. No run has yet separated these.

## Fix
- The truncation is removed. The trim module now loads c1 + c2 + 1, the middle of the interval that the two passes leave, and its Icarus self-check and the logic bench expect that code (the logic bench now holds the trim to within one DAC code of the ideal balance). No dcc bench run has been made since this change, so the tt figures above still show the truncated codes.
- The part that grows with f_out is open. The rows duty_low and duty_high stay in signoff/pending with these figures.

## Rerun
With the centred result, the 5 MOhm LSB and the faster OTA (dcc-loop-slew.md, dcc-preset-release.md), the dcc bench at tt loaded code 16 at both frequencies (passes 7 and 8) and settled within 0.07% of 50% at every input duty (build/signoff-dcc-tt-2g0-a4 and -3g25-a4). An earlier run at 3.25 GHz with the same trim module (build/signoff-dcc-tt-3g25-a2) decided the first trial of the swapped pass the other way, loaded code 15 and settled at 50.45 to 50.53%. That trial sits at the balance point, where the comparator sees only a few tens of mV, so either code can come out. At 0.55% a code both results are inside the specification's 48.5 to 51.5%. No growth with f_out beyond half a code is left at tt.
