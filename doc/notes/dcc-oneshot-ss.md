# stage1 hold too long at ss for a four-cycle trial

## What failed
With the detectors at 20 fF and TRIM_SETTLE_CYCLES = 4 the strobe rises 16 ns after each code change. In the ss run at 3.25 GHz on the earlier one-shot (build/me-dcc-ss-3g25, read from its saved waveforms) stage1 left the mirror gate by more than 3 mV only 15.0 to 16.4 ns after each strobe fell, against 10.8 to 11.2 ns at tt (build/me-dcc-tt, 2.0 GHz). A four-cycle trial at ss would have left stage1 about 1 ns to integrate the new residual before the strobe.

## Cause
The hold ends when the one-shot's RC node (150 kOhm, 100 fF) falls through the inverter that ends the reset. Both passives are slow at ss, so the hold grows with their product, while the trial is a fixed count of reference cycles.

## Fix
The one-shot's resistor is 120 kOhm. The hold is then about 8 ns at tt and about 12 ns at ss, leaving about 8 and 4 ns of integration in a 16 ns trial. The comparator model of the logic bench holds stage1 for 8 ns (`STAGE1_RESET_NS` in benches/logic/plant.py).
