# Band search judged bands on the preset levels alone

## What failed
The band search first took the counts at the low and high preset as the ends of the band's window. In the logic bench, with the tt band shape of the model's first parameter files and band 0 starting at 1.97 GHz, the search at N = 8 asserted fail (band search flag), although band 0's window holds 2.0 GHz.

## Cause
The presets sit inside the 0.2 V to VDD - 0.2 V control window (0.245 V and 0.441 V at tt). The 45 mV between the window's low end and the low preset and the 59 mV above the high preset are a fifth to a third of the span between the two preset counts, so every band looked narrower than it is at both ends.

## Fix
The low count is lowered by 4/16 and the high count raised by 5/16 of their difference before the margins are taken. With this the same case locks on band 0. These fractions fit the preset levels and window at tt. In control voltage they are 0.23 and 0.30 at tt, 0.15 and 0.31 at ss (window to 0.465 V) and 0.29 and 0.33 at ff (window to 0.535 V), from the model's parameter files. At ss the low end is therefore overestimated by about 0.1 of the span. A target that close to a band's low end at ss can be judged held when it is not, and then fails at the lock time-out rather than in the search.
