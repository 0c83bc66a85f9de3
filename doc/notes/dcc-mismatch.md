# Corrector mismatch and trim range

## What failed
The first-cut corrector built each detector source and each side of the OTA pair and load from one wide device, so nothing averaged the specification's 15 mV threshold sigma, and the design review could not show that the untrimmed error stays inside the reach of a 16-code trim.

## Fix
- Every detector source group and each side of the OTA pair and load is 16 unit devices (table in dcc-corrector.md), so their threshold offsets average by four.
- The source groups sit on 30 kOhm (about 0.13 V), which divides their remaining current offset by about 4.6 against an undegenerated source.
- The trim DAC is 5 MOhm for the LSB. It moves the source bias, so its step follows the same degeneration as the offsets it cancels.

## Figures
The untrimmed error below is a design run from operating points (benches/dcc/offset_estimate.py, 20 fixed seeds, every corrector transistor given a delvtrand drawn with 15 mV sigma, tt, 45.9 CPU s for the 20 seeds). It leaves out switch charge and gate skew. The transient mismatch run is below.

| Figure | Value |
|---|---|
| Detector current imbalance, sigma | 1.08% of duty |
| OTA offset over the detector gain, sigma | 0.55% of duty |
| Untrimmed error, sigma | 0.95% of duty |
| Untrimmed error, worst of 20 | 3.09% of duty |

The DAC step comes from operating points of the detectors with their outputs held at 0.33 V (benches/dcc/model_figures.py):

| Corner | Step (duty per code) | Half an LSB | One pass reaches (15 codes) |
|---|---|---|---|
| tt | 0.55% | 0.27% | ±8.2% |
| ss | 0.39% | 0.20% | ±5.9% |
| ff | 0.72% | 0.36% | ±10.8% |

Three sigma of the untrimmed error plus the trim clock's 0.8% is 3.65%, inside the reach of a pass at every corner, and half an LSB stays inside 0.4%. The corner dcc bench runs at tt were made with the earlier 2.8 MOhm LSB (0.95% a code at tt, half an LSB 0.48%), which was replaced once the held-output measurement showed the step.

## Transient mismatch run
One run of benches/dcc/dcc_mismatch.py was made outside signoff with the corner header of a tt dcc run, the present cells and five seeds at a time instead of two (build/run/integ-dcc-mismatch, schematic, 7,689 CPU s for the ten seeds). Every corrector transistor has a delvtrand drawn with 15 mV sigma, the trim runs, and the input duty then steps to 35% and 65%.

| Seed | f_out | Pass codes, final | After trim, 35% / 65% input |
|---|---|---|---|
| 1 | 2.0 GHz | 7 + 8, 16 | 50.68 / 50.79% |
| 2 | 3.25 GHz | 7 + 7, 15 | 50.63 / 50.48% |
| 3 | 2.0 GHz | 7 + 9, 17 | 50.55 / 50.52% |
| 4 | 3.25 GHz | 7 + 8, 16 | 49.73 / 49.58% |
| 5 | 2.0 GHz | 6 + 6, 13 | 50.28 / 50.32% |
| 6 | 3.25 GHz | 7 + 8, 16 | 59.19 / 50.76%, both moving |
| 7 | 2.0 GHz | 7 + 8, 16 | 50.68 / 50.35%, the first moving |
| 8 | 3.25 GHz | 7 + 7, 15 | 50.53 / 50.35%, the first moving |
| 9 | 2.0 GHz | 7 + 8, 16 | 49.23 / 49.23% |
| 10 | 3.25 GHz | 7 + 6, 14 | 75.59 / 49.99%, both moving |

Eight seeds hold 50 ±1.5% and no seed ends at an end of the trim range, so the trim itself reaches. Seeds 6 and 10 fail at 35% input. There verr sat near 0.39 and 0.32 V late in the phase, while 35% input needs about 0.51 V (seed 1). The same two seeds held 50% at 65% input. No false balance was involved. The OTA's second-stage source was a single device, and its weak draw in these two seeds let the preset release drag verr below the duty-alter window, from where it climbed back too slowly (note "verr dragged out of the alter window at the preset release"). In the short runs below that reproduce it, verr was still climbing when the 35% phase ended. The bench's own untrimmed figures (3.93% sigma, 11.70% worst) are derived from the after-trim duties, so they rest on these two seeds and do not stand for an offset.

## Seeds 6 and 10 with the present OTA
The OTA's tail and second-stage source are now unit devices, with the source at twice the tail current (note "verr dragged out of the alter window at the preset release"). Short design runs of benches/dcc/preset_check.py start each seed from the code that its trim loaded in the run above, with the verr preset, and step the input as the mismatch bench does (35% for 104 ns, then 65% for 96 ns, tt, 3.25 GHz, schematic). Every device present before keeps its draw.

| Seed, code | OTA | 35% / 65% input | Run | CPU s |
|---|---|---|---|---|
| 6, 16 | before | 53.91% (moving by -9.31%) / 50.78% | build/run/d13/check/before-seed6 | 359 |
| 10, 14 | before | 72.00% (moving by -8.11%) / 49.98% (moving by +0.31%) | build/run/d13/check/before-seed10 | 359 |
| 6, 16 | present | 51.06% / 50.85% | build/run/d13/check/a2-seed6 | 390 |
| 10, 14 | present | 49.90% / 49.90% | build/run/d13/check/a2-seed10 | 391 |

Both seeds now settle within 50 ±1.5% in both phases. The trim and the ten-seed bench have not been run with the present OTA, so the table of the transient mismatch run above still stands for the earlier OTA.

The operating-point estimate hardly moves with the new OTA. benches/dcc/offset_estimate.py over seeds 1 to 20 gives an OTA share of 0.533% sigma and an untrimmed error of 0.853% sigma (2.65% at worst), against 0.527, 0.856 and 2.66% on the OTA just before the change (43 and 38 CPU s). These differ from the first table of this note, which has not been remade. The DAC step stays at 0.55% a code at tt.
