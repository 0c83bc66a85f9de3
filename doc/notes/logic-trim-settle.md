# Trim trials shorter than the detectors' settling

## What failed
The logic bench's comparator answered from the code alone, so a trim that strobed before the detectors had settled would have passed (design review DR-23). Once the comparator followed the corrector in time, the trim with TRIM_SETTLE_CYCLES = 5 (strobe 20 ns after the code change) failed trim_offset_cancels_plus and _minus: with 0.9 code of trim clock error and ±40 mV of offset it loaded balances 3, 8, 12, 19, 24 and 28 one code off (logic bench on a copy of the tree with 5 cycles, 100 CPU s). benches/logic/trim_timing.py, which runs the trim's compares on the same comparator model, found wrong loads at 5 cycles wherever a pass's balance lay within 0.45 code of a half code, for example balances 8 and 24 with 0.25 code of clock error.

## Cause
The one-shot holds stage1 for about 10 ns after each strobe, and stage1 then integrates the detector difference until the next strobe. With a detector time constant of 5 ns, 13.5% of the last code step is still on the detectors when the hold ends. After the 8-code step to a pass's second trial this weighs about half a code over a 10 ns integration, against a balance that can lie a quarter of a code from the threshold.

## Fix
TRIM_SETTLE_CYCLES is 10 (strobe 40 ns after the code change, 30 ns of integration). `python3 benches/logic/trim_timing.py --settle 5 --settle 8 --settle 10` sweeps the trim clock error from 0 to 1.5 codes in steps of 0.05 over every code and half code, with ties resolved both ways (3,706 trims each, 51 CPU s in all):

| TRIM_SETTLE_CYCLES | Wrong loads | Largest distance of a pass's balance from a half code with a wrong load |
|---|---|---|
| 5 | 317 | 0.45 code |
| 8 | 171 | 0.20 code |
| 10 | 103 | 0.15 code |

With 10 cycles a decision goes wrong only where a pass's balance lies within 0.15 code of its threshold, which at tt is about 36 mV on stage1. A trim takes 99 cycles (396 ns) instead of 48, and the cold start grows by about 0.2 us.

The bench uses the 5 ns of the present detectors (150 kOhm, 33 fF, note "Duty-cycle corrector"). The figure near 10 ns in "revel-duty architecture" (section Duty budget) would need far longer trials with a 10 ns one-shot. The trials can be shortened again with a one-shot that ends later or detectors that settle faster, checked on transistors.

The planted patch tests/faults/trim_early_strobe.patch strobes one cycle after each code change, inside the one-shot, and 39 of the 47 cases of the logic bench fail with it.
