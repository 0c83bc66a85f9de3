# Detector outputs too low for the OTA pair

## What failed
With the detectors at 100 kOhm and 50 fF the outputs sat near 0.22 V at 50% duty, and in the first trim runs stage1 never rose more than about 15 mV above the mirror gate while it fell 250 mV below it.

## Cause
The PMOS pair's tail follows its inputs, so with inputs near 0.22 V the stage1 side of the pair left saturation just above the mirror level, which the degenerated loads had raised at the time.

## Fix
The detector resistor is 150 kOhm and the capacitor 33 fF, so the outputs sit near 0.33 V at 50% with the time constant still near 5 ns, and the loads are no longer degenerated (dcc-loop-limit-cycle.md). The source groups keep about 0.15 V across them at ss and 0.665 V. Held at 0.33 V, each detector carries about 4.4 uA at tt (benches/dcc/model_figures.py).

With the 20 fF detectors the ripple during trim reaches about 29 mV above the mean at 2.0 GHz (tt), so the headroom probe of benches/dcc/model_figures.py adds 30 mV to the top-code level. At ss (`python3 benches/dcc/model_figures.py --corner ss`, operating points, 2.6 CPU s) the outputs sit at 0.240 V and 0.332 V at code 31 with the ripple, and every stack device stays in saturation: source 47 mV, replica 42 mV, OTA pair 27 mV, tail 44 mV and load 112 mV above their saturation voltage. The steering switch drops 33 mV.
