# Ring impulse sensitivity and the seeded-noise check

The ring's share of the jitter estimate comes from its impulse sensitivity function and the
device noise at the bias points of one cycle (benches/noise/isf.py, loop_noise.py). ngspice's
devices are silent in transient, so this is an estimate from impulse sensitivity and .noise, and
the seeded-noise run below is the time-domain check of it.

## Kicks

The ring runs at the lock point that the band search and the ring give at N = 13 (band 5, about
0.367 V at tt), with its tap loaded as in the ring bench. After 3 ns of settling, 48 kicks of
0.1 fC, each a 2 ps triangle, go in turn into n1, ps1 and ns1 of stage 1, four cycles apart, at
16 phases a node. The edges of n1, n2 and n3 (both directions) between kicks are fitted by one
common period, one intercept for each stretch and one offset for each series, and a kick's shift
is the change of intercept. The tap is not used, because the divider's state moves its edges by
about 0.1 ps from cycle to cycle, while the ring's own nodes fit within 6 fs.

- The PWL corners are breakpoints, and a plan of kicks with zero charge still moved the edges by
  28 fs rms and up to 75 fs, as much as a third of the smaller kicks. The plan therefore runs
  with both signs, and a kick's shift is half the difference. The pair agrees with the positive
  run less the zero-charge run to 3.8 fs rms.
- Doubling the charge doubled the shifts within the fit residual.
- Stages 2 and 3 repeat stage 1 two and four thirds of a period later, and their sources are
  independent, so stage 1 is counted three times.

A device's noise current flows from drain to source, so its sensitivity is h(source) - h(drain).
h is a six-harmonic Fourier fit through the 16 samples of each node. A linear interpolation and
four or seven harmonics moved the estimate by under 4%. The band switches reach n1 only through
the band capacitors, so their white noise is scaled by the share of switch current that the band
network passes into n1 at the carrier, with the switch conductance taken from its own thermal
noise (4kTg). Their flicker is blocked by the capacitors and left out.

## Seeded-noise check

`make noise-check` (benches/noise/seeded.py) runs the same ring for 200 periods with a PWL
current across each starve and inverter device of all three stages. Its samples are drawn every
2 ps by numpy's generator with a fixed seed (20261223), scaled to the device's white density at
the phase that the ring has reached, so the noise is cyclostationary as in the estimate. Flicker
and the band switches are left out on both sides.

| Figure (tt, 3.25 GHz, schematic) | Value |
|---|---|
| Period jitter of n1, seeded transient | 256.7 fs (sampling spread 12.9 fs) |
| Period jitter from the impulse sensitivity, sqrt(rate T / 2) | 265.7 fs |
| The same from one-sign kicks, before the pair | 345.2 fs |
| Growth of the accumulated jitter over 2 to 10 periods, per period | 244 to 251 fs |

The design run was benches/noise/seeded.py as committed in ca0cbd5 (621 CPU s). A further
design run with one stationary source of 1e-21 A^2/Hz on n1 alone, over 100 periods, grew by 419
to 482 fs a period (over 1 to 10 periods) against 423 fs from the paired kicks. The one-sign
kicks overstated the ring's white noise by 1.8 times in variance, which the pair removed.
