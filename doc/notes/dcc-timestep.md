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

## Start at ff
At ff (-40 C, 0.735 V) the 3.25 GHz dcc run stopped 1.5 ns into the supply ramp with "Timestep too small", and the log named vbp. Short runs of the same deck (first 12 ns, design runs) showed that the bias is not the cause:

| Start | Largest step | Result |
|---|---|---|
| supply ramp over 1 ns | 4 ps | stopped at 1.47 ns, on the first input edge to reach the corrector |
| supply ramp over 4 ns | 4 ps | stopped at 4.23 ns, again on an input edge |
| supply at full value from uic | 4 ps | stopped at 0.85 ns, on the first input edge |
| supply at full value, gear | 4 ps | stopped at 2.88 ns |
| supply ramp over 1 ns, input clock held low | 4 ps | ran to 12 ns |
| supply ramp over 1 ns | 3 ps | ran to 12 ns (58 CPU s) |
| supply ramp over 1 ns | 2 ps | ran to 12 ns (74 CPU s) |

The fast, cold edges of the input path need a shorter step than the other corners. The corrector benches now take their largest step from the corner (`step_for` in benches/dcc/corrector.py): 3 ps at ff and 4 ps elsewhere, so tt and ss keep their cost.

With 3 ps the ff run at 3.25 GHz went through to its end (build/signoff-dcc-ff-3g25-a4). The ff run at 2.0 GHz (build/signoff-dcc-ff-2g0-a4) stopped with "Timestep too small" at 243.0 ns, on the rising edge of the seventh comparator strobe, after six strobes had passed (88,202 points, 493,078 Newton iterations, 656 CPU s). The regenerating comparator at ff and -40 C is the likely cause, not shown. A 2 ps step at ff, or a look at the comparator's internal nodes at that strobe, is the next step. Neither has been run.
