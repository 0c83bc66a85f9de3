# Trim length against the corrector's CI share

## What failed
The corrector bench must fit its CI share of 30 CPU minutes a run under full load, which is about 800 CPU s on an idle machine. With the nearest-code trim (TRIM_SETTLE_CYCLES = 10, a discarded first strobe and two passes of four trials) the trim alone lasts 99 reference cycles, 396 ns, against 192 ns before. At the 15 ms of CPU a point that the bench now costs (below) and about 300 points a ns, the trim alone takes about 1,800 CPU s.

## Cause
The trial length follows the detectors' settling after the stage1 one-shot, as the logic bench models it (note "Trim trials shorter than the detectors' settling"). At 5 cycles that bench loads wrong codes within 0.45 code of a threshold. A shorter trial in the corrector bench would therefore fail the logic bench, so TRIM_SETTLE_CYCLES stays at 10 here.

## Not mended
The cost of a trial can only fall with a shorter trial, which needs a one-shot that ends earlier or detectors that settle faster, checked on transistors at ss, or a trim that makes fewer compares. Everything else in the run was cut (see "Cost of the corrector runs").
