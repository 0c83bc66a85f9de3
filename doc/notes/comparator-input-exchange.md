# Comparator input exchange

The trim comparator's inputs are exchanged while swap is high, so that its offset enters the two trim passes with opposite signs.
Pass 1 settles at b + d + o and pass 2 at b - d - o (b the detector and OTA imbalance, d the trim clock's duty error, o the comparator offset), and the mean that is loaded holds b alone.
The logic reads the decision inverted in pass 2.

Four transmission gates of 2-fin lvt devices sit between the cell's inputs and the input pair's gates (gate_p, gate_n): inp to gate_p and inn to gate_n while swap is low, inp to gate_n and inn to gate_p while swap is high.
An inverter inside the cell makes the complement of swap. The cell now has 33 transistors and a port swap after clk (`.subckt dcc_comparator clk swap inp inn out VDD VSS`).
The switches do not move during a pass, so their charge injection does not enter a decision. Only their resistance and junctions are added to each side, and both sides see the same devices.

## Results

benches/comparator/offset.py finds the trip point of the comparator in both swap states with an ascending staircase of differential input (3 mV steps from -96 mV, then 0.1 mV steps across the first change), read as the logic reads it.
It runs three cases: no shift, +2 sigma on N4 and -2 sigma on N5, and the reverse (sigma is the corner's vtsigma, 15 mV, applied as delvtrand).
The limit is a fifth of a code, taken as a fifth of the detector slope at the corner (4.12 mV at ss, in the note Detector current reference). That is conservative, because the comparator sees the code after the OTA's gain.

The table gives trip points in mV of inp - inn at ss (0.665 V, 125 C) from `python3 benches/comparator/offset.py --corner ss --cm 0.21 --code-mv 4.12` (1082 CPU s) and the same run with `--cm 0.3 --code-mv 4.19` (1039 CPU s, limit 0.84 mV).

| Case | Swap low, 0.21 V | Swap high, 0.21 V | Swap low, 0.3 V | Swap high, 0.3 V |
|---|---|---|---|---|
| No shift | -0.05 | -0.05 | -0.05 | -0.05 |
| N4 +30 mV, N5 -30 mV | +57.65 | -57.45 | +56.35 | -56.15 |
| N4 -30 mV, N5 +30 mV | -57.75 | +57.35 | -56.45 | +56.15 |

Without a shift the two states trip at the same point, so the exchange adds no offset that the 0.1 mV step resolves, against a limit of 0.82 mV.

The shifted pair moves the trip point by the same amount with opposite sign in the two swap states, so the mean of the two passes keeps at most 0.15 mV of a 57 mV shift.
The staircase only ascends, so any hysteresis of the latch is included in both swap states alike.

The decision bench (benches/comparator/run.py, six decisions at +-2 mV at 0.2, 0.35 and 0.5 V common mode) passes with swap high at tt, ss, ff and ss at -40 C, and with swap low at tt and ss.
The worst delay from clk to out is 516 ps at ss, -40 C and 0.5 V common mode (393 ps before the exchange and the junction areas), and stays under 120 ps elsewhere. The comparator's inputs sit near 0.21 V at ss (the OTA's mirror level), where the worst delay is 78 ps.
