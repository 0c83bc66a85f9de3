# Ring tuning range over corners

## What failed

The first V-to-I took its fixed share from a mirror of the 5 uA bias and its vctrl share from a
low-VT NMOS with a source resistor. At tt each band tuned by 41 to 48% over the vctrl window,
but at ss and 125 C it tuned by only 21 to 28%, below the 35% that the loop needs, while ff and
-40 C reached 67 to 76%.

## Cause

- The vctrl share is set by the source resistor, which follows rfactor (1.2 at ss, 0.8 at ff),
  while the fixed share did not, so the ratio of the two moved by 50% between those corners.
- The window is narrower at ss (0.20 to 0.465 V) than at ff (0.20 to 0.535 V).
- The inverters (16 and 20 fins against 24 starve fins) were too weak, so at the low
  supply of ss the stages were limited by the inverters and the frequency followed the current
  weakly.

## Fix

- Most of the fixed share now comes from a resistor of the same kind (RFIX, from vpr to VSS),
  so the ratio of the two shares no longer depends on rfactor. A small mirror of the bias current
  (2.5 uA) stays in the fixed share.
- The inverters now have about twice the fins of the base starve devices (128 and 160
  against 66) and a full gate drive, so every stage stays current-limited, with the band2 leg on too.

The least tuning is now 41.5% (ss, 125 C), and ff at -40 C tunes by 73 to 80%. Most of the
remaining spread comes from the threshold of the vctrl device, which falls with temperature. The
price is a Kvco of about 5.5 GHz/V at 3.25 GHz at tt (4.4 to 5.5 GHz/V over the nine cases), above
the 3 GHz/V that the loop budget assumed.

The inverters have since gone to minimum length with 100 and 80 fins (see the note Ring inverters
at twice minimum length), and the band2 current leg is gone. With the capacitor bank the least
tuning is 46.0% (ss, 125 C) and the most 88.3% (ff, -40 C), over the nine signoff runs of the ring
bench.
