# Ring band steps

## What failed

The first band bank was not a switched-capacitor bank. band0 and band1 switched binary-weighted
capacitors (6 fF and 12 fF per stage), and band2 turned on a second starve leg on each stage that
added about 80% to the ring current. The capacitors follow cfactor and the leg does not, so the
band 3 to band 4 step moved from 1.04 (ss, -40 C) to 1.38 (ff, 125 C), and the ring current
jumped between bands 3 and 4, which moved Kvco/N with the band.

A bank of three binary-weighted capacitors cannot give equal ratios on its own. Any three
capacitors give eight sums that are symmetric about their midpoint, so the increments from band to
band read a, b - a, a, c - a - b, a, b - a, a, while equal frequency ratios need increments that
shrink steadily from band 0 to band 7.

## Fix

Every band step is now a capacitor, and the ring current is the same in every band. For equal
ratios the load of band k must be the band 7 load times r^(7-k), with
7 - k = 4·(1 - band2) + 2·(1 - band1) + (1 - band0). That is a product of three factors,
(1 + (r^4 - 1)·n2)(1 + (r^2 - 1)·n1)(1 + (r - 1)·n0) with n = 1 - bit, which expands into three
single terms and four cross terms. Each stage therefore carries seven capacitors, one per term, and
a cross term is switched by PMOS devices in series, so it is on only when all of its bits are low.
The series switches share the single-term switches (the band0 switch of the band0-and-band1 term
sits on top of the band1 switch), which takes seven switches per stage and no decoder logic.

The values were first set from the product with r = 1.15 and then trimmed at tt, 25 C, because the
device capacitance does not scale with the load. The first cut gave steps from 1.134 to 1.190, and
two trims of the seven values gave 1.140 to 1.163.

With cfactor at 1.2 (ss) the capacitors grow against the fixed device load, so the steps grow to
1.13 to 1.20, and at 0.8 (ff) they shrink to 1.10 to 1.14. Within one case the largest step is at
most 6% above the smallest (ss, 125 C). Over the nine cases the band 3 to band 4 step now runs from
1.124 (ff) to 1.202 (ss, 125 C), against 1.04 to 1.38 for the first bank.
