# Settling run step at ff

## Failure

In the CI run on 2ad1b27 the settling run at ff stopped at 42 ns with 'Timestep too small' on
the reference's kit inverter, at the run's 3 ps step. At 2 ps it stopped at 30 ns on the inverter
after the behavioural divider, and at 1 ps and with gear at 2 ps at 26 ns.

## Cause

The behavioural divider's edges are a steep tanh of a cosine, and the kit inverters that they
drive can run Newton away, as the whole loop's can (doc/notes/loop-timestep.md). Where a step
lands on such an edge moves with every small change of the transistor part, here the
four-times V-to-I on vctrl, so no single step is safe at ff.

## Fix

The run keeps the whole loop's steps (3 ps, 2 ps at ff) and, when it stops so, runs again at
1.5 ps and then 2.5 ps, with the cost of the stopped run added to its own. At ff it ran again at
1.5 ps and locked at 211.8 ns (design run, 423 CPU s with the stopped run).
