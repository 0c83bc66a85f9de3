# Detector reference with a pass device below the replica

## What failed
The first reference copied the pump's: a diode-connected replica, an NMOS slvt pass device below it, and an amplifier holding the pass device's source at VDD/5 across the reference resistor. The pass device had 13 mV too little drain-source voltage at tt, 24 mV at ff and 57 mV at ss, -40 C.

## Cause
The replica's gate sits only 0.2 to 0.3 V above ground, and at -40 C its source-gate voltage grows, so the space between pbias and the sensed node shrank to 44 to 95 mV.

## Fix
The amplifier now drives pbias directly and senses the replica's own drain, so no device sits between pbias and the sensed node (see the note Detector current reference).
