# Corrector benches: largest time step

## What failed
With a largest step of 8 ps or more, every corrector transient stopped within the first 2 ns with "Timestep too small", first at the bench's own source inverter and, once that node had a wire capacitor, at vbn during the supply ramp. With 6 ps it ran only after the source inverter's output got its wire capacitor, and the duty through the duty-alter then came out 0.7% off.

## Cause
The kit's BSIM-CMG devices leave nodes with no linear capacitance of their own, and a long step across a fast input edge leaves the solver without a converging point. The duty-alter's slow ratioed edges add an integration error that grows quickly above 4 ps.

## Fix
Every bench net carries {cwire}, and the corrector benches limit the step to 4 ps (`MAX_STEP_PS` in benches/dcc/corrector.py). Open-loop clkout duty at 3.25 GHz, tt, input duty 35% and verr at the preset level:

| Largest step | clkout duty | Accepted points for 30 ns |
|---|---|---|
| 1 ps | 66.96% | 31,210 |
| 4 ps | 66.86% | 8,686 |
| 6 ps | 66.24% | 6,053 |

The comparison was made on the first-cut cells with the loop open. The same check on the closed loop of the present cells against a 1 ps run has not been made.
