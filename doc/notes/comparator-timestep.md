# Comparator testbench: time step

## What failed

At 0.35 V common mode the comparator transient stopped at the first clock edge with "timestep too small", trouble with node clk, when the maximum step was 5 ps.
Gear integration only moved the failure to a later clock edge.

## Cause

The clock inverter, the comparator tail and the regenerating latch all switch within a few picoseconds of the clock edge, and a long step taken just before the edge leaves the solver without a converging point.

## Fix

The testbench limits the step to 1 ps, as the divider testbenches do. The runs then complete at 0.2, 0.35 and 0.5 V common mode in about 12 s each.
