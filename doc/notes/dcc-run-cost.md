# Cost of the corrector runs

The corrector bench (benches/dcc/dcc.py on the deck benches/dcc/dcc.sp) runs one transient per corner and f_out: an untrimmed phase at 50% input from a verr preset, the trim through rtl/dcc_trim.sv in d_cosim with the clocked comparator deciding, then 35, 50 and 65% input, the first from the preset that follows the trim. CI runs it at tt, ss and ff and at 2.0 and 3.25 GHz. Its share is 30 CPU minutes a run as CI prints it under full load, where runs side by side take 1.4 to 2.2 times their idle CPU time, so a run should cost about 800 to 1,000 CPU s idle.

## Where the time goes
The corrector holds about 240 BSIM-CMG transistors, and the bench adds the kit inverters of the input clock, the reference and the eleven control bits (design review DR-32). At the 4 ps largest step (dcc-timestep.md) a run accepts 280 to 300 points a ns at 3.2 to 3.5 Newton iterations a point, and a point costs 10.5 to 12.7 ms of CPU at tt and ss with eight runs on the eight cores.

The trim is 45 reference cycles (180 ns) since TRIM_SETTLE_CYCLES is 4 (note "Trim trials shorter than the detectors' settling"), against 99 cycles (396 ns) before. The bench takes that length from the trim module itself, by running it alone in Icarus before the deck is written (`trim_cycles` in benches/dcc/corrector.py).

## Levers used
- Shorter trials. The detectors settle with about 2 ns (20 fF) and the stage1 hold ends about 8 ns after the strobe at tt (dcc-oneshot-ss.md), so a trial is four cycles and a strobe.
- A faster loop. With the 2 ns detectors and the 0.75 pF Miller capacitor the tails were about 15 ns at tt (build/dcc-dcc-tt-2g0 and -3g25, below), because the zero of the compensation now lay beyond the detector pole (note "Slow loop tail at ss after the second-stage change"). With 0.5 pF every running phase at tt came within 0.1% of its final duty in 26 to 56 ns.
- Phases that end once settled, planned from the 10 ns means of the runs below (`CORNER_PHASES` and `RUNNING` in benches/dcc/dcc.py).
- The verr preset starts the untrimmed and the first running phase near their final level, as before.
- The largest step is 4 ps at tt and ss and 3 ps at ff at both f_out. At ff and 2.0 GHz it was 2 ps, and 3 ps now holds there with the input clock off the 1 ns grid (dcc-timestep.md). A step above 4 ps was not tried on the closed loop.

## Runs
Schematic, `signoff sim benches/long/revel_duty_long.toml dcc --corner C --at f_out=F`, one ngspice thread each, four runs of this bench side by side with other benches on the eight cores (load average 7 to 8). No figure here is an idle one.

| Run | Corner, f_out | Design, phases (untrimmed, 35, 50, 65%) | Length | Result | Accepted points | Newton iterations | CPU s |
|---|---|---|---|---|---|---|---|
| build/dcc-dcc-tt-2g0 | tt, 2.0 GHz | 0.75 pF, 78, 80, 56, 48 ns | 442 ns | untrimmed, 50% and 65% phases still moving, code 15 | 123,894 | 392,070 | 1,348 |
| build/dcc-dcc-tt-3g25 | tt, 3.25 GHz | 0.75 pF, 62, 80, 56, 48 ns | 426 ns | untrimmed and 50% phases still moving, code 15 | 126,636 | 448,566 | 1,511 |
| build/dcc-dcc-tt-2g0-c05 | tt, 2.0 GHz | 0.5 pF, 78, 80, 56, 48 ns | 442 ns | met, 50.273 to 50.376%, code 15 | 123,896 | 392,156 | 1,298 |
| build/dcc-dcc-tt-3g25-c05 | tt, 3.25 GHz | 0.5 pF, 62, 80, 56, 48 ns | 426 ns | untrimmed phase still moving (-0.201%), after trim 50.258 to 50.329%, code 15 | 126,536 | 449,127 | 1,604 |
| build/dcc-dcc-ss-2g0 | ss, 2.0 GHz | 0.5 pF, 98, 88, 92, 64 ns | 522 ns | met, 50.365 to 50.381%, code 16 | 144,749 | 468,917 | 1,709 |
| build/dcc-dcc-ss-3g25 | ss, 3.25 GHz | 0.5 pF, 82, 84, 80, 60 ns | 486 ns | met, 50.544 to 50.615%, code 16 | 142,312 | 496,278 | 1,775 |
| build/dcc-dcc-ff-2g0 | ff, 2.0 GHz, 2 ps step | 0.5 pF, 78, 72, 64, 44 ns | 438 ns | met, 50.215 to 50.256%, code 15 | 231,057 | 650,548 | 2,345 |
| build/dcc-dcc-ff-3g25 | ff, 3.25 GHz, 3 ps step | 0.5 pF, 70, 72, 64, 44 ns | 430 ns | met, 50.045 to 50.092%, code 15 | 164,806 | 553,040 | 1,919 |
| build/dcc-dcc-tt-2g0-b | tt, 2.0 GHz | 0.5 pF, 78, 72, 64, 44 ns | 438 ns | met, 50.327 to 50.376%, code 15 | 122,802 | 388,397 | 1,423 |
| build/dcc-dcc-tt-3g25-b | tt, 3.25 GHz | 0.5 pF, 70, 72, 64, 44 ns | 430 ns | met, 50.264 to 50.331%, code 15 | 127,694 | 453,703 | 1,635 |
| build/dcc-dcc-ss-2g0-b | ss, 2.0 GHz | 0.5 pF, 86, 76, 68, 52 ns | 462 ns | met, 50.333 to 50.390%, code 16 | 128,126 | 413,356 | 1,517 |
| build/dcc-dcc-ss-3g25-b | ss, 3.25 GHz | 0.5 pF, 78, 76, 60, 48 ns | 442 ns | met, 50.949 to 51.050%, code 15 (duty_high_stretch missed) | 129,410 | 448,806 | 1,614 |
| build/dcc-dcc-ff-2g0-b | ff, 2.0 GHz, 3 ps step | 0.5 pF, 70, 72, 64, 36 ns | 422 ns | met, 50.192 to 50.260%, code 15 | 154,482 | 459,489 | 1,698 |
| build/dcc-dcc-ff-3g25-b | ff, 3.25 GHz, 3 ps step | 0.5 pF, 62, 68, 52, 36 ns | 398 ns | met, 50.043 to 50.092%, code 15 | 152,449 | 509,738 | 1,944 |

The trim is the same in every run of one corner and f_out, since the Miller capacitor is switched out during it.

## Settling on the present loop
Window end, from the start of the phase, after which the 10 ns means stay within 0.1% of the final duty:

| Corner, f_out | Untrimmed | 35% | 50% | 65% |
|---|---|---|---|---|
| tt, 2.0 GHz | 64 ns | 54 ns | 46 ns (still moving by 0.13% at 56 ns) | 28 ns |
| tt, 3.25 GHz | 54 ns (still moving by 0.2% at 62 ns) | 56 ns | 38 ns | 26 ns |
| ss, 2.0 GHz | 74 ns | 64 ns | 56 ns | 38 ns |
| ss, 3.25 GHz | 64 ns | 62 ns | 44 ns | 32 ns |
| ff, 2.0 GHz | 58 ns | 56 ns | 50 ns | 22 ns |
| ff, 3.25 GHz | 50 ns | 52 ns | 36 ns | 22 ns |

## Against the CI share
With the phases now in benches/dcc/dcc.py the runs are 398 to 462 ns long, against about 700 ns before. Under the full load of this machine they cost 1,423 and 1,635 CPU s at tt and 1,517 and 1,614 CPU s at ss, inside the 1,800 CPU s share if CI's load is like ours, but above the 800 to 1,000 CPU s idle that the share asks for at the heavier end of CI's load. At ff and 2.0 GHz the run cost 2,345 CPU s with the 2 ps step and 1,698 CPU s with 3 ps and its shorter phases. At ff and 3.25 GHz the 398 ns run cost 1,944 CPU s, more than the 430 ns run before it (1,919 CPU s) because the load rose, and it is over the share. The ff runs cost more a ns because of the 3 ps step.

## Still open
- The trim loads one code from the better code at tt and wherever the ripple share moves the passes apart (dcc-trim-ripple-window.md).
- The four-seed mismatch bench on the present corrector. Two seeds ran, two at a time, through `signoff sim benches/long/revel_duty_long.toml dcc_mismatch_long --corner tt -D seeds=2 -D parallel=2` (build/dcc-mismatch-2seeds, schematic, tt). Seed 1 at 2.0 GHz went from 49.572% before trim to 50.053 and 50.042% at 35 and 65% input (code 15, 1,346 CPU s), and seed 2 at 3.25 GHz from 49.231% to 49.861 and 49.788% (code 15, 1,515 CPU s). Every phase settled.
- An idle measurement of one run, which this machine did not give while it was shared.
