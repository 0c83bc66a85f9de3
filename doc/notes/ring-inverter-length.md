# Ring inverters at twice minimum length

## What failed

The first ring used 40 nm inverters (160 P and 128 N fins) behind 66-fin starve devices. With
the band2 current leg gone, band 7 has to reach 3.25 GHz at ss and -40 C on the base current
alone. At tt and 25 C, with only an 8 fF fixed load on each stage and no band capacitors at all,
that ring ran at 1.77 to 2.89 GHz over the control-voltage window, so no band could reach the
4.8 GHz that band 7 needs at tt to keep 3.25 GHz at ss and -40 C.

## Cause

The inverters' own gate and drain capacitance, about 27 fF on each stage, was larger than every
capacitor of the bank together. Twice the length doubles the gate capacitance of each fin, and the
fins were already doubled to keep each stage limited by its starve device.

## Fix

The inverters are now at minimum length with 100 P and 80 N fins, which brings the device load
to about 12 fF. The starve devices keep 40 nm and 66 fins, because they set the ring current and
carry its flicker noise, while an inverter conducts only during its edge. With a 1 fF fixed load
the 20 nm inverters reached 4.69 to 7.74 GHz at tt, and the finished ring reaches 4.83 GHz with
band 7 at tt and 25 C.

The tuning stayed above 46% in every case, so the stages remain limited by their starve devices
with the smaller inverters.
