# Slow loop tail at ss after the second-stage change

## What failed
Once the OTA's second stage ran at twice the tail current (note "verr dragged out of the alter window at the preset release"), the dcc bench at ss gave no figure at either f_out. The run was `signoff sim benches/long/revel_duty_long.toml dcc --corner ss` on the schematic with the 10 kOhm nulling resistor.

| f_out | Phases still moving | Drift over the last 10 ns | Same phases before the change |
|---|---|---|---|
| 2.0 GHz | 35% after the trim, 65% | -0.157%, +0.163% | -0.042%, +0.093% |
| 3.25 GHz | untrimmed | -0.284% | settled (51.00%) |

We fitted a single exponential to the last 50 ns of each phase (5 ns window duties read from the run's saved waveforms). At 2.0 GHz the untrimmed, 35%, 50% and 65% phases gave 28.5, 17.1, 26.9 and 18.1 ns, against 24.2, 8.8, 23.4 and 14.4 ns before the change. Single-cycle duties scattered by only 0.01 to 0.03% about the trend, so there was no limit cycle. verr stayed between 0.32 and 0.47 V and stage1 within 10 mV of the mirror gate, so no stage sat at a rail.

## Cause
The zero of the Miller compensation moved in. With the nulling resistor R1, the OTA takes the detector difference to verr as gm1 (1 + s τz) / (s Cc), where τz = Cc (R1 - 1/gm2). Doubling the second-stage current raised gm2, and τz grew by about 70%. Read as Cc (R1 - 1/gm2), the measured τz puts 1/gm2 at 5 to 6 kOhm before the change and about 1.6 kOhm after it:

| OTA | τz at tt | τz at ss | τz at ff |
|---|---|---|---|
| before the change, R1 10k | 3.67 ns | 5.42 ns | |
| present, R1 10k | 6.36 ns | 9.35 ns | 3.93 ns |
| present, R1 6k | 3.37 ns | 5.05 ns | 2.02 ns |
| present, R1 5k | 2.62 ns | 3.97 ns | 1.54 ns |
| detector RC (150k and 33f, scaled) | 4.95 ns | 7.13 ns | 3.17 ns |

τz is read from the phase lead of the OTA's open-loop gain at 3.16 MHz. These AC runs hold verr at 0.39 to 0.45 V through a slow servo on one input and load verr with the duty-alter. The change did not move the OTA's transconductance (39.1 uS at ss, 56.3 uS at tt) or its DC gain.

The corrector's loop is L(s) = ωc (1 + s τz) / (s (1 + s τd)), with τd the detector's RC. Its slow pole solves τd s² + (1 + ωc τz) s + ωc = 0. The proportional term ωc τz therefore slows the tail once τz passes τd, and with τz = τd the tail is exactly 1/ωc. With ωc = 1/26 ns, the value that the 50% phase at ss and 2.0 GHz implies, the slow pole is 29 ns for the present OTA and 23.5 ns for the earlier one. The fits gave 27 to 29 ns and 23 to 24 ns.

We also drove the OTA alone with the detector outputs recorded in the ss run, with verr loaded by the duty-alter on the recorded clock. It reproduced verr's rate within 1%, also with the detector ripple averaged out or the clock stopped, so neither the ripple nor the duty-alter's kicks slow the tail.

The untrimmed phase has a second cause. At power-up the preset releases verr at 0.33 to 0.36 V instead of 0.40 V, so the phase starts near 64% duty. The preset has to charge the Miller capacitor while stage1 follows it through its hold to the mirror gate, and the second stage opposes. With the preset on, verr sees 5.0 kOhm at DC but 3.2 kOhm above 30 MHz (3.7 kOhm with the earlier second stage), and the difference settles with about 17 ns at ss.

## Fix
R1 is 5 kOhm (times rfactor). The zero then sits near half the detector time constant at every corner (τz/τd is 0.53, 0.56 and 0.49 at tt, ss and ff), which shortens the ss tails. At tt and ff the loop overshoots by under 1% after the preset and settles within 65 ns. R1 carries no DC current, so the mend of the second stage is kept: over seeds 1 to 20 the source over sink is still 1.48 at worst (`benches/dcc/ota_slew.py`, tt, log sigma 0.165, 11.0 CPU s).

## Runs
The design runs below are benches/dcc/preset_check.py on the schematic without mismatch. Each holds the trim code that the bench's trim loads and starts its first phase from the verr preset at power-up, as the bench's untrimmed phase does. A 35% first phase is therefore harder than the bench's 35% phase, which starts after the trim with the detectors settled. The time constants are the fits of the last 50 ns.

| Run | R1 | Corner, f_out, code | Phases | Duty at the end (drift over the last 10 ns) | Fitted tails | Points | Iterations | CPU s |
|---|---|---|---|---|---|---|---|---|
| build/run/dcc2/a0-ss-2g0 | 10k | ss, 2.0 GHz, 15 | 35:104, 50:108, 65:80 | 51.56% (-0.514%, moving), 50.69% (+0.102%), 50.76% (+0.161%, moving) | 22.9, 27.3, 17.7 ns | 83,509 | 274,807 | 396 |
| build/run/dcc2/a0-ss-3g25 | 10k | ss, 3.25 GHz, 16 | 50:98, 65:80 | 51.27% (-0.264%, moving), 50.78% (+0.088%) | 17.9, 16.9 ns | 54,069 | 199,368 | 280 |
| build/run/dcc2/a1-rz6-ss-2g0 | 6k | ss, 2.0 GHz, 15 | 35:104, 50:108, 65:80 | 51.14% (-0.306%, moving), 50.78% (+0.082%), 50.90% (+0.065%) | 18.6, 22.9, 12.1 ns | 83,509 | 274,606 | 548 |
| build/run/dcc2/a1-rz6-ss-3g25 | 6k | ss, 3.25 GHz, 16 | 50:98, 65:80 | 51.04% (-0.149%), 50.86% (+0.030%) | 13.2, 11.3 ns | 54,069 | 199,313 | 286 |
| build/run/dcc2/a1-rz6-tt-3g25 | 6k | tt, 3.25 GHz, 16 | 35:90, 65:80 | 50.04% (+0.014%), 49.97% (+0.001%) | | 52,031 | 188,264 | 275 |
| build/run/dcc2/a2-rz5-ss-2g0 | 5k | ss, 2.0 GHz, 15 | 35:104, 50:108, 65:80 | 51.05% (-0.228%, moving), 50.80% (+0.074%), 50.92% (+0.040%) | 17.4, 21.6, 10.5 ns | 83,509 | 274,336 | 423 |
| build/run/dcc2/a2-rz5-ss-3g25 | 5k | ss, 3.25 GHz, 16 | 50:98, 65:80 | 50.99% (-0.119%), 50.87% (+0.017%) | 11.9, 9.7 ns | 54,069 | 199,252 | 279 |
| build/run/dcc2/a2-rz5-tt-3g25 | 5k | tt, 3.25 GHz, 16 | 35:90, 65:80 | 50.06% (-0.001%), 49.97% (+0.002%), overshoot 0.85% | | 52,031 | 187,854 | 297 |
| build/run/dcc2/a2-rz5-ff-3g25 | 5k | ff, 3.25 GHz, 16 | 35:90, 65:80 | 49.65% (+0.003%), 49.61% (-0.001%), overshoot 0.85% | | 67,095 | 223,573 | 302 |

With 5 kOhm, `signoff sim signoff/revel_duty.toml dcc_preset --corner tt` gives 50.06% (build/signoff-dcc-preset-tt-b1, 28,651 points, 101,400 iterations, 168 CPU s), inside the row's 48.5 to 51.5%.

The AC runs, the replay of the recorded detector outputs and the preset impedance were built by the same deck pieces from scratch scripts (about 480 CPU s in all). They are design runs and were not kept.

## Result
The dcc bench with 5 kOhm (`signoff sim benches/long/revel_duty_long.toml dcc --corner C -j 2`, schematic) settled every phase at ss, tt and ff:

| Corner, f_out | Run | Passes, final | Untrimmed (drift) | After trim, 35% / 50% / 65% | Worst drift after trim | Settle | Points | Iterations | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| ss, 2.0 GHz | build/signoff-dcc-ss-b1 | 7 + 7, 15 | 50.64% (-0.077%) | 50.96 / 50.78 / 50.92% | 0.071% | 38.4 ns | 169,241 | 553,600 | 883 |
| ss, 3.25 GHz | build/signoff-dcc-ss-b1 | 7 + 7, 15 | 51.00% (-0.133%) | 51.31 / 51.23 / 51.29% | 0.037% | 42.6 ns | 165,564 | 597,913 | 949 |
| tt, 2.0 GHz | build/signoff-dcc-tt-b1 | 7 + 8, 16 | 50.02% (-0.005%) | 50.00 / 50.02 / 50.02% | 0.002% | 24.4 ns | 159,066 | 494,743 | 945 |
| tt, 3.25 GHz | build/signoff-dcc-tt-b1 | 7 + 7, 15 | 50.04% (+0.003%) | 50.58 / 50.50 / 50.46% | 0.001% | 16.2 ns | 168,637 | 603,282 | 1,164 |
| ff, 2.0 GHz (2 ps step) | build/signoff-dcc-ff-b1 | 7 + 8, 16 | 49.81% (-0.012%) | 49.81 / 49.78 / 49.79% | 0.006% | 23.9 ns | 298,638 | 816,315 | 1,948 |
| ff, 3.25 GHz (3 ps step) | build/signoff-dcc-ff-b1 | 7 + 7, 15 | 49.77% (+0.000%) | 50.40 / 50.34 / 50.36% | 0.001% | 18.0 ns | 217,389 | 712,473 | 1,693 |

With 10 kOhm the same benches (build/signoff-dcc-ss and -tt) gave settle times of 50.4 and 61.1 ns at ss and 14.9 and 14.3 ns at tt (2.0 and 3.25 GHz). At tt and 2.0 GHz the first entry into 50 ±1.5% after the preset now comes 9.5 ns later. Its cause has not been traced, and the figure stays far inside 300 ns.

duty_low, duty_high and duty_settle are met at every corner and f_out. duty_high_stretch (51%) is missed at ss and 3.25 GHz with 51.31%, one code above the untrimmed 51.00% (note "Trim one code from the better code at 3.25 GHz").

The untrimmed phase at ss and 3.25 GHz has the least margin of the run, -0.133% against the 0.15% rule, because of its starting error after the power-up preset. A preset that does not charge the Miller capacitor against the second stage, or a stiffer one, would remove most of it. Neither has been tried.
