# Write of N lost on the trim's last cycle

## What failed
Design review DR-22 found that a write of N on the trim's last cycle was not served. We ran the case write_n_at_trim_done_plus0 on a copy of the tree with the RTL as it was before this fix. N = 13 was written on the cycle on which the sequencer saw trim_done. The sequencer went on to the verr preset on the next cycle, and the band search started only 8 cycles after the write, after the new divider ratio had made the lock detector drop lock. A write that leaves lock alone (the same N again, for example) would have waited for the next restart.

## Cause
restart_pending was set on the edge at which the sequencer left the trim state, and the trim state was the only place that read it. The general restart rule excludes the trim states, because a running trim cannot be stopped. A write on the last cycle was therefore caught by neither rule. Read from the RTL, the pending request then stayed set until some later restart, and a re-trim request in between would have turned it into a full restart at the end of that trim.

## Fix
On the trim's last cycle the sequencer goes to the band search on a write of that cycle as well as on restart_pending, and restart_pending is cleared whenever the next state is the search start. A trim that times out with a write pending also goes to the search. The write can now be lost in no state.

## Results
The cases write_n_at_trim_done_minus4 to _plus4 write N = 13 on each cycle from four before to four after the trim's last cycle of a cold start at N = 8, with the offset checked on the sequencer's own signals. Each starts a band search within two cycles of the write or of the trim's last cycle, enters no verr preset first when the write comes during the trim, and reaches ready at 3.25 GHz with no restart pending. A re-trim request afterwards runs the trim alone and keeps the band (logic bench, `python3 benches/logic/run.py`).
