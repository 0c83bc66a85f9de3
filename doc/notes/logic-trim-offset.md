# Comparator offset in the trim code

## What failed
The trim comparator decided on the same inputs in both passes, so its offset moved both passes' balances the same way and went straight into the loaded code. At ss the offset of the single 16-fin input pair is about 1.7 codes sigma (design review DR-27). In the model's Monte Carlo an offset of 0.3% of duty sigma at tt already gave a worst residual of 1.57%.

## Fix
The corrector exchanges the comparator's inputs while dcc_swap is high, and dcc_trim reads cmp_out inverted in pass 2, so cmp_out = 1 still asks for a higher code in pass 1. With b the detector balance, d the trim clock's duty error and o the offset, pass 1 settles at b + d + o and pass 2 at b - d - o, and the load, which counts the thresholds under both, holds b alone.

In the model (revel/trim.py) an offset of 0.65% of duty sigma now leaves at most 0.39% at ss, inside one code. The logic bench loads balances 3 to 28 exactly with ±40 mV of offset and 0.9 code of clock error (trim_offset_cancels_plus and _minus). The exchange of the inputs is in the corrector and has not been run on transistors.
