# Divider testbench: start-up

## What failed

- The transient operating point of the divider testbench did not converge (gmin and source stepping both failed).
- With the start fixed, the ss, -40 C run reported a ratio of 11.9 for N = 13, although the waveforms showed fbclk rising exactly every 13 input cycles.

## Cause

The TSPC cells hold state on dynamic nodes that have no DC path in one clock phase, so the DC solution is not unique.
Starting from zero, fbclk crossed half supply twice within the first input cycle at that corner, and the measurement counted those crossings as output edges.

## Fix

The divider, div2 and comparator testbenches start the transient with `uic`.
Every measurement skips the start: the divider ratio is taken from the first to the fifth fbclk edge after 2N input cycles, and the div2 duty after 12 input cycles.
With this change every corner and crossing gives the exact ratio.
