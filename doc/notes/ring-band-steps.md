# Ring band steps

## Design

The ring's three band bits are decoded without logic. band0 and band1 connect binary-weighted
capacitors (6 fF and 12 fF per stage) through PMOS switches, and band2 turns on a second starve
leg on each stage that adds about 80% to the starve current. Band 0 has every capacitor on and
no extra leg, so it is the slowest.

## What failed

A bank of three binary-weighted capacitors cannot give equal ratios. Any three capacitors give
eight sums that are symmetric about their midpoint, while equal frequency ratios need capacitance
that grows geometrically. Over the capacitance ratio of about 2.6 that the range needs, a linear
code gives steps from 1.10 (band 0 to 1) to 1.22 (band 6 to 7) if the frequency follows 1/C. The
largest step then falls at the top, where the tuning is weakest at ss. This follows from the
arithmetic of the sums, so no such bank was built.

## Fix

The two low bits keep a linear capacitor code over a ratio of about 1.5, where a linear code
stays within a few percent of geometric. The high bit multiplies the current instead, which
repeats the same four steps one step higher. At tt the seven steps now lie between 1.12 and
1.20. The capacitors follow cfactor and the current leg does not, so the band3 to band4 step
moves with the corner (1.04 at ss and -40 C, 1.38 at ff and 125 C). The least overlap of
adjacent bands is 18% over the nine process and temperature cases and 12.6% at ff, 125 C and
0.665 V, because each band tunes by at least 37% everywhere we ran.
