# Duty-alter range on the high side

## What failed
The first duty-alter had two ratioed stages of minimum-length devices followed by plain inverters. At 3.25 GHz with a 35% input it could not bring the output to 50%. Raising verr slowed the ratioed rising edge only a little before the ratioed high level dropped under the next inverter's threshold and the stage stopped toggling, so the output stayed near 40%.

## Cause
A minimum-length pull-up is resistive near VDD, so the contention with the verr pull-down lowers the high level long before it slows the edge much. The follower's mid-rail threshold then cuts the usable part of the high side short.

## Fix
- The ratioed pull-ups and the verr pull-downs use l=60n, so both act as current sources and both edges become current-limited ramps.
- The followers are skewed (pull-up 3 fins, pull-down 1 fin). Their high threshold stretches the slow ratioed rise and gives a fixed widening that centres the verr window on a 50% input.

The alter range bench (benches/dcc/alter_range.sp) prints the clkout high time against verr at 2.0 and 3.25 GHz.
