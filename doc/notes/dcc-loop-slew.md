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

The untrimmed, 50% and 65% phases were lengthened to 98, 92 and 80 ns, which leaves about 20 ns more than the ss run needed. A design run at ss and 3.25 GHz with the trim held at code 15 and the new 35%, 50% and 65% phases (104, 92 and 80 ns, 610 CPU s, build/run/dcc/ss_lengths) settled every phase within the 0.15% rule, at 51.29%, 51.21% and 51.26%. The dcc bench with these lengths then met the rows at ss and 3.25 GHz (dcc-corrector.md).

## Slow corner at 2.0 GHz
With the same lengths the dcc bench at ss and 2.0 GHz gave no figure (1,380 CPU s). The untrimmed and 50% phases were still moving by -0.28% and +0.16% over their last 10 ns. The duty-alter moves the edges by a delay, so its gain in duty per volt of verr, and with it the loop gain, falls with f_out, and the tail at 2.0 GHz is slower than at 3.25 GHz.

At ss and 2.0 GHz alone the untrimmed phase is now 126 ns and the 50% phase 108 ns (`LONGER` in benches/dcc/dcc.py). The added 28 and 16 ns were sized to bring the drift of each phase to about half the 0.15% rule for a tail near 20 ns. The run is 610 ns long there. The other corners and f_out keep their 566 ns.

The rerun (build/signoff-dcc-ss-2g0-a5, 167,324 points, 545,385 Newton iterations, 858 CPU s) trimmed to code 15 (7 + 7) and settled every phase, with a settle time of 36.3 ns. The 10 ns window duties of its last 50 ns, read from the run's saved waveforms (schematic), were fitted with a single exponential:

| Phase | Duty printed | Drift over the last 10 ns | Fitted end value | Time constant | Fit residual (rms) |
|---|---|---|---|---|---|
| Untrimmed, 50% input | 50.66% | -0.087% | 50.49% | 24.2 ns | 0.001% |
| 35% input, after the preset | 50.98% | -0.042% | 51.00% | 8.8 ns | 0.026% |
| 50% input | 50.75% | +0.086% | 50.91% | 23.4 ns | 0.002% |
| 65% input | 50.87% | +0.093% | 51.01% | 14.4 ns | 0.010% |

verr follows the same exponentials (24.2 and 24.0 ns in the untrimmed and 50% phases). The duty of single cycles over the last 30 ns of each phase varies by 0.07 to 0.14% (standard deviation), with no swing about the mean. The duty therefore approaches its end value, with no limit cycle and no drift, and the phases had only been too short for a 24 ns tail, twice that at ss and 3.25 GHz.

With a 24 ns tail the 0.15% rule leaves about twice the last window's drift between the printed duty and the end value. The 50% and 65% phases printed 50.75% and 50.87% and head for 50.91% and 51.00 to 51.01% (the fits of the a5 and a6 runs), so the highest end value sits on the 51% stretch row, while the printed 50.98% meets it. Both stay well inside the 51.5% row.

The untrimmed phase (mid code 16) heads for 50.49% and the 50% phase after the trim (code 15) for 50.91% at the same input, so at ss the trim moves the duty one code away from 50%, as at 3.25 GHz (51.00% untrimmed, 51.21 to 51.30% after the trim). A rerun with the input clock started 87.5 ps later (build/signoff-dcc-ss-2g0-a6, 169,223 points, 553,823 Newton iterations, 883 CPU s, dcc-timestep.md) gave the same codes and duties within 0.004%.

## With the faster detectors
With the detectors at 2 ns the Miller capacitor is 0.5 pF again (note "Cost of the corrector runs"). The detector pole now lies well beyond the loop's crossover, so the loop no longer rings at 35% input. In the dcc bench at every corner and both f_out the 35% phase from the preset came to its final duty with at most 0.11% of undershoot in its 10 ns means (ff, 2.0 GHz, build/dcc-dcc-ff-2g0).
