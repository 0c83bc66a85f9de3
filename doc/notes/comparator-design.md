# Trim comparator

dcc_comparator is a StrongARM comparator with a PMOS input pair, because its inputs sit between 0.2 and 0.5 V.
While clk is low the tail is off and every internal node (outp, outn and the pair drains) is reset to VSS.
When clk rises the pair charges its drains, the cross-coupled PMOS pass that charge to outp and outn, and the cross-coupled NMOS regenerate.
A NOR set-reset latch holds the decision while both latch outputs are reset, and an inverter drives out.
The input pair is slvt with 16 fins and the tail has 16 fins, because at 0.5 V input the pair works in weak inversion and the ss, -40 C case was near 1 ns with 4 fins.
The cell has 23 transistors.

| Port | Direction | Function |
|---|---|---|
| clk | in | comparison clock, decides on the rising edge |
| inp, inn | in | out = 1 when inp > inn |
| out | out | last decision, held while clk is low |
| VDD, VSS | supply | |

## Results

benches/comparator/run.py clocks the comparator at 250 MHz through a kit inverter and feeds each input through 20 kOhm.
Every run makes six decisions with the sign pattern + - - + + -, so it checks both signs, both transitions of out and the hold of a repeated decision.
Delay is from clk at half supply to out at half supply.

| Corner | Step (mV) | Worst delay, 0.2 V CM (ps) | Worst delay, 0.5 V CM (ps) |
|---|---|---|---|
| tt, 0.70 V, 25 C | +-2 | 46 | 93 |
| ss, 0.665 V, 125 C | +-2 | 63 | 91 |
| ff, 0.735 V, -40 C | +-2 | 35 | 83 |
| ss, 0.665 V, -40 C | +-2 | 54 | 393 |
| ff, 0.665 V, 125 C | +-2 | 46 | 70 |
| ss, 0.665 V, -40 C | +-0.1 | 63 | 443 |

Every decision was correct at 0.2, 0.35 and 0.5 V common mode, and out held its value through each low phase.
The testbench runs have no device mismatch.
We checked the offset once outside the testbench at tt and 0.35 V common mode: every device got a threshold offset drawn with 15 mV sigma (four fixed seeds), and the differential input was ramped from -80 to +80 mV over 40 decisions.
The decision flipped at +11, -15, +9 and -13 mV (resolution 2 mV), so the offset is of order 15 mV, well below the 150 mV that one trim code step moves the amplifier output.
