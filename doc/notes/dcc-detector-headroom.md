# Detector outputs too low for the OTA pair

## What failed
With the detectors at 100 kOhm and 50 fF the outputs sat near 0.22 V at 50% duty, and in the first trim runs stage1 never rose more than about 15 mV above the mirror gate while it fell 250 mV below it.

## Cause
The PMOS pair's tail follows its inputs, so with inputs near 0.22 V the stage1 side of the pair left saturation just above the mirror level, which the degenerated loads had raised at the time.

## Fix
The detector resistor is 150 kOhm and the capacitor 33 fF, so the outputs sit near 0.33 V at 50% with the time constant still near 5 ns, and the loads are no longer degenerated (dcc-loop-limit-cycle.md). The source groups keep about 0.15 V across them at ss and 0.665 V. Held at 0.33 V, each detector carries about 4.4 uA at tt (benches/dcc/model_figures.py).
