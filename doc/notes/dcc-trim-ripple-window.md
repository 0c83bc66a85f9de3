# Detector ripple in the short trim window

## What failed
With the detectors at 20 fF and four-cycle trials, the dcc bench at tt loaded code 15 (passes 7 and 7) at both f_out, where the 5 ns detectors had loaded 16 (build/me-dcc-tt). Code 16 leaves less error at both. The runs are schematic, `signoff sim benches/long/revel_duty_long.toml dcc`. The pass balances are read from each pass's 4 ns means of detect_b - detect_a before the strobes (below).

| Corner, f_out | Run | Pass balances | Loaded | Untrimmed, code 16 | After trim |
|---|---|---|---|---|---|
| tt, 2.0 GHz | build/dcc-dcc-tt-2g0-b | 15.79, 15.64 | 15 | 49.93% | 50.33 to 50.38% |
| tt, 3.25 GHz | build/dcc-dcc-tt-3g25-b | 15.55, 15.42 | 15 | 49.83% | 50.26 to 50.33% |
| ss, 2.0 GHz | build/dcc-dcc-ss-2g0 | 16.26, 15.62 | 16 | 50.38% | 50.37 to 50.38% |
| ss, 3.25 GHz | build/dcc-dcc-ss-3g25 | 16.37, 15.58 | 16 | 50.60% | 50.54 to 50.62% |
| ss, 3.25 GHz, trim 4 ns earlier | build/dcc-dcc-ss-3g25-b | 16.36, 15.27 | 15 | 50.61% | 50.95 to 51.05% |
| ff, 2.0 GHz | build/dcc-dcc-ff-2g0 | 15.67, 15.72 | 15 | 49.78% | 50.22 to 50.26% |
| ff, 3.25 GHz | build/dcc-dcc-ff-3g25 | 15.46, 15.44 | 15 | 49.62% | 50.05 to 50.09% |

The better code is loaded at ff and 3.25 GHz only. At ff and 2.0 GHz codes 15 and 16 leave about the same error. At ss the trim loads the nearest code to what it sees, and code 17 would leave less error because of the full-rate offset (note "Trim one code from the better code at 3.25 GHz").

## Cause
We read every trial from the saved waveforms, taking stage1's integration window as the last 7.4 ns before the strobe. At tt and 2.0 GHz the pass balances put the nearest code at 16. The integral over the window, however, carried a ripple share of +9.3 mV ns in every pass 1 trial and -9.5 mV ns in every pass 2 trial (the integral less that of its 1 ns moving mean). Against 31 mV ns a code this moves the two passes about 0.3 code apart. The first trial of pass 2, at 15.5 and 0.14 code from its balance, then read down, and the two passes summed to 15.

The ripple share does not average out because the window is not a whole number of trim clock periods, and the 20 fF detectors carry about 2.4 times the ripple of the 50 fF ones (55 to 59 mV peak to peak on each output at 2.0 GHz during trim, against 24 mV). At ff and 2.0 GHz (hold about 5.6 ns) the share was ±11.5 mV ns against 50 mV ns a code, and the trim again loaded 15 on balances of 15.67 and 15.72. At ss and 2.0 GHz the window of about 4 ns holds whole trim clock periods and the share was under 0.01 mV ns. At tt and 3.25 GHz the share was only ±0.37 mV ns. At 3.25 GHz a reference cycle holds 6.5 trim clock periods, so the share changes sign from one trial to the next and with the trim's start. At ss it was ±3 mV ns against about 14 mV ns a code, and the two ss runs at 3.25 GHz, whose trims started 4 ns apart, loaded 16 and 15. With 15 the output reached 51.05%, inside the 1.5% row and 0.05% outside the 1% stretch row. There the trim loads what it sees on the half-rate clock, and the step to 16 comes from the full-rate offset that the trim does not see (note "Trim one code from the better code at 3.25 GHz").

The share takes opposite signs in the two passes, as the trim clock's duty error does, so it only moves the load where the mean balance lies within about 0.3 code of a half code. The logic bench's comparator model has no ripple and does not show it.

## Not mended
A window of 8.0 ns would hold 8 trim clock periods at 2.0 GHz and 13 at 3.25 GHz, but the hold is set by an RC and moves with the corner. Less ripple needs larger detector capacitors and longer trials. The trim_landing row stays open with these figures.
