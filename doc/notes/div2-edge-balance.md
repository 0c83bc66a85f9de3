# Half-rate divider: duty error from the TSPC output stage

## What failed

The first div2 sizing gave a q duty of 51.3% at 3.25 GHz input and 50.8% at 2.0 GHz (tt).
The trim clock is taken from q, and its duty error at full rate enters the trim as a detector imbalance, so it must be kept small.

## Cause

The internal toggle node n falls one stage after the clock edge (clock NMOS in the last stage) but rises two stages after it (the second stage must discharge before the last-stage PMOS turns on).
The first sizing had a one-fin pull-down in the last stage to slow the falling edge, which overshot by about 8 ps.

## Fix

The last stage now has a four-fin pull-up and a two-fin pull-down stack, which balances the two delays at tt (q duty 49.9% at 2.0 and 3.25 GHz).
The complement output goes through one inverter and an always-on pass gate, sized so that qb stays within about 1 ps of q.
