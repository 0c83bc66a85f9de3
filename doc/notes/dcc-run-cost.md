# Cost of the corrector runs

The corrector bench (benches/dcc/dcc.py) runs one transient per corner and f_out: an untrimmed phase at 50% input from a verr preset, the two-pass trim through rtl/dcc_trim.sv in d_cosim, then 35, 50 and 65% input, the first from the preset that follows the trim. The budget for its six runs is 36 CPU minutes, about 360 CPU s a run.

## Where the time goes
The corrector holds about 200 BSIM-CMG transistors, most of them the unit devices of the detector sources and the OTA (dcc-mismatch.md). At the 4 ps largest step (dcc-timestep.md) a run accepts 250 to 300 points a ns at about 3.5 Newton iterations a point, which costs 2.5 to 3.1 CPU s a ns. A run of 360 CPU s therefore holds about 120 to 140 ns, and the trim alone takes 192 ns (eight trials of six refclk cycles).

## Runs
Every run below is `signoff sim benches/long/revel_duty_long.toml dcc` on the schematic, one ngspice thread each, two runs side by side. The CPU seconds per point rose by up to a tenth when the machine was fully loaded.

| Run | Corner, f_out | Length | Accepted points | Newton iterations | CPU s |
|---|---|---|---|---|---|
| build/signoff-dcc-tt-2g0-a1 (1.5 pF) | tt, 2.0 GHz | 478 ns | 132,659 | 406,753 | 1,189 |
| build/signoff-dcc-tt-3g25-a1 (1.5 pF) | tt, 3.25 GHz | 478 ns | 142,678 | 505,008 | 1,473 |
| build/signoff-dcc-tt-2g0-a2 (0.75 pF) | tt, 2.0 GHz | 470 ns | 130,510 | 399,213 | 1,338 |
| build/signoff-dcc-tt-3g25-a2 (0.75 pF) | tt, 3.25 GHz | 470 ns | 139,979 | 493,946 | 1,614 |
| build/signoff-dcc-tt-2g0-a4 (preset mended) | tt, 2.0 GHz | 506 ns | 140,548 | 431,494 | 1,292 |
| build/signoff-dcc-tt-3g25-a4 (preset mended) | tt, 3.25 GHz | 506 ns | 150,892 | 536,359 | 1,560 |
| build/signoff-dcc-ss-3g25-a4 | ss, 3.25 GHz | 506 ns | 148,033 | 531,170 | 1,530 |
| build/signoff-dcc-ff-3g25-a4 (3 ps step) | ff, 3.25 GHz | 506 ns | 194,362 | 633,603 | 1,828 |
| build/signoff-dcc-ff-2g0-a4 (3 ps step) | ff, 2.0 GHz | stopped at 243 ns | 88,202 | 493,078 | 656 |
| build/signoff-dcc-ff-2g0-a5 (2 ps step) | ff, 2.0 GHz | stopped at 480 ns | 251,714 | 676,133 | 1,024 |
| build/signoff-dcc-ff-2g0-a6 (2 ps step, clock start moved) | ff, 2.0 GHz | 566 ns | 298,612 | 815,282 | 1,381 |
| build/signoff-dcc-ss-2g0-a5 (ss phases lengthened) | ss, 2.0 GHz | 610 ns | 167,324 | 545,385 | 858 |
| build/signoff-dcc-ss-2g0-a6 (clock start moved) | ss, 2.0 GHz | 610 ns | 169,223 | 553,823 | 883 |

The four 2.0 GHz runs at the bottom cost 4.1 to 5.2 ms a point with the machine's load average at 5 to 7, against 9.2 to 10.3 ms in the earlier runs. The cause of that difference has not been found, so their CPU seconds are not comparable with the rows above. At 2.0 GHz a run takes about 275 points a ns at 4 ps and 530 at 2 ps.

## Attempts
- Shorter trim trials. At tt every decision in the two a1 runs already had its final sign 4 ns before the strobe, so TRIM_SETTLE_CYCLES = 4 would have decided the same and saved 32 ns a run. It stays at 5 because the stage1 short after each strobe is an RC one-shot that scales with rfactor and cfactor. At ss it lasts about 14 ns, which would leave about 2 ns of integration in a 16 ns trial. A shorter trial needs a shorter one-shot and a trim run at ss.
- Phases that end once settled. The duty is now judged (the last two 10 ns windows of a phase must agree within 0.15%), and the OTA was made faster (dcc-loop-slew.md, dcc-preset-release.md), so the 50% and 65% phases settle within about 45 ns of a 15% step. The earlier phases had been shorter than the loop needed, and the 35% phase must now slew verr from the preset level, so the run grew from 478 to 506 ns, and to 566 ns once the ss run showed a slower tail. At ss and 2.0 GHz the tail is slower again (24 ns), so that run alone lasts 610 ns (dcc-loop-slew.md). The input clock is written into the deck before the run, so no phase can end on a measured condition. The lengths are fixed, and the bench fails when a phase has not settled.
- Step at ff. The ff runs need a 3 ps step (dcc-timestep.md), which costs about a third more than 4 ps. At 2.0 GHz the ff run needs 2 ps, and it went through only once the input clock's edges were kept off the reference grid. Whether 3 ps would do there with the moved clock has not been run.

A 506 ns run cost 1,292 to 1,828 CPU s, so the six runs (566 ns, 610 ns at ss and 2.0 GHz) will take about 2.8 CPU hours against the 36 minute budget. The bench stays a long run (make dcc) outside CI.
