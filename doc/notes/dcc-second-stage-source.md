# verr dragged out of the alter window at the preset release

## What failed
In the ten-seed mismatch run (note "Corrector mismatch and trim range", section "Transient mismatch run") seeds 6 and 10 at 3.25 GHz ended their 35% phase at 59.19% and 75.59%, both still moving, with verr near 0.39 and 0.32 V. The same seeds held 50.76% and 49.99% at 65% input. Runs from each seed's trim code and a verr preset show the same on their own, without the trim (table below).

## Cause
The OTA's second-stage current source and its tail were each one 4-fin PMOS on vbp, so each took a whole 15 mV threshold draw. Seeds 6 and 10 drew -32 and -38 mV on the second-stage source, the two largest draws on that device among the ten seeds. Operating points of the OTA (benches/dcc/ota_slew.py, stage1 held at 0.15 V with the pair fully switched, then at 0 V with verr held at 0.45 V) give these currents:

| Seed | Sink of the stage1 load | Second-stage source | Source over sink | Rise of verr |
|---|---|---|---|---|
| none | 4.03 uA | 4.16 uA | 1.03 | 5.37 mV/ns |
| 6 | 2.96 uA | 2.39 uA | 0.81 | 3.18 mV/ns |
| 8 | 5.33 uA | 4.39 uA | 0.82 | 5.85 mV/ns |
| 10 | 5.32 uA | 2.10 uA | 0.39 | 2.80 mV/ns |

The rise is the smaller current over the 0.75 pF Miller capacitor. Over seeds 1 to 20 the source over sink has a log sigma of 0.41 and its least value is that of seed 10 (8.7 CPU s for the 21 operating points).

During the preset stage1 is held at the mirror gate while the detectors already read the output of a 35% input, about 70% duty, so the pair is fully switched. At the release the stage1 load sinks the whole tail current and the second-stage NMOS turns off, which leaves the source as the only current into the Miller capacitor from the verr side. Where the source is the smaller of the two, stage1 and verr fall together until the load leaves saturation. In seed 10 stage1 fell from 0.235 to 0.018 V within 3 ns and took verr from 0.40 to 0.19 V. That is below the bottom of the duty-alter window at 3.25 GHz and 35% input (about 0.33 V), so the alter stopped toggling and clkout stayed high for about 50 ns. verr then climbed at the source current over the Miller capacitor, 2.8 mV/ns in seed 10, so the phase ended on the way back. Seed 6 fell to 0.27 V and recovered later in the same way.

Where the source is larger than the sink, stage1 stops at the level where the second stage sinks the difference. Without mismatch verr dips by about 45 mV there and the loop settles. At 65% input verr must fall, which the sink sets, so the weak source did no harm. Seeds 6 and 10 combine a source below the sink with the two slowest rises of the ten seeds. Seed 8 (3.25 GHz) also has its source below the sink but climbs fast. Its release took verr down by 67 mV, and its 35% phase was still moving by -1.71% when it ended, as in the ten-seed run.

No false balance was involved. While clkout was held high in seed 10, detector A's source node stayed above 0.577 V, its gate near 0.341 V and its drain below 0.386 V. The group ran in weak inversion with at least 0.19 V across it, so it stayed in saturation and detector A read the high duty correctly.

## Fix
- The second-stage source is 8 unit PMOS (l=60n, 1 fin) at twice the tail current, so its mismatch averages and it stays above the sink.
- The second-stage NMOS is four 16-fin devices, four load groups, so stage1 still balances at the mirror gate with no systematic offset.
- The tail is 4 unit PMOS (l=60n, 1 fin), with the same current as before.
- The OTA's supply switch has 12 fins instead of 8, so the extra current does not lower the tail. With 8 fins the supply sat 3 mV lower and the tail lost about 5%.

The corrector now has 221 transistors, and the second stage draws about 4.2 uA more (3 uW). The same operating points give a source over sink of 2.06 without mismatch and at least 1.48 over seeds 1 to 20 (log sigma 0.16). The slowest rise of verr over the 20 seeds went from 2.80 to 4.05 mV/ns, and without mismatch it stays at 5.37 mV/ns.

## Runs
Every run is schematic at tt (0.7 V, 25 C) from the tt header of `signoff sim signoff/revel_duty.toml dcc_preset`. The seeds are those of the mismatch bench, drawn by its own function, and the new devices were placed at the end of the OTA cell so that every device present before keeps its draw. A seed's run holds the trim code that its trim loaded in the mismatch run, a run without mismatch holds mid-code 16, and every run starts with the verr preset for the first 24 ns of its first phase. The check runs use benches/dcc/preset_check.py with the mismatch bench's phases (35% for 104 ns from the preset, then 65% for 96 ns) or the dcc bench's phases (35%, 50% and 65% for 104, 92 and 80 ns), and judge every phase settled when its last two 10 ns windows agree within 0.15%. The probe runs were built by the same deck function from a scratch script, with one 120 ns phase at 35% and the nodes of the OTA, the detector sources and the duty-alter saved as well. preset_check.py makes the same deck with `--phases 35:120` and `--save`.

| Run | OTA | Seed, code | f_out | Duty at the end of each phase | Points | Iterations | CPU s |
|---|---|---|---|---|---|---|---|
| build/run/d13/s10_35 (probe) | before | 10, 14 | 3.25 GHz | 61.19%, falling | 38,003 | 122,799 | 155 |
| build/run/d13/s6_35 (probe) | before | 6, 16 | 3.25 GHz | 48.32%, recovering from 0% | 38,003 | 127,535 | 167 |
| build/run/d13/s4_35 (probe) | before | 4, 16 | 3.25 GHz | 49.64% | 38,003 | 134,723 | 166 |
| build/run/d13/nom_35 (probe) | before | none, 16 | 3.25 GHz | 50.01% | 38,003 | 135,781 | 180 |
| build/run/d13/check/before-seed10 | before | 10, 14 | 3.25 GHz | 72.00% (moving by -8.11%) / 49.98% (moving by +0.31%) | 61,383 | 207,254 | 359 |
| build/run/d13/check/before-seed6 | before | 6, 16 | 3.25 GHz | 53.91% (moving by -9.31%) / 50.78% | 61,383 | 212,325 | 359 |
| build/run/d13/check/before-seed8 | before | 8, 15 | 3.25 GHz | 50.46% (moving by -1.71%) / 50.37% | 61,383 | 218,382 | 314 |
| build/run/d13/check/a2-seed10 | present | 10, 14 | 3.25 GHz | 49.90% / 49.90% | 61,383 | 222,551 | 391 |
| build/run/d13/check/a2-seed6 | present | 6, 16 | 3.25 GHz | 51.06% / 50.85% | 61,383 | 222,990 | 390 |
| build/run/d13/check/a2-nominal-3g25 | present | none, 16 | 3.25 GHz | 50.01% / 50.04% / 49.96% | 83,341 | 304,018 | 452 |
| build/run/d13/check/a2-nominal-2g0 | present | none, 16 | 2.0 GHz | 50.02% / 50.00% / 50.03% | 78,182 | 244,071 | 393 |
| build/signoff-d13-nominal (duty_preset) | before | none, 16 | 3.25 GHz | 50.02% | 28,651 | 101,260 | 114 |
| build/signoff-d13-mend-a2 (duty_preset) | present | none, 16 | 3.25 GHz | 50.04% | 28,651 | 101,650 | 131 |

With the present OTA verr dips by 36 mV at the release in seed 10 and by 9 mV in seed 6, against 179 and 106 mV before, and stage1 stays above 0.18 V. The residual of seed 6 (51.06%) belongs to its trim code, which came from a trim with the earlier OTA. The trim itself has not been run with the present OTA, nor has the ten-seed mismatch bench or the dcc bench.

A first version of the fix kept the 8-fin supply switch. It settled as well, but its tail current was 5% low, so the switch was widened:

| Run | Seed, code | f_out | Duty at the end of each phase | Points | Iterations | CPU s |
|---|---|---|---|---|---|---|
| build/run/d13/a1_s10_35 (probe) | 10, 14 | 3.25 GHz | 49.89% | 38,003 | 135,897 | 249 |
| build/run/d13/a1_s6_35 (probe) | 6, 16 | 3.25 GHz | 51.03% | 38,003 | 135,448 | 249 |
| build/run/d13/check/mend-seed10 | 10, 14 | 3.25 GHz | 49.90% / 49.90% | 61,383 | 222,415 | 276 |
| build/run/d13/check/mend-seed6 | 6, 16 | 3.25 GHz | 51.04% / 50.84% | 61,383 | 222,793 | 275 |
| build/run/d13/check/mend-nominal-3g25 | none, 16 | 3.25 GHz | 50.01% / 50.04% / 49.96% | 83,341 | 303,846 | 398 |
| build/run/d13/check/mend-nominal-2g0 | none, 16 | 2.0 GHz | 50.02% / 49.99% / 50.03% | 78,182 | 243,938 | 438 |
| build/signoff-d13-mend-a1 (duty_preset) | none, 16 | 3.25 GHz | 50.05% | 28,651 | 101,520 | 183 |

With tests/faults/dcc_detector_phase.patch applied to a copy of the tree with the present OTA, `signoff sim` of dcc_preset gives 18.82% (build/run/d13/fault-tree/build/signoff-fault, 28,651 points, 100,120 iterations, 117 CPU s), so the fault still misses duty_preset.

## Trim step and offset
The detectors are unchanged. benches/dcc/model_figures.py gives the same DAC step before and after the change, 0.546% of duty a code at tt, with an OTA transconductance of 61.05 and 61.02 uS and a settling estimate of 25.10 and 25.11 ns (2.5 CPU s each). benches/dcc/offset_estimate.py over seeds 1 to 20 gives an OTA share of 0.527 and 0.533% sigma and an untrimmed error of 0.856 and 0.853% sigma, 2.66 and 2.65% at worst (38 and 43 CPU s).
