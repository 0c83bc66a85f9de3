# Ring current set by the jitter row

## Failure

The first jitter estimate of the locked loop at tt and 3.25 GHz came to 5.8 ps rms from the ring,
the V-to-I, the bias, the loop filter and the pump alone, against the 4 ps row, before the
divider, detector, corrector and buffer were added. It was made by `benches/noise/noise.py` on
7d94a86 (design run, schematic and loop model, estimate from impulse sensitivity and .noise).

| Source | Jitter, 10 kHz to 125 MHz |
|---|---|
| Ring (impulse sensitivity and .noise at 32 bias points) | 3.92 ps |
| V-to-I | 3.28 ps |
| Bias through the V-to-I's fixed share | 1.85 ps |
| Loop filter resistor | 1.39 ps |
| Pump in its reset pulse | 0.30 ps |

## Cause

Everything that sets the ring's current sets its frequency one for one, and the ring, V-to-I and
bias drew about 0.5 mW. The V-to-I's diode and mirror devices (NPD, NPM, NND) put a white noise
of 28 nV/sqrt(Hz) on vctrl's equivalent input, because their noise reaches every stage through
the common mirror gates and adds coherently. The starve devices set most of the ring's own part.
A current-starved ring whose noise is dominated by its current sources improves only with more
current at the same frequency, so the jitter, not the power, sets the ring's current.

## Fix

Every device of the ring (apart from the tap buffer), the V-to-I and the bias was given four
times its fins, every capacitor four times its value and every resistor a quarter, which keeps
every node voltage and the tuning. The ring's own nodes carry four times the charge, so its
impulse sensitivity fell from 7.3 to 2.1 ps/fC, and the V-to-I's gate noise fell by half in
amplitude. The unit counts are unchanged, so the drawn view and the mismatch runs keep their
instance counts.

| Figure at tt | Before | After |
|---|---|---|
| Ring | 3.92 ps | 1.95 ps (with the band switches passed by the band network's share) |
| V-to-I | 3.28 ps | 1.68 ps |
| Bias through the V-to-I | 1.85 ps | 0.96 ps |
| Band 7 high end at -40 C | 5.33 GHz | 5.72 GHz |
| Kvco at 3.25 GHz, 25 C | 5.51 GHz/V | 5.82 GHz/V |
| Supply power in lock, N = 13 | 0.61 mW | 1.70 mW |

The band top rose because the tap buffer and the wire loads did not grow with the ring. The
power stays far under the 20 mW row, and above the 1.0 mW that the plan's power table gives the
ring and V-to-I.
