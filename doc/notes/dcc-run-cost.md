# Cost of the corrector runs

The corrector bench (benches/dcc/dcc.py on the deck benches/dcc/dcc.sp) runs one transient per corner and f_out: an untrimmed phase at 50% input from a verr preset, the trim through rtl/dcc_trim.sv in d_cosim with the clocked comparator deciding, then 35, 50 and 65% input, the first from the preset that follows the trim. CI runs it at tt, ss and ff and at 2.0 and 3.25 GHz. Its share is 30 CPU minutes a run as CI prints it under full load, where runs side by side take 1.4 to 2.2 times their idle CPU time, so a run should cost about 800 CPU s idle.

## Where the time goes
The corrector holds about 240 BSIM-CMG transistors, and the bench adds the kit inverters of the input clock, the reference and the eleven control bits (design review DR-32). At the 4 ps largest step (dcc-timestep.md) a run accepts about 300 points a ns at 3.5 Newton iterations a point. With junction areas on every transistor and the kit inverters the bench costs about 15 ms of CPU a point at tt on the shared machine (load average 5 to 7), against 8 to 10 ms in the earlier runs below, so a ns costs about 4.5 CPU s.

The nearest-code trim (TRIM_SETTLE_CYCLES = 10, a discarded first strobe, two passes of four trials) lasts 99 reference cycles, 396 ns, which alone is more than the run's share (dcc-trim-length.md). The bench takes that length from the trim module itself, by running it alone in Icarus before the deck is written (`trim_cycles` in benches/dcc/corrector.py).

## Levers used
- Phases that end once settled. The deck is one transient with the input clock written before the run, so the lengths are planned from measured settling. In build/dccb-dcc-tt-3g25-a1 (tt, 3.25 GHz, before the nearest-code trim) the 10 ns means came within 0.1% of their final duty 58, 64, 42 and 24 ns into the untrimmed, 35, 50 and 65% phases. The phases are now 74, 88, 68 and 68 ns at tt and ff and 3.25 GHz (they were 98, 104, 92 and 80 ns), and every phase of that run settled within 0.05% over its last window. At tt and 2.0 GHz a 74 ns untrimmed phase still moved by 0.20% over its last window (build/dccb-dcc-tt-2g0), so at 2.0 GHz it is 98 ns again. At ss, where the loop's tail is slowest, both f_out keep the lengths with which the earlier ss runs settled (98, 104, 92 and 80 ns at 3.25 GHz and 126, 104, 108 and 80 ns at 2.0 GHz).
- The verr preset starts the untrimmed and the first running phase near their final level, as before. The 50 and 65% phases start from the settled level of the phase before.
- The largest step stays 4 ps at tt and ss, 3 ps at ff and 2 ps at ff and 2.0 GHz (dcc-timestep.md).
- Shorter trim trials were not taken. The logic bench loads wrong codes with trials shorter than 10 cycles (note "Trim trials shorter than the detectors' settling"), so TRIM_SETTLE_CYCLES was left alone.

## Runs
Schematic, `signoff sim signoff/revel_duty.toml dcc` unless named otherwise, one ngspice thread each, on a machine shared with other runs (load average 5 to 7), so no figure here is an idle one.

| Run | Corner, f_out | Trim | Length | Accepted points | Newton iterations | CPU s |
|---|---|---|---|---|---|---|
| build/dccb-base-tt-3g25 (earlier bench, `benches/long/revel_duty_long.toml`) | tt, 3.25 GHz | 48 cycles | 566 ns | stopped by hand after 1,860 CPU s to free its core, not finished | | |
| build/dccb-dcc-tt-3g25-a1 (kit-inverter controls, trim of 48 cycles) | tt, 3.25 GHz | 48 cycles | 490 ns | 145,537 | 514,466 | 2,235 |
| build/dccb-dcc-tt-2g0 (nearest-code trim, 74 ns untrimmed phase) | tt, 2.0 GHz | 99 cycles | 694 ns | 194,040 | 590,815 | 2,581 |
| build/dccb-dcc-tt-3g25 (nearest-code trim) | tt, 3.25 GHz | 99 cycles | 694 ns | stopped by the bench's 50 minute limit at 689.6 ns | | about 2,950 when stopped |

With the nearest-code trim a run at tt therefore costs about 2,600 to 3,000 CPU s on the shared machine, three to four times the aim of 800 CPU s, and the tt run at 3.25 GHz did not end within 50 minutes of wall time while three corrector runs and other benches shared the machine. The trim takes 57% of each run. Without it (the a1 run, 48 cycles) the same bench cost 2,235 CPU s for 490 ns. The per-point cost under this load (13.3 to 15.4 ms) against the 8 to 10 ms of the earlier runs has not been split between the kit inverters, the junction areas and the load.

## Still open
- The trim's length (dcc-trim-length.md).
- An idle measurement of one run, which this machine did not give while it was shared.
- The ss and ff runs and the mismatch run with the nearest-code trim. The ss run at 3.25 GHz (build/dccb-dcc-ss-3g25, 770 ns planned) was stopped by the 50 minute limit at about 691 ns after about 2,800 CPU s.

## Figures of the tt run at 2.0 GHz
build/dccb-dcc-tt-2g0 (schematic, nearest-code trim, detectors with the VDD-over-R reference) discarded its first strobe and then tried 8.5, 12.5 and 14.5 in pass 1 and 23.5, 19.5 and 17.5 in pass 2 after 16.5 and 15.5. It loaded code 16 (pass 1 code 7) without fail. After trim the output was 49.916, 49.827 and 49.911% at 35, 50 and 65% input, settle_ns 24.9 ns from the preset release and enable_to_settle_ns 448.9 ns from the rise of cal. The detector slope was 4.80 mV a code from the operating points and 4.42 mV a code from the trials. The untrimmed phase ended at 50.04% but still moved by 0.20%, so the bench printed no untrimmed error and failed.

## Short preset check
The dcc_preset bench with its controls through kit inverters and the trim_half port held low (`signoff sim signoff/revel_duty.toml dcc_preset --corner tt`, build/dccb-dcc-preset-tt, schematic) met duty_preset at 49.908% with 35% input, drift 0.042% over its last window (28,357 points, 99,852 Newton iterations, 371 CPU s on the shared machine).
