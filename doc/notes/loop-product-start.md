# Loop start from the product's preset

## Design

After the band search the sequencer holds vctrl at the release level for 12 reference cycles and
then, on one reference edge, turns the preset driver off and raises cp_en (rtl/sequencer.sv). The
release level is the preset level nearest the target in the kept band: low when the target lies
in the bottom quarter of the span between the counts at the low and high levels, high in the top
quarter, middle otherwise (rtl/band_search.sv, finish()).

The loop benches now start there. `product_state()` in benches/loop/loop.py takes the band that
the search keeps (`choose_band()`), the pump code from rtl/cp_table_pkg.sv, the preset driver's
three levels at the corner (benches/cp/preset.py, about 1 CPU s) and the band's tuning curve
through three ring runs. The quarter rule on the curve's frequencies at the low and high levels
picks the release level. With share 1 the deck holds that level through the driver itself: pre0
and pre1 come from a hold source through two kit inverters, and the control block lowers the hold
source and raises the cp_en source on the same edge, 50 ps after the first reference edge.

| Run | Start | Where |
|---|---|---|
| loop_settle (lock_settle, every corner) | release level, driver held, feedback 1.0 ns behind | CI |
| loop (lock_typical at tt, model_agreement at every corner) | halfway from the ring run's lock voltage to the release level, driver off, feedback 200 ps ahead | CI |
| make loop | release level, driver held, feedback 200 ps ahead | long run, recorded in the README |

The whole transistor loop from the release level costs about 1,100 CPU s at tt on a loaded
machine, and with its block runs it would come too close to one CI run's cap of 30 CPU minutes.
The CI run therefore starts halfway, which still carries a frequency error of 4.5% at tt.

## Release levels at N = 13

| Corner | Band | Release level | Lock voltage (ring run) | Ring before the reference, CI start |
|---|---|---|---|---|
| tt | 5 | middle, 0.342 V | 0.394 V | 3.104 GHz (-4.5%) |
| ss | 6 | middle, 0.317 V | 0.299 V | +1.2% |
| ff | 3 | high, 0.467 V | 0.458 V | +1.7% |

At tt the target lies at 74% of the span between the low and high levels, just inside the middle
half, so the middle level is kept and the ring starts 9.2% slow. At ss and ff the kept level lies
within 18 and 9 mV of lock.

## Comparison of an acquisition

The model bench compared the two responses by the first zero crossing, the overshoot and the 5%
settling. A frequency step on a well damped loop peaks and decays without crossing zero, so the
tt run from the release level ended in a traceback (ResponseError, "the error never crosses zero
after its peak") and printed none of its lock figures, because only SystemExit was caught there.

- `benches/model/agreement.py` now measures the peak (with its sign) and the recovery to half the
  peak as well, and compares the crossing, the overshoot and the settling where the records reach
  them. A feature that one record reaches and the other does not counts from the other record's
  end, which gives a lower bound of the difference.
- The model bench catches ResponseError too, so a response that can't be compared leaves the lock
  figures printed and only agreement_error_pct missing.

## Runs

Design runs on the code of 6b7011f, schematic, N = 13, made with five to eight other ngspice runs
on the machine. The tt runs were compared again afterwards from their saved waveforms with the
present agreement code.

| Run | Result | Agreement (worst feature) | CPU s of the transistor loop |
|---|---|---|---|
| make loop, tt, release level | no slip, peak +1.29 ns at 32 ns, locked at 343.8 ns, 18.2 ps worst of the last ten cycles | 5.0% (peak) | 1,087 |
| loop bench, tt, halfway | peak +627 ps, locked at 299.0 ns, 17.7 ps worst | 3.8% (peak) | 955 |
| loop bench, ss, halfway, 150 ns | -272 ps peak, -60 ps at the end, not yet locked | 9.6% (recovery) | 394 |
| loop bench, ff, halfway, 150 ns | -277 ps peak, -11 ps at the end | 8.8% (settling) | 567 |
| loop_settle, tt, release level | locked at 326.6 ns, 17.8 ps worst | | 350 with its tuning and divider runs |
