# Ring range under mismatch

## What failed

The ring current passed from one 8-fin PMOS diode (NPD) to one 66-fin starve device in each stage,
and through one copy (NPM) and one NMOS diode (NND) to the NMOS starve devices. The models take
delvtrand per instance whatever its fin count, so each of these devices carried the full 15 mV,
and design review DR-25 estimated sigma(ln f) at 10 to 19%. The range margins of 7.9% and 8.6%
would have been lost on about a third of parts.

## Fix

- Every mirror device of the V-to-I and every starve device is now a row of repeated units: NPD,
  NPM and NND are 24 units of 2 fins, the starve devices 11 units of 6 fins, the control device 12
  units of 4 fins and the fixed-share mirror 6 units of 2 fins. The bias loop is built the same way
  (note Constant-gm bias loop and start-up).
- The diodes grew from 8 to 48 fins, so the V-to-I now carries six times its old current, with
  its resistors (RFIX 5 kOhm, RDEG 2.667 kOhm) scaled to match. It draws about three quarters of
  the ring current instead of an eighth, and the ring and V-to-I draw 364 to 608 uA at tt and 25 C
  (201 to 326 uA before) and 233 to 964 uA over the nine cases.
- The range was sized so that each end keeps 5% plus three measured sigmas at its worst case
  (band 7's top at ss and -40 C, band 0's foot at ff and 125 C). The band ratio went from about
  1.15 to 1.19 and the fixed load from 7.0 to 3.5 fF.

A first cut with 16-unit diodes gave sigma(ln f) of 6.0% at band 7's top and 9.7% at band 0's foot
(ss, -40 C, design run of benches/ring/ring_mismatch.py, 442 CPU s), and its worst seed reached
only 3.251 GHz. Most of the spread comes from the diodes, which every stage shares, and from the
near-threshold bias of all these devices (gm/I of 12 to 20 /V). With 24 units the spread is about
5.5%, so each end needs about 22% of margin.

## Results

The ring_mismatch bench draws a delvtrand with vtsigma for every transistor of the bias, V-to-I
and ring, with seeds 1 to 10, and runs the nominal circuit too. Schematic, `signoff sim
signoff/revel_duty.toml ring_mismatch`:

| Case | Nominal (GHz) | Worst of ten (GHz) | sigma(ln f) | Nominal margin | Needed (5% + 3 sigma) | CPU (s) |
|---|---|---|---|---|---|---|
| Band 7 top, ss, -40 C | 4.142 | 3.858 | 5.26% | 24.2% | 20.8% | 81.5 |
| Band 0 foot, ff, 125 C | 1.582 | 1.732 | 5.29% | 23.4% | 20.9% | 184.2 |

The margins are in ln f. Each row runs at its own corner and temperature, and the bench measures
only band 7 at ss and only band 0 at ff, so a run forced to one corner with `--corner` leaves the
other row unmeasured. At ff and -40 C band 0's foot gave sigma 8.07% (1.222 GHz nominal, 1.406 GHz
worst, 275.5 CPU s), where it has 49% of margin.

Ten seeds give sigma only to within about a quarter of itself, so the margins above are an
estimate, not a yield figure.
