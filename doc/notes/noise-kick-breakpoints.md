# Kick breakpoints shift the edges after them

## What failed

The first kick runs of the corrector path (note "Corrector path timing noise") gave impulse sensitivities with isolated spikes of 50 to 70 fs and the wrong sign between smooth neighbours. A kick into clkout_n, whose inverter only loads clkout, moved clkout by up to 30 fs. The spread of the unkicked reference edges was 2e-19 s, so the spikes were far above what the references showed.

A run with the same 88 kicks at zero charge (build/cn/nullA) still moved the clkout edges after them by 19.6 fs rms and up to 69 fs. The largest moves came where a kick's corners fell on the clkin edges, the fastest in the deck (8 ps from 10 to 90%). Cubic crossings in place of linear ones changed single shifts by up to 10 fs but left the spikes.

## Cause

Every corner of a PWL source is a breakpoint. ngspice cuts the step there and restarts the integration at first order, so the edges in flight at that moment are integrated differently from those of an unkicked cycle. Unkicked cycles repeat step for step, which is why their spread stays near 1e-19 s and hides the effect.

## Fix

Each kick plan runs twice, with the charges positive and negative, and a kick's shift is half the difference. The breakpoints are the same in both runs, so their shift cancels. Against the zero-charge subtraction on the same offsets the pair agreed to 1.2 fs rms, and a doubled charge less the zero-charge run agreed with the single charge to 0.78 fs rms on shifts up to 250 fs. The pair costs a second kick run. The ring's kick run (benches/noise/isf.py) uses one sign, and it was not tried with a zero-charge run.
