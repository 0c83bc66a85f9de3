# verr kick at the end of the preset

## What failed
In the dcc bench at tt and 2.0 GHz (build/signoff-dcc-tt-2g0-a2, 0.75 pF Miller capacitor) verr jumped from the preset level of 0.41 V to 0.59 V within a few hundred ps of the preset release after the trim. clkout stopped toggling for about 6 ns and the 35% phase needed about 33 ns to settle, so it was still moving (by 0.35%) when it ended. The untrimmed phase, which starts from the same preset at 50% input, fell to 38% and was still rising by 0.61% over its last 10 ns.

## Cause
The preset switched the OTA supply off through a series PMOS and clamped stage1 to VSS. At the release the second-stage current source came on at once, while the second-stage NMOS stayed off until stage1 had risen from VSS through the Miller capacitor. The current source alone pulled verr up, past the top of the duty-alter's window.

## Fix
- The OTA supply now follows en alone (the preset's series PMOS is removed).
- During the preset stage1 is held at the mirror gate by a 4-fin NMOS instead of VSS. The second stage then sinks the current of its source, the pass gate holds verr at the preset level, and the Miller capacitor charges to the voltage it holds in operation.

## Result
The short preset run (`signoff sim signoff/revel_duty.toml dcc_preset --corner tt`, build/signoff-dcc-preset-a3, 258 CPU s) now releases from the preset without a kick. verr rises from 0.41 V to the 0.51 V that 35% input needs at about 5 mV/ns, overshoots once (the duty dips to 41% for a few ns) and stays within 0.1% of its final value from about 42 ns after the release. The duty 90 ns after the start is 50.02% (row duty_preset, 48.5 to 51.5%).

Because the loop now has to slew verr from the preset level to the 35% operating point, the 35% phase of the dcc bench is 104 ns long (24 ns of preset, about 50 ns to settle and two 10 ns windows for the judgement).
