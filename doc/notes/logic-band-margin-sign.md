# Band search kept bands that did not hold the target

## What failed
In the first logic bench runs, on development parameters written before the model's files existed, the case with a gap between bands 6 and 7 never asserted fail. The search kept band 6 although its high count was 8 below the target of 176, and the loop then sat at the top of band 6.

## Cause
The 3% test compared a signed margin with an unsigned product of the target. SystemVerilog then evaluates the whole comparison as unsigned, so every negative margin passed as a large positive one.

## Fix
Both sides are cast to int before the comparison. The gap case and the neighbour cases of the bench cover it.
