# Constant-gm bias loop and start-up

## What failed

The first bias closed its constant-gm loop across 57 mV (4.96 uA through 11.4 kOhm) with single
4-fin devices and a 4:1 ratio. With 15 mV of threshold mismatch on each of the four loop devices,
about 30 mV sigma sat inside a loop whose whole drop was 57 mV, so its current could move by tens of
percent (design review DR-25).

## Fix

- The ratio is now 32:1 and every loop device is a row of repeated units, so the loop closes across
  115 mV at tt (153 mV at ss and 125 C, 90 mV at ff and -40 C, read as v(xbias.nr) at the operating
  point).
- N1, N3 and N4 are eight units of 2 fins each (four times the 4-fin consumer), N2 is 16 units of
  32 fins, and R1 is 5.95 kOhm. Each consumer's 4-fin mirror still sees the same current.
- The bias's own supply current, as bias_tb prints it (bias_ua), went from 20.0 to 49.2 uA at tt
  (21.6 to 53.8 uA at ss, 20.9 to 49.6 uA at ff).
- With four times the diode gm the decoupling capacitors went from 0.2 pF to 0.1 pF, and the
  start-up pull-down on vbp from 2 to 6 fins, because the slow tail of the loop had put the start
  time at 9.5 ns at ss.

## Results

Schematic, `benches/run_block.sh benches/bias C` (bias_tb, 23 to 25 CPU s each). The unit currents
are those of 4-fin, 60 nm loads at 0.35 V. The start time runs from the beginning of the 1 ns supply
ramp to the last time that either unit current lies more than 1% from its final value.

| Corner | n unit before (uA) | n unit after (uA) | p unit before (uA) | p unit after (uA) | Start (ns) |
|---|---|---|---|---|---|
| tt | 4.961 | 4.958 | 4.848 | 4.845 | 4.54 |
| ss | 5.532 | 5.512 | 5.369 | 5.350 | 6.14 |
| ff | 4.928 | 4.900 | 4.823 | 4.795 | 2.81 |
