# Duty-cycle corrector

The corrector follows the negative-feedback scheme of "Duty Cycle Correction Using Negative Feedback Loop: An analog solution" (Sections II.A to II.C): a ratioed duty-alter stage, two average-value detectors and an amplifier that drives the error voltage until the detector outputs agree. No reference voltage is used. spice/dcc.spice holds the cell `dcc`.

## Signal path
- dcc_alter has two ratioed stages. Each has a clock-driven PMOS pull-up and a verr-driven NMOS pull-down (both l=60n), followed by an inverter. A higher verr lengthens the high time of the alter output.
- dcc_mux is a pass-gate mux. It passes the alter output while cal=0 and the half-rate trim clock (div2 qb) while cal=1.
- clk_buffer is three tapered inverters into the 40 fF load. clkout is inverted with respect to clkin. A small inverter at the load node gives clkout_n, which the detectors use only while swap=1.
- dcc_detector holds both detectors. A cross-coupled NOR pair makes two gate signals that are never both high. Detector A steers its source current into its RC while the selected phase is high, detector B while it is low. swap=1 selects clkout_n instead of clkout.
- dcc_ota is a two-stage amplifier with a Miller capacitor (0.5 pF) and zero-nulling resistor (5 kOhm, note "Slow loop tail at ss after the second-stage change"). The capacitor connects on the verr side through a switch that opens while cal=1. The second stage runs at twice the tail current, so that under mismatch it still outruns the tail and stage1 cannot drag verr down when the preset releases (note "verr dragged out of the alter window at the preset release").

Detector B feeds the mirror side of the OTA. A clkout duty above 50% raises detector A, which raises verr and so lowers the clkout duty.

## Matching
Threshold mismatch is held down by averaging and degeneration, so that the untrimmed error stays well inside the trim range.

| Part | Construction |
|---|---|
| Detector sources | 16 unit PMOS (l=60n, 1 fin) per detector, 30 kOhm to VDD under each group (about 0.13 V) |
| Detector bias | A replica group (one 16-fin PMOS with the same resistor and a mid-code copy of the DAC load) carries one vbn unit current and sets the gate of both groups |
| OTA input pair | 16 unit PMOS (l=60n, 1 fin) per side on a tail of 4 unit PMOS from vbp |
| OTA load | 16 unit NMOS (l=60n, 1 fin) per side, in weak inversion so the mirror level stays near 0.22 V |
| OTA second stage | 8 unit PMOS (l=60n, 1 fin) as the source at twice the tail current, and four 16-fin NMOS, four load groups, so there is no systematic offset |

The replica's own mismatch moves both detectors together and cancels. The detector resistors are 100 kOhm and the capacitors 20 fF, so the outputs sit near 0.24 V at 50% duty with a time constant near 2 ns (note "Trim trials shorter than the detectors' settling").

## Trim
The trim DAC is a set of ideal resistors (5 MOhm for the LSB, halving up to bit 4) from trim[4:0] into the source node of detector A, with a fixed mid-code copy (code 16) on detector B. A higher code raises detector A's current and lowers the output duty. Because the DAC moves the source bias, its step follows the same degeneration as the threshold offsets it cancels.

The logic's dcc_trim runs two 4-bit SAR passes on the half-rate clock, the second with swap=1, and loads the sum of the two pass codes. During trim:
- the mux sends the trim clock to the buffer, the Miller capacitor is switched out, and stage1 integrates the detector difference;
- after each strobe falls, a one-shot in the OTA shorts stage1 to the mirror gate for about 8 ns at tt (about 12 ns at ss) while the detectors settle to the new code, so each decision sees only the new residual;
- the comparator decides on stage1 against the mirror gate (the OTA's own balanced level) at the rising edge of cmp_clk.

cmp_out is 1 when stage1 is above the mirror gate, that is, when detector B reads above detector A. The code must then rise, which is the trim module's rule. TRIM_SETTLE_CYCLES is 4, so a trial takes 20 ns with its strobe cycle, and the discarded strobe and both passes take 180 ns.

## Control

| Signal | Effect |
|---|---|
| en=0 | OTA supply off, verr held at the preset level (0.42 V from a 6k/9k divider) |
| en=1 | Loop runs |
| verr_preset=1 | OTA biased with stage1 held at the mirror gate, verr forced to the preset level through a 16-fin pass gate |
| cal=1 | Trim clock to the buffer, Miller capacitor switched out. en must be 1 for the OTA to run |
| swap=1 | Detector phases exchanged |
| trim[4:0] | DAC into the source of detector A, mid-code 16 matches detector B |
| cmp_clk | Comparator strobe on the rising edge; also starts the stage1 reset on its falling edge |
| cmp_out | 1 asks for a higher trim code |
| vbn | Sets the detector current through the replica |
| vbp | Sets the OTA tail and second-stage currents |

## Results
Schematic figures from the dcc bench (benches/dcc/dcc.py through `signoff sim`, no mismatch). A run trims once and then steps the input duty. The phases are 98 ns untrimmed at 50% from a verr preset, 192 ns of trim, then 35% for 104 ns (from the preset after the trim), 50% for 92 ns and 65% for 80 ns. Each duty is the mean over the last 10 ns window of its phase, and the run fails when that window differs from the one before by more than 0.15%.

| Corner, f_out | Run | Pass codes | Final | Trim clock duty, pass 1 / 2 | Untrimmed | After trim, 35% / 50% / 65% input | Settle | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt, 2.0 GHz | build/signoff-dcc-tt-2g0-a4 | 7 + 8 | 16 | 50.08 / 50.08% | 50.08% | 50.02 / 49.96 / 50.02% | 30.8 ns | 1,292 |
| tt, 3.25 GHz | build/signoff-dcc-tt-3g25-a4 | 7 + 8 | 16 | 50.13 / 50.14% | 50.03% | 50.07 / 50.04 / 49.95% | 25.1 ns | 1,560 |
| ss, 3.25 GHz | build/signoff-dcc-ss-3g25-a4 | 7 + 7 | 15 | 50.19 / 50.20% | 51.34%, moving | 51.30 / 51.05 / 51.15%, the last two moving | 41.7 ns | 1,530 |
| ss, 2.0 GHz | build/signoff-integ-dcc-ss-2.0e9 (lengthened phases) | 7 + 7 | 15 | 50.10 / 50.11% | 51.04%, moving | 50.98 / 50.60 / 50.87%, the 50% phase moving by +0.16% | 37.3 ns | 1,380 |
| ss, 3.25 GHz | build/signoff-integ-dcc-ss-3.25e9 (lengthened phases) | 7 + 7 | 15 | 50.19 / 50.20% | 51.00% | 51.30 / 51.21 / 51.26% | 42.0 ns | 1,514 |
| ff, 3.25 GHz | build/signoff-dcc-ff-3g25-a4 | 7 + 8 | 16 | 50.14 / 50.15% | 49.73% | 49.73 / 49.71 / 49.61% | 25.1 ns | 1,828 |
| ss, 2.0 GHz | build/signoff-dcc-ss-2g0-a6 (126 and 108 ns phases) | 7 + 7 | 15 | 50.10 / 50.11% | 50.66% | 50.98 / 50.76 / 50.87% | 36.4 ns | 883 |
| ff, 2.0 GHz | build/signoff-dcc-ff-2g0-a6 (2 ps step) | 7 + 8 | 16 | 50.10 / 50.10% | 49.81% | 49.81 / 49.79 / 49.79% | 32.9 ns | 1,381 |
| tt, 2.0 GHz | build/signoff-dcc-tt-b1 (present OTA) | 7 + 8 | 16 | 50.08 / 50.08% | 50.02% | 50.00 / 50.02 / 50.02% | 24.4 ns | 945 |
| tt, 3.25 GHz | build/signoff-dcc-tt-b1 (present OTA) | 7 + 7 | 15 | 50.13 / 50.14% | 50.04% | 50.58 / 50.50 / 50.46% | 16.2 ns | 1,164 |
| ss, 2.0 GHz | build/signoff-dcc-ss-b1 (present OTA) | 7 + 7 | 15 | 50.11 / 50.11% | 50.64% | 50.96 / 50.78 / 50.92% | 38.4 ns | 883 |
| ss, 3.25 GHz | build/signoff-dcc-ss-b1 (present OTA) | 7 + 7 | 15 | 50.19 / 50.20% | 51.00% | 51.31 / 51.23 / 51.29% | 42.6 ns | 949 |
| ff, 2.0 GHz | build/signoff-dcc-ff-b1 (present OTA, 2 ps step) | 7 + 8 | 16 | 50.10 / 50.10% | 49.81% | 49.81 / 49.78 / 49.79% | 23.9 ns | 1,948 |
| ff, 3.25 GHz | build/signoff-dcc-ff-b1 (present OTA) | 7 + 7 | 15 | 50.15 / 50.15% | 49.77% | 50.40 / 50.34 / 50.36% | 18.0 ns | 1,693 |

These runs used phases of 78 ns untrimmed and 72 and 60 ns at 50 and 65% input. At ss the loop's tail is slower (dcc-loop-slew.md), so the ss run failed its settling judgement, and the untrimmed, 50% and 65% phases are now 98, 92 and 80 ns. With these lengths ss at 3.25 GHz settled and met the rows, while at 2.0 GHz the untrimmed and 50% phases still moved by 0.28 and 0.16% in their last window, so that run gave no figure. At ss and 2.0 GHz the loop's tail is about 24 ns, so there the untrimmed and 50% phases are 126 and 108 ns, and that run met the rows (dcc-loop-slew.md). ff runs with a 3 ps step, and with 2 ps at 2.0 GHz, where the input clock also starts 87.5 ps later so that its edges keep off the edges of refclk and of the trim module (dcc-timestep.md). The two 2.0 GHz rows at the bottom were run with that start. The tt row at 2.0 GHz comes from the earlier start. At ss the two starts gave the same codes and duties within 0.004%.

The final code is the sum of the pass codes plus one. The settle times in the table above ran from the preset release after the trim until every later cycle stayed within 50 ±1.5%. The bench now times settle_ns from the rise of en, with the trim and the preset inside it (dcc-settle-from-enable.md).

The runs above the b1 rows used the OTA with a single 4-fin second-stage source and tail. The b1 rows are the present OTA with the 5 kOhm nulling resistor, and every phase of them settled. At 3.25 GHz the trim loads code 15 where 16 leaves less error (note "Trim one code from the better code at 3.25 GHz").

A short run from a verr preset at mid-code and input duty 35% (benches/dcc/dcc_preset.py, tt, 3.25 GHz, build/signoff-dcc-preset-a3) gives 50.02% after 90 ns (258 CPU s), and 50.04% with the present OTA (build/signoff-d13-mend-a2, 131 CPU s). With tests/faults/dcc_detector_phase.patch applied to a copy it gave 0% with the single-device second stage (239 CPU s, a design run of the same bench), 18.82% with the present OTA (`signoff sim` on a patched copy, 117 CPU s) and 42.20% with the earlier design, so the row is missed in every case. CI reruns the fault.
