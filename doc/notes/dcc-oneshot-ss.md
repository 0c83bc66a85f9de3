# stage1 hold too long at ss for a four-cycle trial

## What failed
With the detectors at 20 fF and TRIM_SETTLE_CYCLES = 4 the strobe rises 16 ns after each code change. In the ss run at 3.25 GHz on the earlier one-shot (build/me-dcc-ss-3g25, read from its saved waveforms) stage1 left the mirror gate by more than 3 mV only 15.0 to 16.4 ns after each strobe fell, against 10.8 to 11.2 ns at tt (build/me-dcc-tt, 2.0 GHz). A four-cycle trial at ss would have left stage1 about 1 ns to integrate the new residual before the strobe.

## Cause
The hold ends when the one-shot's RC node (150 kOhm, 100 fF) falls through the inverter that ends the reset. Both passives are slow at ss, so the hold grows with their product, while the trial is a fixed count of reference cycles.

## Fix
The one-shot's resistor is 120 kOhm. The hold is then about 8 ns at tt and about 12 ns at ss, leaving about 8 and 4 ns of integration in a 16 ns trial. The comparator model of the logic bench holds stage1 for 8 ns (`STAGE1_RESET_NS` in benches/logic/plant.py).

With 120 kOhm, stage1 left the mirror gate by more than 3 mV 8.6 to 8.9 ns after the strobe fell at tt (build/dcc-dcc-tt-3g25-c05), 11.2 to 12.2 ns at ss (build/dcc-dcc-ss-2g0 and -3g25) and 5.6 to 5.8 ns at ff (build/dcc-dcc-ff-2g0 and -3g25), read from the saved waveforms where a trial's residual was large enough to show the end of the hold.
