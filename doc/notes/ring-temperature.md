# Ring range over temperature

## What failed

The plan sized the range from band 0 at ff and -40 C and band 7 at ss and 125 C, taking those as
the fastest and slowest cases. The first run of the capacitor bank over all nine process and
temperature cases showed the opposite order in temperature. With band 0 set for 1.64 GHz and band 7
for 4.13 GHz at tt and 25 C:

| Case | Band 0 low (GHz) | Band 7 high (GHz) |
|---|---|---|
| ff, 125 C | 2.59 | 5.75 |
| ss, -40 C | 1.07 | 2.91 |
| ss, 125 C | 1.39 | 3.25 |

Band 0 missed 2.0 GHz at ff and 125 C, and band 7 missed 3.25 GHz at ss and -40 C.

## Cause

At 0.7 V the ring runs near threshold, so it speeds up with temperature. The V-to-I adds to this,
because every share of its current rises with temperature: the vctrl device's threshold falls, and
the fixed share follows vpr, which rises as the diode's threshold falls. The passives add the
largest part of the spread between ss and ff (rfactor and cfactor 1.2 against 0.8), and they do not
depend on temperature.

## Fix

The range is sized from the worst of all nine cases, not from the two that the plan named. The
ratio from band 0 low to band 7 high had to cover 3.25/2.0 times the spread between ff, 125 C and
ss, -40 C (about 2.4), so the band step went from 1.065 to about 1.15. The signoff runs of the
ring bench now give 1.853 GHz for band 0 at ff and 125 C and 3.529 GHz for band 7 at ss and -40 C.
