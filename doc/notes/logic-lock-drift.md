# Lock asserted on a loop railed 1.3% slow

## What failed
The logic bench case railed_loop_never_locks, run with the model's first parameter files, forces through the band override a band whose top ends 1.5% below the target at N = 13. The loop railed at 3.209 GHz (1.3% slow, the pump running 2 mV past the window), and lock was asserted 0.76 us after reset release. The sequencer went on to the trim and the corrector settling with a loop that was slipping.

## Cause
Lock needed the fbclk minus refclk difference to stay within a spread of one count for four 32-cycle windows. A 1.3% error moves it by 1.6 counts in 128 cycles, and when the run starts just after a step the difference takes only two values. Any error below 2/128 = 1.56% can pass this way.

## Fix
The lock detector also sums the difference over the first and the last window of the run and needs the two means to agree within half a count, which rejects any steady error above 0.5%. A locked loop keeps its difference constant, so lock still comes after four windows. The same case now never asserts lock and fails at the lock time-out, and every other case locks as before.
