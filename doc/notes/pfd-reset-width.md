# PFD reset pulse across corners

## What failed
With 40 nm delay inverters in the reset path, the up and down pulses at zero phase offset were 35 ps wide at tt and 27.6 ps at ff (-40 C), short of the 30 ps that both pump switches need to turn fully on.

## Cause
The reset loop (NOR, two inverters, the reset device of the flip-flop, the NAND and the output inverter) is only about six gate delays long, and the delay of each gate falls by about a quarter at ff.

## Fix
The first inverter of the delay pair now uses l=80n at nfin=1. The pulse, measured at vdd/2 with a pump as load, is 32 ps at ff/-40 C, 42 ps at tt and 58 ps at ss/125 C.

The static detector described in the note on PFD outputs held only while the input was high has no delay inverters. Its latch adds a gate to the reset loop, and the width is set by its clear path instead.
