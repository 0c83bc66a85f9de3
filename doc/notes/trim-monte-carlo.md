# Trim Monte Carlo in the model

The two-pass trim is modelled in `revel/trim.py` exactly as `rtl/dcc_trim.sv` runs it: two 4-bit
SAR passes at DAC codes 2c, the second with the detector phases swapped, the end compare at DAC
code 0 or 31, and the load of c1 + c2 + 1. At DAC code D the corrector leaves a duty error
u - s (D - 16), where u is the untrimmed error and s the duty step of one DAC code. The trim clock's
own duty error d moves the balance that a pass finds to +d in the first pass and -d in the second,
so the mean cancels it to within the quantisation.

`make trim-mc CORNER=C` draws 10,000 untrimmed errors (seed 1) with the sigma of the operating-point
estimate, puts d = ±0.8% (the budget of the trim clock, both signs in turn), and counts a sample as
a miss when its residual lies outside 50 ±1.5%, when either pass ends at its end code, or when the
trim asserts fail. It also gives the chance that a run of 10 or 50 seeds holds at least one miss.

## Inputs

- The DAC step s at each corner comes from the model bench's parameter run (`make benches
  CORNER=C`, `benches/dcc/model_figures.py`, detectors held at 0.33 V), made on the present
  corrector: 0.546, 0.394 and 0.722% a code at tt, ss and ff.
- The untrimmed sigma is 0.95% of duty, from `benches/dcc/offset_estimate.py` (20 seeds at tt,
  operating points, switch charge and gate skew left out). It was not measured at ss or ff, so the
  same sigma is used there. The transient mismatch run that must confirm it (`make dcc-mismatch`)
  has not been run.
- The comparator's decision offset is not cancelled by the swap. It is left at zero below, and one
  run gives its effect.

## Results

Model, 10,000 samples, seed 1, clock error ±0.8%.

| Corner | Untrimmed sigma | Worst residual | Residual sigma | Miss share | Chance of a miss in 10 / 50 seeds |
|---|---|---|---|---|---|
| tt | 0.95% | 0.29% | 0.16% | 0 | 0 / 0 |
| ss | 0.95% | 0.38% | 0.22% | 0 | 0 / 0 |
| ff | 0.95% | 0.64% | 0.36% | 0 | 0 / 0 |
| tt | 2.0% | 0.29% | 0.16% | 0.1% | 1.0% / 4.9% |
| ss | 2.0% | 1.96% | 0.22% | 2.0% | 18.6% / 64.3% |
| ff | 2.0% | 0.64% | 0.35% | 0 | 0 / 0 |

With the estimated 0.95% sigma no sample misses at any corner. At the 2% sigma that the plan
allows, the ss step of 0.39% a code leaves a pass a reach of about ±6%, and 2% of the samples end
at a pass's end code. In the model the residual stays within one DAC code, inside the ±1%
stretch row at every corner, but at ff its worst of 0.64% is above the 0.4% that the duty budget
gives the trim quantisation, because the ff step is 0.72% a code. With a comparator offset of 0.3% sigma at tt (20,000 samples) the worst
residual grew to 1.57% in one sample in 20,000, so the comparator's offset, referred to duty, must
stay well under that. It has not been measured on transistors.
