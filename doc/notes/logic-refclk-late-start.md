# refclk flag held after a late reference

## What failed
With reset released while refclk was not running, the watchdog flagged the missing reference, and when refclk started the flag stayed set. The case refclk_starts_after_reset, run on a copy of the tree with the RTL as it was before this fix, saw fail still high 0.5 us after refclk started and no ready.

## Cause
The flag was sticky until reset, because a reference domain frozen by a stopped refclk cannot be trusted to clear it. A reference domain that never ran is another matter, since its reset synchronisers hold it in reset until refclk runs.

## Fix
The watchdog keeps a flag of its own that records a toggle of refclk since reset. A loss flagged before that first toggle clears with it, and the PLL starts from reset. A loss after refclk has run stays sticky until reset, and refclk_stops_while_ready now checks that it holds after refclk runs again. With the fix refclk_starts_after_reset clears fail and reaches ready at N = 13 within 4 us of the start of refclk.
