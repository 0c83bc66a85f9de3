# Corrector settling judged from enable

The row duty_settle asks the corrector to settle within 50 ±1.5% within 300 ns of enable. In the product the sequencer raises dcc_en on the trim's first cycle (SEQ_TRIM_START, together with trim_start), the trim module samples start one reference cycle later, and after the trim verr is preset for VERR_PRESET_CYCLES (10) reference cycles before the loop closes at the loaded code. The trim and the preset therefore lie inside the judged time.

## What changed
The dcc bench (benches/dcc/dcc.py on benches/dcc/dcc.sp) used to tie en high from the start, preset verr for 6 cycles after the trim and print settle_ns from the preset's release. The time from the rise of cal was printed beside it as enable_to_settle_ns. The deck now runs the product's sequence:

- The untrimmed phase runs with en high from the bench's verr preset, as before, and gives duty_before_trim.
- en goes low for three reference cycles at the trim's input duty. As in the sequencer, the wrapper presets verr while en is low, and the OTA holds stage1 low through its own en switch.
- The wrapper (benches/dcc/trim_cosim.sv) registers the bench's trim request into trim_start and raises en on the same refclk edge, and holds it high for the rest of the run. en reaches the corrector through a kit inverter like the other control bits.
- After the trim the wrapper presets verr for VERR_PRESET_CYCLES. benches/dcc/corrector.py reads the value from rtl/revel_pkg.sv and passes it to Icarus as a define, and the wrapper does not compile without it. The bench also checks the preset's measured length against it.
- The 35% phase now holds the whole preset ahead of its time after the release, so it is 16 ns longer than before at every corner.

The figures printed are:

| Figure | From | To |
|---|---|---|
| settle_ns | rise of en (the en net) | start of the first cycle after which every cycle of the 35% phase stays within 50 ±1.5% |
| settle_from_release_ns | fall of the verr preset after the trim | the same cycle |

Every clkout cycle from the rise of en counts, including the half-rate trim clock and the cycles under the preset. A run whose phases still move over their last window still fails. benches/dcc/test_settle.py checks both times on a synthetic run and fails a run in which en never rises, rises outside the en-low window or falls again before the end of the 35% phase.

At tt and 3.25 GHz the 239.5 ns consist of 4 ns from en to cal, the 180 ns trim, 4 ns from done to the preset, the 40 ns preset and 11.5 ns of settling after the release. The OTA starts from stage1 at VSS when en rises, so verr rises from 0.41 V to about 0.60 V within 1 ns, in the cycle before cal. The trim's discarded first strobe resets stage1, and every run below loaded the same code as the earlier runs at its corner (note "Cost of the corrector runs" and the README).

## Runs
Schematic design runs, `signoff sim signoff/revel_duty.toml dcc --corner C --at f_out=F --out build/s-...`, one ngspice thread each, two runs side by side on a lightly loaded machine (load average 1 to 2). The CPU times are therefore lower than the loaded figures of the earlier runs and cannot be compared with them. Every run completed ("run completed" in its log).

| Run | Corner, f_out | Length | settle_ns | settle_from_release_ns | Duty after trim | Code (pass 1) | Duty error before trim | Accepted points | Newton iterations | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| build/s-tt-325 | tt, 3.25 GHz | 462 ns | 239.54 | 11.54 | 50.264 to 50.331% | 15 (7) | 0.170% | 137,230 | 488,460 | 561.7 |
| build/s-tt-2g0 | tt, 2.0 GHz | 470 ns | 241.37 | 13.37 | 50.326 to 50.376% | 15 (7) | 0.071% | 131,780 | 417,810 | 471.7 |
| build/s-ss-325 | ss, 3.25 GHz | 474 ns | 242.95 | 14.95 | 50.949 to 51.043% | 15 (7) | 0.605% | 138,780 | 484,470 | 496.3 |
| build/s-ss-2g0 | ss, 2.0 GHz | 494 ns | 241.39 | 13.39 | 50.333 to 50.385% | 16 (7) | 0.409% | 137,060 | 444,620 | 458.0 |
| build/s-ff-325 | ff, 3.25 GHz, 3 ps step | 430 ns | 240.44 | 12.44 | 50.042 to 50.090% | 15 (7) | 0.373% | 164,690 | 552,280 | 555.8 |
| build/s-ff-2g0 | ff, 2.0 GHz, 3 ps step | 454 ns | 241.85 | 13.85 | 50.192 to 50.260% | 15 (7) | 0.193% | 166,280 | 495,820 | 506.8 |

Every run met duty_low, duty_high (50 ±1.5% after trim) and duty_settle (at most 300 ns). The worst settle_ns, 243.0 ns at ss and 3.25 GHz, leaves 57 ns to the limit. At ss and 3.25 GHz the stretch row duty_high_stretch is missed at 51.043% against 51%, as in the earlier run of that corner, because the trim loads code 15 where 16 is the better code (trim_landing and duty_high_stretch in signoff/pending).

## In CI
The CI run on 2b3bc31 gave the same settling figures at every corner and output frequency as the
runs above (239.5 to 243.0 ns from enable), at 688 to 932 CPU s a run under full load. The
mismatch bench shares the deck, and its four seeds in the same run met both mismatch rows
(49.166 to 50.674% after trim, 4,192 CPU s for the four). The comparator-offset case shares the
deck too and has not been run since.
