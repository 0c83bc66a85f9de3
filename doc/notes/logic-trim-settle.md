# Trim trials shorter than the detectors' settling

## What failed
The logic bench's comparator answered from the code alone, so a trim that strobed before the detectors had settled would have passed (design review DR-23). Once the comparator followed the corrector in time, the trim with TRIM_SETTLE_CYCLES = 5 (strobe 20 ns after the code change) failed trim_offset_cancels_plus and _minus: with 0.9 code of trim clock error and ±40 mV of offset it loaded balances 3, 8, 12, 19, 24 and 28 one code off (logic bench on a copy of the tree with 5 cycles, 100 CPU s). benches/logic/trim_timing.py, which runs the trim's compares on the same comparator model, found wrong loads at 5 cycles wherever a pass's balance lay within 0.45 code of a half code, for example balances 8 and 24 with 0.25 code of clock error.

## Cause
The one-shot held stage1 for about 10 ns after each strobe, and stage1 then integrated the detector difference until the next strobe. With a detector time constant of 5 ns, 13.5% of the last code step was still on the detectors when the hold ended. After the 8-code step to a pass's second trial this weighed about half a code over a 10 ns integration, against a balance that can lie a quarter of a code from the threshold.

## First fix
TRIM_SETTLE_CYCLES went to 10 (strobe 40 ns after the code change, 30 ns of integration). A trim then took 99 reference cycles (396 ns), which alone was more than the corrector bench's CI share (dcc-trim-length.md).

## Present fix
The detectors and the one-shot were made faster instead, and the trials shortened again:
- The detector capacitors are 20 fF on the same 100 kOhm, so the detectors settle with about 2 ns.
- The one-shot's resistor is 120 kOhm, so stage1 is held for about 8 ns after the strobe falls at tt. At ss, where the passives are slow, the earlier one-shot held stage1 for about 15 ns, which a four-cycle trial could not have carried (dcc-oneshot-ss.md).
- TRIM_SETTLE_CYCLES is 4. The strobe rises 16 ns after the code change, which leaves about 8 ns of integration at tt and about 4 ns at ss.

A trim now takes 45 reference cycles (180 ns).

`python3 benches/logic/trim_timing.py --settle 3 --settle 4 --settle 5` on the comparator model (detectors 2 ns, hold 8 ns) sweeps the trim clock error from 0 to 1.5 codes in steps of 0.05 over every code and half code, with ties resolved both ways (3,706 trims each, 35 CPU s in all, build/dcc-trim-timing.log). The earlier rows are from the 5 ns detectors and 10 ns hold.

| Detectors, hold | TRIM_SETTLE_CYCLES | Wrong loads | Largest distance of a pass's balance from a half code with a wrong load |
|---|---|---|---|
| 5 ns, 10 ns | 5 | 317 | 0.45 code |
| 5 ns, 10 ns | 8 | 171 | 0.20 code |
| 5 ns, 10 ns | 10 | 103 | 0.15 code |
| 2 ns, 8 ns | 3 | 55 | 0.05 code |
| 2 ns, 8 ns | 4 | 43 | 0.00 code |
| 2 ns, 8 ns | 5 | 43 | 0.00 code |

The 43 wrong loads that remain at 4 cycles all have a pass's balance exactly on its threshold, where the tie goes the wrong way. With the time constant and hold scaled for ss (2.9 ns and 12 ns, a design run of the same sweep) the wrong loads reach 0.05 code from a threshold.

The logic bench (`python3 benches/logic/run.py`, 47 cases) has no failure with 4 cycles (58 CPU s). The planted patch tests/faults/trim_early_strobe.patch strobes one cycle after each code change, inside the one-shot, and 39 of the 47 cases fail with it (on a copy of the tree, 57 CPU s). The cold start (benches/logic/cold_start.py on tests/cases/params_*.json) is 2.599 us at tt and 2.087 us at ss and ff, worst over N = 8 to 13, and a run of the same command on 6bc3882 printed the same figures.
