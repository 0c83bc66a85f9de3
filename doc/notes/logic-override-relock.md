# Override band just short of the target never failed

## What failed
Design review DR-21 found that with N = 13 and a band override whose top lies 0.3% under 3.25 GHz the sequencer relocked without end and never asserted fail. We ran the new logic bench cases on a copy of the tree with the RTL as it was before this fix (the benches and parameter files of this change):
- override_band_short_fails (that band, static) asserted no fail within 50 us and ended with ready high.
- lock_loss_limit (band 5 moves 1% short of the target each time ready rises) gave 18 ready pulses in 40 us with fail low.

## Cause
With the override enabled the sequencer skipped the band search, so nothing counted the band before the loop was closed. A loss of lock always went back to the search with no bound, and lock accepts about 0.5% of steady error, so a band that ends just short can lock, drift and lose lock again and again.

## Fix
- The band search takes the override band and counts it at the low and high preset levels, as it does for a searched band. It fails when the extended window does not hold the target, and otherwise releases the loop from the nearest preset level.
- The sequencer counts the losses of lock that it serves while the band at the core stays the same. The third loss (LOCK_LOSS_LIMIT) goes to the fail state with its own flag, read at LOCK_LOSS (0x8) bit 2 beside the count in bits 1:0.
- Only a write of N or of the band override clears the count. A count cleared by a hold of lock would never trip, and a count of writes would fail a host that writes N and then the override.

## Results
Logic bench cases on the fixed RTL (`signoff sim signoff/revel_duty.toml logic reset --out build/logic-run`):
- override_band_short_fails fails about 0.53 us after reset release with the band search flag (status 0x14), before the pump is enabled. The end counts already catch the 0.3% shortfall at tt, so the loss count is not reached here.
- override_band_outside_fails_search (top 1.5% short) fails in the search as well.
- lock_loss_limit fails on the third loss, about 6.8 us after reset release, with LOCK_LOSS reading 0x07 and three ready pulses. A write of the override then clears the count and the loop locks.
- n_and_override_written_in_turn writes N and then the override six times, waiting for ready after each write four times and writing the two together twice, and locks every time.

In a design run of the moving-band case with a 0.3% shortfall instead of 1%, the model held lock for the 28 us of the run at a static phase error of about -1.5 ns, with vctrl 3 to 9 mV past the window, because the plant's pump keeps part of its current for 2 mV past the window and the filter's resistor lifts vctrl further. The case therefore moves the band by 1%.
