# Corrector mismatch and trim range

## What failed
The first-cut corrector built each detector source and each side of the OTA pair and load from one wide device, so nothing averaged the specification's 15 mV threshold sigma, and the design review could not show that the untrimmed error stays inside the reach of a 16-code trim.

## Fix
- Every detector source group and each side of the OTA pair and load is 16 unit devices (table in dcc-corrector.md), so their threshold offsets average by four.
- The source groups sit on 30 kOhm (about 0.13 V), which divides their remaining current offset by about 4.6 against an undegenerated source.
- The trim DAC is 5 MOhm for the LSB. It moves the source bias, so its step follows the same degeneration as the offsets it cancels.

## Figures
The untrimmed error below is a design run from operating points (benches/dcc/offset_estimate.py, 20 fixed seeds, every corrector transistor given a delvtrand drawn with 15 mV sigma, tt, 45.9 CPU s for the 20 seeds). It leaves out switch charge and gate skew. The transient mismatch bench (benches/dcc/dcc_mismatch.py) has not been run.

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
