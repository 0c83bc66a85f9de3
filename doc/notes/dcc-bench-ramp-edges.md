# False trim events during the supply ramp

## What failed
The first run of the corrector bench with its control bits restored by kit inverters (build/dccb-dcc-tt-3g25-a1, tt, 3.25 GHz, schematic) simulated to its end and then stopped in the measurement with "window holds fewer than two points".

## Cause
Every control bit leaves the trim module inverted and a kit inverter restores it at the corrector (design review DR-32). The inverters are powered from the ramped supply, so while VDD rises their outputs follow it, and the bench read a rise of swap within the first nanosecond as the start of pass 2. The window for the trim clock's duty in pass 1 then ended before it started.

## Fix
The bench takes the edges of swap and done only after the trim's start (`trim_figures` in benches/dcc/corrector.py). Reading the same waveforms again with the fix gave every trial and figure of that run. The last strobe's fall and the rise of done leave on the same reference edge in either order, so the last trial is now kept up to half a reference cycle after done.
