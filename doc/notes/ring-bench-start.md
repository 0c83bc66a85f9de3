# Ring bench start-up and time step

## What failed

- With the divider cells and the half-rate divider on the tap, the operating point did not
  converge (gmin and source stepping failed, then the transient operating point stopped on the
  bias node vbn).
- Started from `uic` with only the bias nodes given, vbp began at 1.07 V and the ring's period was
  still drifting by 0.6% a cycle after 3 ns.
- Started with one ring node low and the others at zero, the ring launched several edges at once.
  Band 2 showed periods of 230, 436 and 312 ps before it settled at 641 ps, so skipping two edges
  still left a short period in the average and put band 2 only 2.6% above band 3.
- At ff, runs with a 3 ps step stopped now and then with 'Timestep too small' on vbn, with trap
  and with gear alike, at the same time point when repeated. 4 ps stopped early in every case.

## Cause

- The dynamic nodes of the TSPC cells have no DC path in one clock phase, so the operating point
  has no unique solution (the divider bench met the same).
- Under `uic` a node without an initial value starts at zero, the supply included. Its step to
  vdd couples through every gate and bias capacitor, so the bias and V-to-I nodes start far from
  their operating point and settle slowly.
- With all three ring nodes low, every stage starts to pull up at once.
- The step failures repeat at one time point for any step size, which points at the device
  models rather than at step control.

## Fix

- The bench first finds the operating point of the bias and V-to-I alone at each control voltage
  and starts the ring run from `uic` with those values.
- Every source node gets its own value in `.ic`, so nothing steps at time zero.
- The ring starts with n1 and n3 low and n2 high, one edge in flight. Its first period is then
  within 0.2% of the settled one, so one edge is skipped and two whole cycles are measured, and a
  run whose periods differ by more than 1% fails. At 6 GHz the periods of a settled run still
  differ by up to 0.6% with a 3 ps step.
- The bench runs gear with a 3 ps step, which gave the periods of trap at 2 ps within 0.1%. A run
  that stops on the step is run once more at 2 ps, and the bench prints how many were.

## Bias hold at the start

With the bias built from units (note Constant-gm bias loop and start-up), the ring at ss and -40 C
drifted by about 1% a cycle and failed the settled-period check. Under `uic` the first step moved
vbn by 14 mV and pulled the bias's source node from 90 mV to zero, even though both were given in
`.ic`, and the constant-gm loop then took several ns to return. The bench now adds a
behavioural source on each bias and V-to-I node (vbn, vbp, vpr, vnr, and the internal nodes
xbias.nr, xbias.kick and xvi.vdeg), which pulls the node to its operating point through 0.1 S for
the first 20 ps and carries no current after that. The internal nodes are in `.ic` too.

## Second skipped edge

With the larger band capacitors of the unit-device ring, band 1 at ss and 125 C gave whole periods
of 670.5, 661.4 and 660.6 ps, so the first one was 1.5% long and the run failed the 1% check. The
bottom plates behind open band switches float and start at zero. Starting them at VDD instead
gave 650.7, 654.4 and 658.1 ps, which is worse, because those nodes then settle through the
switch junctions over several cycles. The bench now skips two start-up edges, which costs one
more period in each run.

Since then the slow bands run a longer step and every point stops on its fifth rising edge (note
"Ring bench: run cost").
