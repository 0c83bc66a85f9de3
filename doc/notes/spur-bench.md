# Reference spur bench

The spur bench (`benches/spur/spur.py`) holds the detector, pump and filter where the loop would lock, with the preset driver switched off and the V-to-I input on vctrl. Reference and feedback come from the same pulse shape through two kit inverters each. The ring's gain is measured in the same script with `benches/ring/tuning.py`, 40 mV either side of the control voltage where the ring reaches 3.25 GHz. The band is the first from band 6 whose window holds 3.25 GHz, or its neighbour where that one holds it nearer the middle of the window, as the band search would prefer. The pump code is the table's entry for N = 13 and that band.

## Method
A loop in lock delays the feedback until the net charge over a cycle is zero, so the bench finds that delay rather than closing the loop around a stand-in oscillator. Each run settles for one reference edge and then measures the cycle that starts a quarter period before the second edge:

- net charge from the change of C1 and C2 voltages over the cycle;
- the 250 MHz phasor of vctrl over the cycle, with its linear drift removed.

The first run has both inputs in phase. The second delays the feedback by 25 ps against the sign of the first run's charge. The static phase offset is the delay where the line through the two charges crosses zero, and the ripple at lock is the phasor on the same line at that delay. The spur is the narrow-band FM sideband, 20 log10(Kvco V1 / (2 fref)).

## Figures
Schematic, N = 13, cp_code 11 from `rtl/cp_table_pkg.sv`, `signoff sim signoff/revel_duty.toml spur`,
with the pump that keeps its bias while cp_en is low and the preset driver with its switched foot:

| Corner | Band | Lock vctrl | Kvco | Icp | Ripple at fref | Spur | Static phase offset | Accepted points | Newton iterations | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 0.324 V | 6.37 GHz/V | 16.2 uA | 2.4 uV | -90.4 dBc | 6.9 ps | 4,542 | 15,820 | 22 s |
| ss | 6 | 0.391 V | 5.11 GHz/V | 13.3 uA | 5.9 uV | -84.3 dBc | 5.7 ps | 6,040 | 19,900 | 27 s |
| ff | 5 | 0.298 V | 6.59 GHz/V | 21.4 uA | 5.5 uV | -82.8 dBc | 6.3 ps | 8,185 | 35,505 | 42 s |

Before the preset driver's foot was switched, the filter lost 0.28 fC a cycle at ss with both
inputs in phase, about 69 nA, 49 nA of it through the preset driver's pass gates at 125 C. The
pump replaced that charge once a cycle, which gave 163 uV of ripple, -55.6 dBc and a 21.6 ps
static phase offset at ss (note "Preset driver leakage in code 00"). The earlier figures at tt and
ff were -83.1 and -85.6 dBc with 4.4 and 4.3 ps.

## Failures met on the way
- A second run placed at the delay predicted from the pump current (7 ps from the first) gave static offsets of -13, -19 and -8 ps at largest steps of 2, 4 and 8 ps. Each run's charge carries about 0.01 to 0.02 fC of numerical noise, and a narrow up pulse does not yet deliver the full pump current, so a short span magnified both. The bench therefore probes 25 ps away, where the charge changes by 0.3 fC or more at every corner, at least fifteen times the noise.
- A largest step of 20 ps stopped with a time step too small at the first edge. At 5 ps the spur moved by 0.1 dB and the offset by 3 ps (at code 3) against 4 ps, so the bench runs at 5 ps.
