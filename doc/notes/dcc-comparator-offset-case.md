# Comparator offset through a whole trim

benches/dcc/comparator_offset.py runs the trim on transistors three times side by side, each in its own ngspice process with one thread: the comparator as drawn, with delvtrand of +2 sigma on the device gated by gate_p (N4) and -2 sigma on the one gated by gate_n (N5), and with the signs exchanged.
Sigma is the corner's vtsigma, 15 mV a device at ss, drawn flat over size as in the mismatch run, so the sides differ by 60 mV (about 2.8 times the pair's 21 mV sigma).
A side drawn as n unit devices would get the side's shift over root n on every unit.

Each run is the dcc bench's deck (benches/dcc/dcc.sp, rtl/dcc_trim.sv in d_cosim, the clocked comparator deciding) with the trim alone.
The bias starts within 6.1 ns at ss and the deck's verr preset holds until 24.5 ns, so the trim starts on the refclk edge at 26 ns, runs at 35% input duty as in the dcc bench, and the run stops one refclk cycle after the planned end of the trim (210 ns).
The bench prints every trial, the pass codes and the loaded code of each case and `offset_code_shift`, the largest loaded-code change from the case without a shift, which the long configuration's row holds to 0.5 code.

We took 3.25 GHz for the row, because the ss design runs of the dcc bench put its balance nearest a half code there (15 or 16 by the trim's start).

## Results

Schematic, ss (0.665 V, 125 C), `signoff sim benches/long/revel_duty_long.toml comparator_offset --corner ss`, on a machine shared with other runs (load average about 9 on eight cores).
Pass 2's code is the loaded sum less pass 1's code and its half step.
A pass's interval is the DAC range between its last two thresholds, read from the trial decisions.

| f_out | Case | Pass 1 code (interval) | Pass 2 code (interval) | Loaded | CPU s |
|---|---|---|---|---|---|
| 3.25 GHz | as drawn | 7 (14.5 to 16.5) | 8 (15.5 to 17.5) | 16 | 793 |
| 3.25 GHz | N4 +30 mV, N5 -30 mV | 5 (10.5 to 12.5) | 10 (19.5 to 21.5) | 16 | 790 |
| 3.25 GHz | N4 -30 mV, N5 +30 mV | 9 (18.5 to 20.5) | 5 (9.5 to 11.5) | 15 | 787 |
| 2.0 GHz | as drawn | 7 (14.5 to 16.5) | 8 (15.5 to 17.5) | 16 | 702 |
| 2.0 GHz | N4 +30 mV, N5 -30 mV | 5 (10.5 to 12.5) | 10 (19.5 to 21.5) | 16 | 716 |
| 2.0 GHz | N4 -30 mV, N5 +30 mV | 9 (18.5 to 20.5) | 6 (11.5 to 13.5) | 16 | 716 |

- 3.25 GHz (run build/off-ss): `offset_code_shift` = 1, so the row is missed. The three runs summed 2,370 CPU s (184,425 points, 589,560 Newton iterations) and took about 14 minutes of wall time.
- 2.0 GHz (run build/off-ss-2g0, `--at f_out=2.0e9`): `offset_code_shift` = 0. The three runs summed 2,134 CPU s.

No trim asserted fail. Both nominal trims loaded 16, as the dcc bench's design runs at ss did at 2.0 GHz and in one of its two trim starts at 3.25 GHz.

## Why the exchange does not cancel the offset in the loaded code

The pair's 60 mV moves each pass by four to six codes, because the comparator sees the OTA's stage1 and mirror after about 4 ns of integration at ss, some 12 mV a code (design review DR-27).
The exchange gives the two passes opposite shifts, and the trip point measured alone moves by +57.7 and -57.4 mV in the two swap states, but the load does not keep that balance:
- Each pass resolves only 2 codes, so the sum of the two passes returns the nominal code only while both shifts are equal and the balance lies near the middle of a code. The nominal balance here lies between 15.5 and 16.5.
- The shifts in codes are not equal. In the 3.25 GHz minus case pass 1's interval moved up by 4 codes and pass 2's down by 6, so the mean moved down by one code. At 2.0 GHz pass 2 moved down by 4 and the code held.

The trip point's own residual (0.15 mV) is therefore not the figure that matters. The comparator's offset in codes must be small before the two passes are summed.

## Fix

Not made here. The case stays in as a listed miss. Two routes that design review DR-27 allows:
- Lower the comparator's offset in codes at ss to a fraction of a code, for example an input pair of unit devices (sixteen 1-fin units a side give 3.75 mV a side under the specification's 15 mV a device) together with more mV a code at the comparator (a longer integration or a preamplifier). Unit devices alone would still leave about one code at 12 mV a code.
- Resolve each pass on a 1-code grid, so that equal and opposite shifts cancel to within about half a code in the load. That changes the trim's length and the logic bench.

Either change must be followed by this case at ss at both f_out.
