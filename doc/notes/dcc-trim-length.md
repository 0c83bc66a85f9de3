# Trim length against the corrector's CI share

## What failed
The corrector bench must fit its CI share of 30 CPU minutes a run under full load, which is about 800 CPU s on an idle machine. With the nearest-code trim (TRIM_SETTLE_CYCLES = 10, a discarded first strobe and two passes of four trials) the trim alone lasts 99 reference cycles, 396 ns, against 192 ns before. At the 15 ms of CPU a point that the bench now costs (below) and about 300 points a ns, the trim alone takes about 1,800 CPU s.

## Cause
The trial length follows the detectors' settling after the stage1 one-shot, as the logic bench models it (note "Trim trials shorter than the detectors' settling"). At 5 cycles that bench loads wrong codes within 0.45 code of a threshold. A shorter trial on those detectors would therefore have failed the logic bench, so TRIM_SETTLE_CYCLES was 10.

## Fix
The trial was shortened from both ends. The detectors settle with about 2 ns (20 fF on 100 kOhm) and the one-shot holds stage1 for about 8 ns at tt (120 kOhm), so TRIM_SETTLE_CYCLES is 4 and the trim lasts 45 reference cycles (180 ns). The logic bench's wrong loads with these figures are in the note "Trim trials shorter than the detectors' settling", and the transistor runs in "Cost of the corrector runs".
