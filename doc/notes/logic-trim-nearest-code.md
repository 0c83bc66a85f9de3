# Trim loading one code off a balanced part

## What failed
Each SAR pass tried only even DAC codes and the module loaded c1 + c2 + 1, so a part whose two passes agreed could only load an odd code. A part balanced at 16.0 loaded 15 or 17 on the sign of a few millivolts, and the dcc bench loaded 15 at 3.25 GHz at tt, ss and ff where 16 leaves less error (design review DR-20, note "Trim one code from the better code at 3.25 GHz"). The first trial of pass 1 also decided "down" at every corner, because stage1 had not been reset since the rise of cal.

## Cause
Two 4-bit passes whose thresholds sit on the same grid give 15 distinct thresholds, two codes apart, and the load is the middle of the interval they leave. Moving both passes to odd codes only moves the fault to the other parity (a part balanced at 17.0 loads 16 or 18, and c1 = c2 = 15 wraps to 0).

## Fix
- trim_half adds half a DAC step during trim. Pass 1 tries 2c + 0.5 and pass 2 tries 2c - 0.5, so the two grids interleave into every half code. Pass 1 tries DAC 0.5 as well when its SAR ends on code 0, which gives the 31st threshold.
- The load counts the thresholds under the two balances, c1 + c2 plus one when pass 1's balance lies above 0.5. It is 0 to 31 and never wraps.
- One discarded strobe at the start of pass 1 fires the OTA's one-shot before the first decision.
- The end rule of design review DR-18 on the new grid: a pass that ends on code 15 compares at DAC 31.5 and one that ends on code 0 at DAC 0, and fails only when its balance lies beyond. At the bottom this fails a balance between -0.5 and 0, because the DAC cannot reach below 0.

The load is the nearest code when the two passes' balances agree, and for any trim clock error or comparator offset a balance on a code loads that code. With an unknown difference between the passes, two 4-bit passes place the balance only within a 2-code interval. Where that difference is near half a code (mod 1) the loads keep one parity, and the residual can approach one code.

## Figures
The model's Monte Carlo (`python3 -m revel.trim --params tests/cases/params_C.json`, 10,000 samples, seed 1, DAC step from the parameter file, untrimmed sigma 0.95%) gives the worst residual below. The trim clock error is ±0.8% in turn. The offset is the comparator's, one sigma, referred to duty.

| Corner (step) | No clock error, no offset | Clock error 0.8% | Clock error 0.8%, offset 0.65% |
|---|---|---|---|
| tt (0.546%) | 0.27% | 0.53% | 0.54% |
| ss (0.394%) | 0.20% | 0.21% | 0.39% |
| ff (0.722%) | 0.36% | 0.44% | 0.72% |

No sample missed at 0.95% sigma. At 2% sigma and 0.8% clock error 1.6% of the ss samples end with an end compare (0.7% fail), 0.06% at tt and none at ff. At tt the clock error of 0.8% is 1.47 codes, near the half-code point, so the tt figure is the worst of the three. At ff a code is 0.72%, so any residual within one code can exceed the 0.4% quantisation line of the duty budget. The transistor benches have not been run with the new rule.
