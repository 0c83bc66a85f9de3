# Trim one code from the better code at 3.25 GHz

## What failed
At 3.25 GHz the dcc bench loaded code 15 (passes 7 and 7) at tt, ss and ff, although code 16 leaves less duty error at each of them. The figures are schematic, from `signoff sim benches/long/revel_duty_long.toml dcc` with the 5 kOhm nulling resistor (note "Slow loop tail at ss after the second-stage change"). The runs with 10 kOhm loaded the same codes.

| Corner | Run | Untrimmed, code 16 | After trim, code 15 |
|---|---|---|---|
| tt | build/signoff-dcc-tt-b1 | 50.04% | 50.46 to 50.58% |
| ss | build/signoff-dcc-ss-b1 | 51.00% | 51.23 to 51.31% |
| ff | build/signoff-dcc-ff-b1 | 49.77% | 50.34 to 50.40% |

At 2.0 GHz tt and ff loaded 16 (7 and 8) and ss loaded 15.

## Measurements
We held the trim code and the swap with cal=1 and read the detector outputs directly. Each segment lasts 30 ns (40 ns at ss, 24 ns at ff) and its last 12 ns are averaged. The balance code is interpolated between codes 14, 16 and 18.

| Corner, f_out (trim clock) | Swap | detect_a - detect_b at code 14 / 16 / 18 | Balance | clkout on the trim clock |
|---|---|---|---|---|
| tt, 3.25 GHz (1.625 GHz) | 0 | -12.33 / +1.03 / +15.03 mV | 15.85 | 50.12% |
| tt, 3.25 GHz | 1 | -12.04 / +1.01 / +15.07 mV | 15.85 | 50.12% |
| tt, 2.0 GHz (1.0 GHz) | 0 | -13.72 / -0.08 / +14.76 mV | 16.01 | 50.07% |
| tt, 2.0 GHz | 1 | -11.99 / +1.47 / +15.25 mV | 15.78 | 50.07% |
| ss, 3.25 GHz | 0 | -8.41 / -1.76 / +4.64 mV | 16.54 | 50.21% |
| ss, 3.25 GHz | 1 | -6.04 / +0.55 / +7.13 mV | 15.83 | 50.22% |
| ff, 3.25 GHz | 0 | -11.67 / +3.38 / +19.46 mV | 15.55 | 50.13% |
| ff, 3.25 GHz | 1 | -14.22 / +0.67 / +15.96 mV | 15.91 | 50.13% |

In the closed loop at tt and 3.25 GHz, code 16 settles with the detector outputs within 0.05 mV of each other and clkout at 49.97 to 50.06% (build/run/dcc2/a1-rz6-tt-3g25, a2-rz5-tt-3g25). The best code there is 16.0 to 16.1.

## Cause
Four things decide the landing. The first two lie in the trim's definition and sequence, the others in the circuit.

- The pass-mean rule. A pass finds its balance only within a 2-code interval [2c, 2c + 2), and the module loads c1 + c2 + 1. When both passes find their balance in the same interval, the load is the odd code between them, wherever the balance lies inside the interval. At tt both passes balance at 15.85, so the load is 15 where rounding gives 16. A part without mismatch balances near mid-code 16, which is an interval boundary. It therefore loads 15, 16 or 17 on the sign of a few millivolts at the first trial of pass 2: stage1 read -31 mV at tt and 3.25 GHz, +10 mV at tt and 2.0 GHz, and -4.0 and -0.6 mV at ss. The load can sit up to one DAC code from the balance that both passes measured. The duty budget gives trim quantisation 0.4% (half an LSB of 0.8%), while one code is 0.546% at tt, 0.394% at ss and 0.722% at ff.
- The first trial of pass 1. Every later trial starts after the strobe's one-shot has reset stage1 to the mirror gate, but the first trial integrates from the rise of cal. Within 6 ns of that edge stage1 falls about 75 mV below the mirror gate while verr runs to the rail (0.39 to 0.65 V at ss), and stage1 is still recovering at 3 to 4 mV/ns when the strobe comes. The first decision is "down" at every corner and f_out (-26 to -161 mV at the strobe), whatever the residual. At ss and 3.25 GHz the residual asked for a higher code (unswapped balance 16.54), so pass 1 gave 7 instead of 8 and the module loaded 15 instead of 16.
- The swapped path. Taken as the mirror image of the unswapped reading, the clkout_n side reads the trim clock 0.24 to 0.26% of duty high at tt, with both the 1.0 and the 1.625 GHz trim clock, so it is a fixed duty offset rather than an edge skew. It is 0.71% at ss and 0.00% at ff. It moves the mean of the passes by -0.21 code at tt and -0.88 code at ss. At tt it also cancels the trim clock's own error of 0.12%, so both passes find the same balance.
- Full rate against the trim clock. At tt the unswapped detectors read the 1.625 GHz trim clock within 0.03% of the 3.25 GHz output, and at ff within 0.09%. At ss they do not. Code 16 balances at 50.42% on the trim clock, but the closed loop at code 16 settles at 51.00%, so 0.58% of the ss error cannot be seen at half rate.

The comparator's decision at each pass's last bit is not involved. At 3.25 GHz the last trial of every pass (code 14) read +146 and +147 mV at tt, +34 and +22 mV at ss and +253 and +278 mV at ff, far from the comparator's threshold.

## Not mended
The two largest causes are in rtl/dcc_trim.sv and in the trim's definition, which the corrector does not own. They stay open with these proposals:
- Make one strobe whose decision is discarded a cycle after cal rises, so the one-shot resets stage1 before the first trial of pass 1. This adds one trial (24 ns).
- Resolve single codes. One way is a sixth DAC bit at half the present step (LSB 10 MOhm) with 5-bit passes two of the new codes apart. A load within one new code is then 0.27% at tt and 0.36% at ff, inside the 0.4% line. The model's trim (revel/trim.py) and its tests hold the present rule and would change with it.

The offset of the swapped path was left alone. Removing it alone would move a part without mismatch at tt from 15.85 to about 16.06, where the present rule loads 15 or 17 on a few millivolts, so it waits for the rule. The 0.58% that ss loses between the trim clock and the full-rate output is the full-rate edge error that the duty budget puts at 0.4% and that the trim does not remove. At ss it is larger than the budget, and it keeps the trimmed ss output at 51.2 to 51.3%.

## Runs
The balance runs use the corrector deck of benches/dcc/corrector.py with cal held high and the trim and swap stepped by a scratch script (schematic, no mismatch, R1 10 kOhm, which cal switches out).

| Run | Corner, f_out | Points | Iterations | CPU s |
|---|---|---|---|---|
| build/run/dcc2/trim/b0-tt-3g25 | tt, 3.25 GHz | 63,113 | 202,951 | 297 |
| build/run/dcc2/trim/b1-tt-2g0 | tt, 2.0 GHz | 59,968 | 169,407 | 259 |
| build/run/dcc2/trim/b2-ss-3g25 | ss, 3.25 GHz | 83,957 | 275,879 | 399 |
| build/run/dcc2/trim/b3-ff-3g25 | ff, 3.25 GHz | 67,635 | 199,880 | 358 |

The trial figures come from the saved waveforms of the dcc bench runs named above, each read 50 ps before the strobe.
