# Ring start mode in the whole-loop decks

## Failure

With the four-times ring (note "Ring current set by the jitter row") two of the ten-cycle runs at
ff failed in the CI run on 2ad1b27. At N = 8 the window that predicts the next feedback edge held
eight tap periods where three were due, and at N = 13 the detector's dn output was already
asserted before the first reference edge.

## Cause

The whole-loop decks start from uic with n1 low and the other two stage nodes at zero as well. A
three-stage ring started so launches three edges, and it ran in that three-edge mode at about
6.7 GHz for the first 0.9 ns before the edges merged. The first feedback edges came early, which
broke both checks. The smaller ring merged its edges within about 0.3 ns, so the same start had
passed before.

## Fix

The decks of benches/loop/loop.py start the ring with one edge in flight (n1 low, n2 high, n3
low), as the ring bench always has. At ff the ten-cycle runs then passed at both N (design run,
`signoff sim … loop_cycles --corner ff`), with the tap at its settled period from the first
cycles.
