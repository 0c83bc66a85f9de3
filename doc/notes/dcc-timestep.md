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

With 3 ps the ff run at 3.25 GHz went through to its end (build/signoff-dcc-ff-3g25-a4). The ff run at 2.0 GHz (build/signoff-dcc-ff-2g0-a4) stopped with "Timestep too small" at 243.0 ns, on the seventh comparator strobe, after six strobes had passed (88,202 points, 493,078 Newton iterations as the log counts them, 656 CPU s).

## ff at 2.0 GHz
A 2 ps step at ff and 2.0 GHz (`FREQUENCY_STEP_PS` in benches/dcc/corrector.py) took the run past that strobe and through the trim, but it stopped with "Timestep too small" at 480.02 ns, 86 ns into the 50% phase, with the loop settled at 49.78%. The log named the branch of the en source and a last step of 2.5e-24 s.

Both stops fell on an input clock edge that met another edge at the same instant. At 2.0 GHz the input clock, which started at 0.5 ns, has every edge on a multiple of 0.5 ns, so each refclk edge (whole ns) falls on an input edge, and so does each output edge of the trim module, which d_cosim sends 1 ns after the refclk edge. At 243.0 ns the strobe's falling ramp began as the input rising edge ended. At 480.02 ns refclk fell with the input clock rising. A last step of 2.5e-24 s points at a time point forced within femtoseconds of a breakpoint by the mixed-signal events, rather than at the circuit, which was settled and idle at 480 ns. This was inferred from the two stops and the a6 run below and has not been traced inside ngspice. At 3.25 GHz no input edge meets the grid, and the ff run there went through.

The input clock now starts where its edges keep off the 1 ns grid (`clock_start_ns` in benches/dcc/corrector.py). That is 0.5 ns wherever 0.5 ns already keeps them off (3.25 GHz), and 0.5875 ns at 2.0 GHz, where every edge then lies at least 87.5 ps from the grid.

| Run | Largest step, clock start | Result | Accepted points | Newton iterations | CPU s |
|---|---|---|---|---|---|
| build/signoff-dcc-ff-2g0-a4 | 3 ps, 0.5 ns | stopped at 243.0 ns, seventh strobe | 88,202 | 493,078 | 656 |
| build/signoff-dcc-ff-2g0-a5 | 2 ps, 0.5 ns | trimmed to code 16 (7 + 8), stopped at 480.02 ns in the 50% phase | 251,714 | 676,133 | 1,024 |
| build/signoff-dcc-ff-2g0-a6 | 2 ps, 0.5875 ns | ran to 566 ns, every phase settled | 298,612 | 815,282 | 1,381 |

The a6 run met the duty rows (passes 7 and 8, code 16, 49.785 to 49.805% after trim, settle 32.9 ns, dcc-corrector.md). The log of a run that stops prints its transient iteration count twice over, so the a5 figure is the log's total iteration count (its transient count reads 1,352,266), and the a4 figure, copied from that run's transient count, may be doubled in the same way.

The 3 ps step with the moved clock start has not been run at ff and 2.0 GHz, so the 2 ps step stays there. At ss the clock start alone was checked. The ss run at 2.0 GHz gave the same trim codes and duties to within 0.004% with either start (build/signoff-dcc-ss-2g0-a5 and -a6).

## ff at 2.0 GHz on the present corrector
With the input clock off the 1 ns grid, 3 ps holds at ff and 2.0 GHz as well, and the 2 ps step there is dropped. The dcc bench with 3 ps (build/dcc-dcc-ff-2g0-b, 422 ns) ran to its end and gave 50.192 to 50.260% after trim, code 15 and 49.807% untrimmed (154,482 points, 459,489 Newton iterations, 1,698 CPU s under full load). The run with 2 ps and phases 16 ns longer (build/dcc-dcc-ff-2g0) gave 50.215 to 50.256%, the same code and 49.784% untrimmed (231,057 points, 2,345 CPU s).
