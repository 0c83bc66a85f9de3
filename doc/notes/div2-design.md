# Half-rate divider

div2 is a TSPC toggle flip-flop: the first stage inverts the internal node n while clk is low, and n toggles on every rising clk edge.
q is n through two inverters, and qb is n through one inverter and an always-on pass gate, so both outputs see about the same delay.
The last TSPC stage has a four-fin pull-up and a two-fin pull-down stack to balance the one-stage fall path of n against its two-stage rise path, which keeps the duty of q near 50%.
The cell has 17 transistors.

| Port | Direction | Function |
|---|---|---|
| clk | in | ring output |
| q | out | clk divided by 2 |
| qb | out | complement of q |
| VDD, VSS | supply | |

## Results

benches/div2/run.py drives clk through a two-fin kit inverter, loads q and qb with a two-fin inverter each, and averages the duty over the crossings at half supply.
Skew is the qb edge minus the opposite q edge.

| Corner | q duty at 3.25 GHz in (%) | q duty at 2.0 GHz in (%) | qb duty at 3.25 GHz in (%) | Skew, q rise / q fall (ps) |
|---|---|---|---|---|
| tt, 0.70 V, 25 C | 49.88 | 49.92 | 50.03 | -1.0 / -0.4 |
| ss, 0.665 V, 125 C | 49.78 | 49.85 | 50.09 | -1.3 / -0.6 |
| ff, 0.735 V, -40 C | 49.94 | 49.96 | 49.99 | -0.8 / -0.4 |
| ss, 0.665 V, -40 C | 49.87 | 49.91 | 50.03 | -1.1 / -0.5 |
| ff, 0.665 V, 125 C | 49.89 | 49.92 | 50.03 | -1.0 / -0.4 |

The largest duty error, 0.22% at ss, is about 1.4 ps of rise/fall difference at 3.25 GHz input.
Rise and fall times of q are 4.8 and 4.4 ps at tt.
