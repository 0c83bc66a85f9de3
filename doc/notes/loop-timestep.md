# Whole loop: time step too small above a few picoseconds

## What failed

The first transistor loop at tt (bias, PFD, pump, filter, V-to-I, ring and divider on transistors,
corrector and preset driver as stand-ins) stopped within the first 20 ns with "Timestep too small",
naming a node of a kit inverter in the reference chain, then the bias node vbn, depending on the
run. ngspice still exited with code 0 and printed the echo after `run`.

When the run was first brought under the CI budget, the whole loop with every block on transistors
was tried again with larger steps. Each case below ran the first 30 ns of the N = 13 deck at tt.

| Largest step | Options | Result |
|---|---|---|
| 2 ps | trap | ran, 15,104 points, 51,364 Newton iterations |
| 3 ps | trap | ran, 10,110 points, 37,214 Newton iterations |
| 3 ps | trap, reltol=2e-3 | ran, 10,109 points, 36,899 Newton iterations |
| 4 ps | trap, Sparse or KLU | stopped at 13.3 ns (Sparse) and 22.9 ns (KLU) |
| 4 ps | trap, xmu=0.4 | stopped at 20.1 ns |
| 5 ps | trap, xmu=0.4 | stopped at 78 ps, also with a 0.5 ns supply ramp (at 0.73 ns) |
| 5 ps | gear, maxord=2 | stopped at 2.3 ns |
| 5 ps | reference chain of plain transistors in place of the kit inverters (diagnosis only) | stopped at 78 ps, as with the kit cells |

In the settling deck (PFD, pump and filter on transistors, behavioural oscillator) a 5 ps step ran
40 ns and 4 ps ran 300 ns of one start, while 7 and 10 ps stopped at the first feedback edge that a
kit inverter passed into the PFD, and 4 ps stopped at 25 ns of another start. Slower behavioural
edges, a supply ramp, gear and `nodedamping=1` did not help.

## Cause

Newton fails on the step that carries a switching edge, and every smaller retry fails too, down to
1e-23 s. The node that ngspice names is the same in every case (xrefa.n_m0_d, or refb once the kit
cells were replaced), also when that inverter is idle, so the name only marks the first node of the
list and not the origin. A retry that cannot converge at any step points at the BSIM-CMG devices
(OSDI) being left in a state that a shorter step does not repair, not at step control. Trap and
Gear, `itl4=60`, `trtol`, `gmin`, `cshunt`, `rshunt`, `bypass=0` and a source resistor on the
reference all failed the same way in the first runs.

## Fix

Every loop bench (loop, loop_settle, loop_cycles) limits the step to 3 ps, which gave 1.42 times
less CPU per nanosecond than 2 ps in the same load. In the settling deck 4 ps stopped at 25 ns of
one start state, and 3 ps ran every start tried. Every deck starts from
`uic`, because the operating point of the whole loop did not converge. The benches read the log
for the error and check that the data reach the stop time, so a run that stops early is never read
as a result. A run that pauses and resumes (lock watch, reference alignment) ends its watch as
soon as a pause lands short of its check time, because `resume` after an aborted transient starts
a new one from zero.

## The fast corner

At ff (0.735 V, -40 °C) the whole loop stopped with "Timestep too small" at 3 ps, always within
the first few nanoseconds, while the bias is still starting. Each attempt below ran the N = 13
deck with the phase-step start (pump held off, reference held low) for the first 45 ns.

| Attempt | Result |
|---|---|
| 3 ps, trap, as at tt and ss | stopped at 3.31 ns |
| 3 ps, trap, supply ramped from 0 over 1 ns | stopped at 1.02 ns, just after the end of the ramp |
| 3 ps, gear | stopped at 36 ps |
| 2 ps, trap | ran to 45 ns (22,517 points, 533 CPU s) |

The loop bench therefore runs ff with a 2 ps largest step (`CORNER_MAX_STEP_S` in
`benches/loop/loop.py`) and tt and ss with 3 ps. The first whole ff run at 2 ps went through its
179.8 ns without a stop (89,997 points, 309,543 Newton iterations, 2,489 CPU s). It costs ff about
1.5 times the points of the other corners for the same length. A bias started from its operating point was not tried at ff,
because the note above records that such a start lifted vbp above the supply at tt.
