# Corrector loop latched after the mux change

## What failed
After the clock mux was changed from clocked inverters to pass gates, enabling the loop drove verr to 0.68 V within a nanosecond and held it there, with clkout stuck low.

## Cause
The clocked-inverter mux inverted the clock and the pass-gate mux does not, so the path from the duty-alter to clkout changed from an even to an odd number of inversions. The OTA inputs were not changed with it, and the loop became positive feedback.

## Fix
Detector B now feeds the mirror side of the OTA and detector A the output side. A high output duty raises verr, and a higher verr shortens the clkout high time. Note that this also sets the sense of cmp_out in trim (cmp_out=1 means detector B reads above detector A).
