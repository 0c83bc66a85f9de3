# Reference spur bench

The spur bench (`benches/spur/spur.py`) holds the detector, pump and filter where the loop would lock at N = 13, with the preset driver switched off and the V-to-I input on vctrl. Reference and feedback come from the same pulse shape through two kit inverters each.

The bench runs at the band and pump code that the product uses at the corner:

- the band is the one that the logic's band search keeps, run on the ring through `loop.start_state` in `benches/loop/loop.py` (three-step binary search at mid-window, then the end check against a neighbour);
- the pump code is the cp_code table's entry for N = 13 and that band (`rtl/cp_table_pkg.sv`);
- the ring's gain is the slope of two runs of that band 40 mV either side of its lock voltage, moved inward where the lock voltage lies within 40 mV of a window end;
- R1, C1 and C2 are read from the loop_filter netlist at the corner's rfactor and cfactor (`blocks.loop_filter` in `benches/model/blocks.py`).

Earlier versions started at band 6 and kept the band that held 3.25 GHz nearest mid-window, with the filter values typed into the script. At tt and ff this is not the band that the search keeps (5 and 3). At tt the earlier bench gave -86.6 dBc at band 6 and 0.278 V (CI run on 6bc3882), with 0.044 fC of in-phase charge and 3.5 uV of ripple, and the present one gives -79.2 dBc at band 5 and 0.391 V, with 0.092 fC and 9.0 uV (table below).

## Method
A loop in lock delays the feedback until the net charge over a cycle is zero, so the bench finds that delay rather than closing the loop around a stand-in oscillator. Each run settles for one reference edge and then measures the cycle that starts a quarter period before the second edge:

- net charge from the change of C1 and C2 voltages over the cycle;
- the 250 MHz phasor of vctrl over the cycle, with its linear drift removed.

The first run has both inputs in phase. The second delays the feedback by 25 ps against the sign of the first run's charge. The static phase offset is the delay where the line through the two charges crosses zero, and the ripple at lock is the phasor on the same line at that delay. The spur is the narrow-band FM sideband, 20 log10(Kvco V1 / (2 fref)).

## Figures
Schematic, N = 13, design runs of `signoff sim signoff/revel_duty.toml spur --corner C --out build/spur-C` on the pump that keeps its bias while cp_en is low and the preset driver with its switched foot. CPU is the bench's own sum over its ngspice runs, ring runs included.

| Corner | Band | cp_code | Lock vctrl | Kvco | Icp | Ripple at fref | Spur | Static phase offset | Accepted points | Newton iterations | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 11 | 0.391 V | 6.09 GHz/V | 16.2 uA | 9.0 uV | -79.2 dBc | -5.2 ps | 6,635 | 23,455 | 14.6 s |
| ss | 6 | 11 | 0.300 V | 6.22 GHz/V | 13.3 uA | 7.4 uV | -80.8 dBc | -6.9 ps | 7,917 | 25,494 | 17.3 s |
| ff | 3 | 14 | 0.454 V | 5.71 GHz/V | 27.1 uA | 9.5 uV | -79.3 dBc | -1.7 ps | 6,868 | 25,264 | 16.3 s |

The filter read from the netlist was 8 kOhm, 11 pF and 0.35 pF at tt, 9.6 kOhm, 13.2 pF and 0.42 pF at ss, and 6.4 kOhm, 8.8 pF and 0.28 pF at ff. In the kept band the target lay 20.3% (tt), 17.1% (ss) and 14.0% (ff) inside the nearer end of the band's range.

Over ten mismatch seeds at tt (`signoff sim signoff/revel_duty.toml spur_mismatch --corner tt --out build/spur-mm-tt`, drawn view, band 5, code 11) the worst spur was -73.4 dBc (seed 5) and the static phase offsets ran from -34.8 ps (seed 6) to +6.8 ps (seed 10), in 34,031 accepted points, 90,566 Newton iterations and 110.6 CPU s.

Before the preset driver's foot was switched, the filter lost 0.28 fC a cycle at ss with both inputs in phase, about 69 nA, 49 nA of it through the preset driver's pass gates at 125 C. The pump replaced that charge once a cycle, which gave 163 uV of ripple, -55.6 dBc and a 21.6 ps static phase offset at ss (note "Preset driver leakage in code 00").

## Failures met on the way
- A second run placed at the delay predicted from the pump current (7 ps from the first) gave static offsets of -13, -19 and -8 ps at largest steps of 2, 4 and 8 ps. Each run's charge carries about 0.01 to 0.02 fC of numerical noise, and a narrow up pulse does not yet deliver the full pump current, so a short span magnified both. The bench therefore probes 25 ps away, where the charge changes by 0.3 fC or more at every corner, at least fifteen times the noise.
- A largest step of 20 ps stopped with a time step too small at the first edge. At 5 ps the spur moved by 0.1 dB and the offset by 3 ps (at code 3) against 4 ps, so the bench runs at 5 ps.
