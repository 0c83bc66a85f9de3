# Detector offset from the steering-pair overlap

## What failed
With each detector's steering pair driven by clkout and a plain inverted copy of it, the closed loop settled at 46.7% instead of 50% for both 35% and 65% input at 3.25 GHz. A detector-only run at fixed input duty put the balance point of the two detector outputs at 46.6%.

## Cause
The inverted copy lags clkout, so at every clkout rising edge both switch gates are high for a few picoseconds and both steering switches of each detector are off. The source current charges the source drain node meanwhile, and that charge goes to whichever switch opens next. At the rising edge that is the RC switch of the clkout-high detector, so that detector reads about 10 ps of extra high time each cycle. The swap made it move to the other side (52%), so it was not a mismatch that the trim could remove.

## Fix
- The two gates now come from a cross-coupled NOR pair, so they are never both high. Each edge has a short interval with both switches on instead, and the current then splits evenly.
- The inverter that feeds the NOR pair is sized larger than the NOR pull-downs, which evens out the delay between the two edges.

The same detector-only run now balances at 49.96% (swap=0) and 50.23% (swap=1).
