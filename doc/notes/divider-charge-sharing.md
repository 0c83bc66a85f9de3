# Divider: charge sharing in the TSPC stacks

## What failed

The first div23 netlist divided by 12 with N = 13 and by 8.75 (alternating 8 and 9) with N = 8 at 3.25 GHz, tt.
The chain went through wrong states although the cell logic is correct in a cycle-level model.

## Cause

Three dynamic nodes picked up charge from internal stack nodes after the clock had isolated them:

- In the first stage of the state flip-flop the clock PMOS sat at the supply end of the stack. While fin was high, modout falling turned on the PMOS above x1 and the charged internal node lifted x1 to about 0.37 V, which partly discharged y1.
- In the swallow branch the modout NMOS sat next to x1, with p below it. With p low, the node between them floated near 0.6 V, and modout rising connected it to x1 (0.30 V on a node that must stay low). The state output then rose a cycle early.
- The stage-3 outputs (s, modout) and the second-stage input x2 shared charge with the node below them in the same way, drooping by 0.1 to 0.2 V.

## Fix

Every clocked device now sits next to the dynamic node it isolates (clock PMOS next to x1 and x2, clock NMOS next to s and modout), and in the swallow branch p is next to x1, so a cleared p keeps the floating node off x1.
With these changes N = 8 and N = 13 divide exactly at 3.25 GHz, tt.
