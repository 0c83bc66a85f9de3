# Duty-alter range on the high side

## What failed
The first duty-alter had two ratioed stages of minimum-length devices. At 3.25 GHz with a 35% input the alter output could not get past about 43% before the ratioed stage stopped toggling, so a 35% input could never be corrected.

## Cause
A minimum-length pull-up is resistive near VDD, so the contention with the verr pull-down lowers the ratioed high level long before it slows the edge much. The following inverter's threshold then cuts the usable part of the high side short.

## Fix
The ratioed pull-ups and the verr pull-downs use l=60n, so both behave as current sources and both edges become current-limited ramps. The alter range bench (benches/dcc/alter_range.sp, through the mux and buffer into 40 fF, 50% input) now gives these clkout high times at tt:

| Frequency | verr window | High time | Shift from T/2 |
|---|---|---|---|
| 2.0 GHz | 0.30 to 0.54 V | 411 to 160 ps | +161 / -90 ps |
| 3.25 GHz | 0.32 to 0.54 V | 258 to 63 ps | +104 / -91 ps |

Outside the window the alter stops toggling. The output then sits at a rail that drives the loop back into the window, so the loop cannot latch there.
