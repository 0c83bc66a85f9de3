# Corrector too slow after an input duty step

## What failed
The first dcc bench runs with the mended trim and the 5 MOhm LSB (tt, `signoff sim` into build/signoff-dcc-tt-2g0-a1 and -3g25-a1, 1.5 pF Miller capacitor) trimmed to codes 16 and 15, and the 35% phase settled at 50.00% (2.0 GHz) and 50.53% (3.25 GHz). The 50% and 65% phases, each entered by a step of 15% in input duty, were still moving when they ended:

| f_out | Phase | clkout at the end | Change over the last 15 ns |
|---|---|---|---|
| 2.0 GHz | 50%, 64 ns | 48.47% | +0.89% |
| 2.0 GHz | 65%, 64 ns | 48.72% | +2.23% |
| 3.25 GHz | 50%, 64 ns | 49.49% | +0.90% |
| 3.25 GHz | 65%, 64 ns | 50.08% | +0.91% |

The untrimmed phase (50% from the verr preset) was still moving too (+0.34% and +0.63%). The bench printed duty_low as missed at 2.0 GHz and both duty rows as met at 3.25 GHz, but none of these figures is a result.

## Cause
After each step verr must move by about 80 mV. The first stage slews: stage1 sat 60 to 110 mV above the mirror gate while verr ran at about 2.5 mV/ns, which puts the current into the Miller capacitor near 4 uA. The slewing took 30 to 40 ns, and the small-signal tail that followed decayed with a time constant of 15 to 20 ns.

## Fix
- The Miller capacitor is 0.75 pF. The zero-nulling resistor stays at 10 kOhm.
- The bench now judges every phase. It compares the duty of the last two 10 ns windows before the phase ends and fails the run when they differ by more than 0.15% (`SETTLED_PCT` in benches/dcc/corrector.py), after printing every figure that came from a settled phase.

Design runs at tt and 3.25 GHz with the trim held at code 16 (35%, 50% and 65% input for 60, 50 and 50 ns, the first from a verr preset, 486 to 496 CPU s each) gave these settling times to within 0.1% of the final duty:

| Miller capacitor | 35% from the preset | 50% after the step | 65% after the step |
|---|---|---|---|
| 0.5 pF | not settled in 36 ns (overshoot to 55.7%, then 49.3%) | about 24 ns | about 24 ns |
| 0.75 pF | about 21 ns | about 45 ns | about 27 ns |

With 0.5 pF the loop rang at 35% input, where the duty-alter's gain is highest, so 0.75 pF was chosen. In both runs the preset release at 35% input let verr overshoot the top of the window, and clkout stopped toggling for a few ns. The preset then switched the OTA supply off, so the first stage restarted from VSS (mended since, dcc-preset-release.md).

## Result
With 0.75 pF the dcc bench at tt (build/signoff-dcc-tt-2g0-a2 and -3g25-a2, 72 ns for the 35% and 50% phases and 60 ns for the 65% phase) settled the 50% and 65% phases within the 0.15% rule at both frequencies:

| f_out | Final code | 50% input | 65% input |
|---|---|---|---|
| 2.0 GHz | 16 | 49.94% (+0.10% over the last 10 ns) | 50.02% (-0.01%) |
| 3.25 GHz | 15 | 50.53% (+0.01%) | 50.45% (0.00%) |

Both runs still failed, because the untrimmed and 35% phases were moving after the verr preset (dcc-preset-release.md).

## Slow corner
At ss and 3.25 GHz (build/signoff-dcc-ss-3g25-a4, same phase lengths as the tt runs) the loop left a tail with a time constant of about 12 ns after each step, against about 5 ns at tt. The 35% phase settled at 51.30%. The 50% and 65% phases ended at 51.05% and 51.15% and were still rising by 0.18% and 0.22% over their last 10 ns, towards about 51.3%, and the untrimmed phase was still falling (51.34%, -0.43%). The trim loaded code 15 there, at 0.39% a code.

The untrimmed, 50% and 65% phases were lengthened to 98, 92 and 80 ns, which leaves about 20 ns more than the ss run needed. A design run at ss and 3.25 GHz with the trim held at code 15 and the new 35%, 50% and 65% phases (104, 92 and 80 ns, 610 CPU s, build/run/dcc/ss_lengths) settled every phase within the 0.15% rule, at 51.29%, 51.21% and 51.26%. The dcc bench itself has not been run with these lengths.
