# Programmable divider

## Cell

div23 is a Vaucher-style divide-by-2/3 cell built from two TSPC flip-flops clocked by fin.
The state flip-flop holds s, which is also the cell output, and the end-of-cycle flip-flop holds modout.

| Flip-flop | Next state | Where the logic sits |
|---|---|---|
| state | s+ = not(s or (modout and p)) | first stage (complex gate under the clock PMOS) |
| end of cycle | modout+ = s and modin | first stage samples s, modin gates the second-stage discharge |

The cell divides by 2, and by 3 in the output cycle in which its own modout is high and p is set.
modout is high for one fin cycle per output cycle, only when modin is high, so it is the modin of the previous cell.
modin is allowed in the second stage because it only moves while the sampled s is low, so a late modin edge can never discharge y2.
fout is s through two inverters, because it clocks the next cell and s is a dynamic node while fin is low.
The cell has 27 transistors.

| Port | Direction | Function |
|---|---|---|
| fin | in | input clock |
| modin | in | modulus input from the next cell, tied high in the last cell |
| p | in | program bit, divide by 3 once per cycle when high |
| fout | out | fin divided by 2 or 3, clocks the next cell |
| modout | out | modulus output to the previous cell |
| VDD, VSS | supply | |

## Chain

spice/divider.spice chains three cells, so N = 8 + 4 sel2 + 2 sel1 + sel0.
fbclk is modout of the first cell through an inverter pair (2 and 4 fins).
Its rising edge is retimed by fin, and it is high for one input cycle (302 ps at 3.25 GHz, 495 ps at 2.0 GHz).
The fout of the last cell is left unloaded except for its wire. The chain has 85 transistors.

| Port | Direction | Function |
|---|---|---|
| fin | in | ring output |
| sel0, sel1, sel2 | in | div_sel[2:0], N = 8 + div_sel |
| fbclk | out | one rising edge every N fin cycles, to the PFD |
| VDD, VSS | supply | |

## Results

benches/divider/run.py drives fin from a pulse source through a two-fin kit inverter (rise and fall 14 and 11 ps at tt, 18 and 13 ps at ss) and loads fbclk with a two-fin inverter.
The ratio is the fbclk period over four output cycles divided by the fin period.

| Corner | fin (GHz) | N tested | Result |
|---|---|---|---|
| tt, 0.70 V, 25 C | 2.0, 3.25 | 8 to 13 | every ratio exact |
| tt | 4.5, 5.5 | 8, 13 | exact |
| tt | 7.0, 8.5, 10 | 13 | exact |
| ss, 0.665 V, 125 C | 2.0, 3.25 | 8 to 13 | every ratio exact |
| ss | 5.0, 6.5 | 13 | exact |
| ff, 0.735 V, -40 C | 2.0, 3.25, 4.5 | 8, 13 | exact |
| ss, 0.665 V, -40 C | 2.0, 3.25 | 8, 13 | exact |
| ff, 0.665 V, 125 C | 2.0, 3.25 | 8, 13 | exact |
| ss, cwire doubled to 0.3 fF | 3.25 | 13 | exact |
| ss, one-fin input inverter (31 and 22 ps edges) | 3.25 | 13 | exact |

Supply power of the bench (divider, input inverter and load) is 8 to 10 uW at 3.25 GHz and 5 to 6 uW at 2.0 GHz.
Each run takes 60 to 130 s of CPU.
