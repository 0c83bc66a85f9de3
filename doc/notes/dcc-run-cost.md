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

## Attempts
- Shorter trim trials. At tt every decision in the two a1 runs already had its final sign 4 ns before the strobe, so TRIM_SETTLE_CYCLES = 4 would have decided the same and saved 32 ns a run. It stays at 5 because the stage1 short after each strobe is an RC one-shot that scales with rfactor and cfactor. At ss it lasts about 14 ns, which would leave about 2 ns of integration in a 16 ns trial. A shorter trial needs a shorter one-shot and a trim run at ss.
- Phases that end once settled. The duty is now judged (the last two 10 ns windows of a phase must agree within 0.15%), and the OTA was made faster (dcc-loop-slew.md, dcc-preset-release.md), so the 50% and 65% phases settle within about 45 ns of a 15% step. The earlier phases had been shorter than the loop needed, and the 35% phase must now slew verr from the preset level, so the run grew from 478 to 506 ns, and to 566 ns once the ss run showed a slower tail. The input clock is written into the deck before the run, so no phase can end on a measured condition. The lengths are fixed, and the bench fails when a phase has not settled.
- Step at ff. The ff runs need a 3 ps step (dcc-timestep.md), which costs about a third more than 4 ps.

A 506 ns run cost 1,292 to 1,828 CPU s, so six runs of 566 ns will take about 2.8 CPU hours against the 36 minute budget. The bench stays a long run (make dcc) outside CI.
