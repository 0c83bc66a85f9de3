# Detector ripple in the short trim window

## What failed
With the detectors at 20 fF and four-cycle trials, the dcc bench at tt loaded code 15 (passes 7 and 7) at both f_out, where the 5 ns detectors had loaded 16 (build/me-dcc-tt). Code 16 leaves less error at both. The runs are schematic, `signoff sim benches/long/revel_duty_long.toml dcc --corner tt` into build/dcc-dcc-tt-2g0-c05 and build/dcc-dcc-tt-3g25-c05.

| f_out | Untrimmed, code 16 | After trim, code 15 |
|---|---|---|
| 2.0 GHz | 49.93% | 50.27 to 50.38% |
| 3.25 GHz | 49.87% (still falling by 0.2%) | 50.26 to 50.33% |

## Cause
We read every trial from the saved waveforms, taking stage1's integration window as the last 7.4 ns before the strobe. A line through each pass's 4 ns means of detect_b - detect_a against the trial code puts the balances at 15.79 (pass 1) and 15.64 (pass 2) at 2.0 GHz, so the nearest code is 16. The integral over the window, however, carried a ripple share of +9.3 mV ns in every pass 1 trial and -9.5 mV ns in every pass 2 trial (the integral less that of its 1 ns moving mean). Against 31 mV ns a code this moves the two passes about 0.3 code apart. The first trial of pass 2, at 15.5 and 0.14 code from its balance, then read down, and the two passes summed to 15.

The ripple share does not average out because the window is not a whole number of trim clock periods, and the 20 fF detectors carry about 2.4 times the ripple of the 50 fF ones (55 to 59 mV peak to peak on each output at 2.0 GHz during trim, against 24 mV). At 3.25 GHz the share was only ±0.37 mV ns, and the passes put the balance at 15.55 and 15.42. There the trim loads what it sees on the half-rate clock, and the step to 16 comes from the full-rate offset that the trim does not see (note "Trim one code from the better code at 3.25 GHz").

The share takes opposite signs in the two passes, as the trim clock's duty error does, so it only moves the load where the mean balance lies within about 0.3 code of a half code. The logic bench's comparator model has no ripple and does not show it.

## Not mended
A window of 8.0 ns would hold 8 trim clock periods at 2.0 GHz and 13 at 3.25 GHz, but the hold is set by an RC and moves with the corner. Less ripple needs larger detector capacitors and longer trials. The trim_landing row stays open with these figures.
