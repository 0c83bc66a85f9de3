# Trim decisions followed the previous rail

## What failed
With four settling cycles a step and no mismatch, the trim at 3.25 GHz and tt ended at codes 7 + 7 = 14 in one run and 8 + 7 = 15 in the next, where the operating points of the detectors and the OTA put the balance at exactly 16.

## Cause
With the Miller capacitor switched out, stage1 integrates the detector difference and runs to a rail within a few ns (about 190 mV from the mirror level here). After a code step that changes the sign of the residual, a residual of one LSB moves stage1 back at only about 5 mV/ns, so it had not crossed the mirror level when the comparator fired 16 ns later. The decision then followed the previous trial.

## Fix
- A one-shot in the OTA shorts stage1 to the mirror gate for about 10 ns after each strobe falls, which is when the trim module loads the next code. stage1 then starts every trial from the balanced level and integrates only the new residual once the detectors have settled.
- The short is released before the next strobe rises, and never closes while the strobe is high, so it cannot disturb the comparator's decision.
- TRIM_SETTLE_CYCLES is 5 (20 ns): about 10 ns for the detectors (two time constants) under the short, and about 10 ns of integration.

In the dcc bench at tt and 3.25 GHz every trial after the first then ended between 36 and 338 mV from the mirror gate. The first trial of the first pass has no strobe before it and starts from wherever the previous phase left stage1 (91 mV below the mirror gate in that run). The final codes still sit below 16 for another reason (dcc-full-rate-offset.md).
