# Detector current reference

The two detectors take their current from a reference inside dcc_detector, so that the detector current times R5 stays a fixed share of the supply at every corner.
R21 and R22 divide VDD to vref at 0.55 VDD.
An amplifier drives pbias, the gate of the replica source group (N18, 16 fins) and of both 16-unit source groups, until the replica's drain (vset) sits at vref across R23.
The replica then carries 0.55 VDD / R23, and each source group copies it at code 16, because its source node sees the same degeneration and the same DAC load (R1, R2, R3 and R20 copy R4, the DAC at mid-code and trim_half low).
R23, R5 and the DAC resistors are the same kind of resistor, so the output at 50% duty is near 0.36 VDD and a DAC step is a fixed share of VDD, whatever the resistor corner.

The amplifier has an NMOS slvt pair of 8 units a side at vref, a tail of one bias unit (N17 on vbn) and a PMOS mirror load.
C1 (100 fF from VDD to pbias) is its dominant pole and also holds pbias against the drain kickback.
Sensing the replica's drain rather than a pass device below a diode keeps the replica near the drain voltage of the sources and leaves no device squeezed between pbias and vset.

| Element | Value |
|---|---|
| R5, R7 (detector RC) | 100 kOhm |
| C2, C3 | 20 fF (50 fF when this reference was built, note "Trim trials shorter than the detectors' settling") |
| Time constant | 2.0 ns at tt, 2.9 ns with passives x1.2, 1.3 ns with passives x0.8 (5.0, 7.2 and 3.2 ns with 50 fF) |
| R23 (reference) | 77 kOhm |
| R21, R22 (vref divider) | 90 kOhm, 110 kOhm |
| R1, R4, R6 (source degeneration) | 20 kOhm, about 100 mV at tt |
| DAC bit 0, half step | 5 MOhm, 10 MOhm |
| Steering and dump switches | pmos_lvt, 4 fins |

## Figures

The slope, half step and headroom come from operating points of the bias cell and the detector schematic with junction areas (benches/dcc/model_figures.py, `detector_figures`).
Each output is held at its running level at 50% duty, half the source current times R5.
The slope is half of R5 times the change of detector A's source current a code around code 16, in mV of detect_a - detect_b.
Headroom is probed at code 31 with the output held at that code's level plus 20 mV of ripple, and given as drain-source voltage less the model's saturation voltage.
Each column is the run `python3 benches/dcc/model_figures.py --corner C [--set temp=-40] --folder build/run/detector-C`.

| Figure | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| Slope (mV a code) | 4.80 | 4.12 | 5.41 | 4.76 |
| Half step (LSB) | 0.5005 | 0.5005 | 0.5005 | 0.5005 |
| Output at 50% (V) | 0.251 | 0.240 | 0.263 | 0.237 |
| Output share of VDD | 0.358 | 0.361 | 0.357 | 0.357 |
| Source current (uA) | 5.01 | 4.00 | 6.57 | 3.95 |
| Source margin at code 31 (mV) | 101 | 55 | 134 | 98 |
| Replica margin (mV) | 87 | 42 | 119 | 95 |
| Amplifier pair margin (mV) | 26 | 27 | 30 | 23 |
| Amplifier tail margin (mV) | 80 | 44 | 112 | 57 |
| Steering switch drop at code 31 (mV) | 32 | 35 | 28 | 36 |

The steering switch is driven fully on, so it sits in its linear region with the drop above. Every other device of the stack and of the reference is in saturation at every corner in the table.
The slope still moves by -14% at ss and +13% at ff. VDD alone accounts for 5% each way, and the rest is the share of each DAC step that the degeneration passes to the sources (g_m R4 / (1 + g_m R4)), which falls with g_m/I at 125 C.
The same function on the previous detector (150 kOhm, 33 fF, current from the bias cell) gave 7.80, 6.94, 8.35 and 7.41 mV a code, with its sources out of saturation at code 31 by 83 mV at tt and 231 mV at ss.

With the lower output level the DAC step at tt is 0.479% of duty (`measure` in benches/dcc/model_figures.py on the dcc_preset netlist at tt), and the model's detector gain falls from 1.32 to 1.0 V for 100% of duty.
The corrector loop therefore slows by about a quarter, to an estimated loop time constant of 7.2 ns.
At ss the OTA input pair now has 94 mV of margin and its tail 36 mV, at an input level of 0.24 V (operating point of dcc_ota alone). At the previous 0.34 V level its tail was 54 mV short. At ss, -40 C and 0.235 V the pair has 174 mV and the tail 53 mV.

The smaller drop across R4 passes a little more of each source group's threshold offset. With a threshold offset drawn for every transistor of the corrector (15 mV sigma, 30 fixed seeds, tt), the detectors' share of the untrimmed duty error is 1.04% sigma against 0.94% for the previous detector (`benches/dcc/offset_estimate.py --seeds 30` on the dcc_preset netlist, operating points, a design run).

The reference settles within 20 ns of a start from zero, with no ringing and 0.3 mV of ripple on pbias at a 1.625 GHz clock. This comes from a 60 ns transient of the bias cell and detector alone at ss, ff and ss at -40 C, a design run outside the benches. In that run vset sat within 0.6 mV of vref at ss and within 2.2 mV at ff.
With this detector, duty_preset at tt is 49.89% (`signoff sim signoff/revel_duty.toml dcc_preset --corner tt`, 381 CPU s, run with the corrector deck's trim_half tied low).
