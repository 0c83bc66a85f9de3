# Corrector loop limit cycle after the unit-device OTA

## What failed
With the OTA's pair and loads split into 16 unit devices a side and each load group degenerated (40 kOhm, later 20 kOhm), the closed loop never settled. At tt and input duty 35% verr swung over about 0.35 to 0.58 V and clkout between 30% and 75% duty, stopping altogether near each top. The first dcc bench runs at tt (2.0 and 3.25 GHz, trim with TRIM_SETTLE_CYCLES = 5) ended every phase between 36% and 66%.

## Cause
- The degenerated loads raised the mirror level to about 0.30 V and lowered the mirror pole. The PMOS pair, whose inputs sit near the detector level, ran out of headroom a few tens of mV above that level, so stage1 could hardly rise above the mirror gate and the first stage slewed one way only.
- At input duty 35% the loop works near the top of the duty-alter's window, where the alter's gain is many times its mid-window value of about 1.4 per V. Each slewed overshoot carried verr past the top of the window, where clkout stops toggling and the detectors run to their rails.

## Fix
- The load groups sit directly on VSS (16 unit devices a side in weak inversion, mirror near 0.22 V), and the second stage is a plain 32-fin NMOS.
- The detector time constant is 5 ns (150 kOhm, 33 fF), with the outputs near 0.33 V at 50%.
- The Miller capacitor is 1.5 pF (since reduced to 0.75 pF, dcc-loop-slew.md).

A design run at 2.0 GHz, tt and input duty 35% from a verr preset (benches/dcc/step_check.py, 4 ps step, 110 ns) then settled at 49.97% about 50 ns after the preset was released, with one undershoot to 43%.
