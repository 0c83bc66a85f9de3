# Static phase offset after the junction change

## What failed

The settling run at tt (`signoff sim signoff/revel_duty.toml loop_settle --corner tt`, schematic,
band 5, pump code 11, lock voltage 0.394 V) no longer locks. The phase error fell from its 1.14 ns
peak as before, but settled at 22 ps of feedback lag instead of near zero, so the 20 ps window was
never held. The run went to its 800 ns end (280,396 points, 609,106 Newton iterations, 2,830 CPU
s) and gave locked = 0, 22.2 ps last and worst of the last ten cycles. Before the junction change
the same bench locked at 384.7 ns, and a fit to an earlier tt run's tail gave 7.2 ps of offset
(note "Settling run with a behavioural oscillator").

## Cause

The offset is the charge that the detector and pump leave on the filter when both inputs come in
phase, which the loop must cancel with a lag. It grew when every transistor was given its junction
areas and perimeters. The phase detector bench (`signoff sim ... pfd --corner tt`, vctrl 0.35 V, code
11) gives the in-phase charge and the reset pulse:

| Netlist | In-phase charge | Offset at 16.2 uA | Reset pulse |
|---|---|---|---|
| with junction fields (the committed netlists) | -0.271 fC | 16.7 ps | 50.6 ps |
| junction fields removed from the PFD alone (design run outside signoff) | -0.207 fC | 12.8 ps | 41.5 ps |
| junction fields removed from the pump alone (design run outside signoff) | -0.136 fC | 8.4 ps | 50.6 ps |
| junction fields removed from bias, PFD, pump and filter (design run outside signoff) | -0.099 fC | 6.1 ps | 41.6 ps |

Both blocks add to it. The PFD's junctions widen the reset pulse by 9 ps, and the pump's give the
larger share of the charge at the same pulse width.

The charge also grows with the control voltage. The spur bench at tt (band 6, 0.278 V) gives
-0.123 fC and a static offset of 8.8 ps (13.3 ps at ss, 0.301 V, and 7.5 ps at ff, 0.296 V), the phase detector bench at 0.35 V gives -0.271 fC, and the
settling run's 22 ps at 0.394 V stands for about -0.36 fC. The band search of the logic keeps band
5 at tt, so the loop locks in the upper half of the window, where the charge is largest.

Leakage is not the cause. An operating point of the filter's loads at 0.394 V (pump with its
switches open, preset driver in code 00, V-to-I) drew under 0.2 nA, which is under 0.1 ps of offset.

## Fix needed

The offset lies in the detector and the pump, which this bench runs as drawn. The bench's start,
band, lock voltage and run length are not involved, because the error had stopped moving (22 ps
for the last 40 cycles). Either the in-phase charge of the detector and pump must come down to
the level it had before the junctions, about 0.1 fC, or the lock window must be met by other
means in the circuit. The window of 20 ps is the row's and stays.

## Whole loop

The whole transistor loop at tt (`signoff sim signoff/revel_duty.toml loop --corner tt`, band 5,
code 11, preset 0.390 V, 200 ps lead) shows the same offset. The error peaked at 116 ps and fell
to 28.8 ps at the 364 ns end (31.8 ps worst of the last ten), so lock_typical was missed, while
the comparison with the sampled model gave 13.7% (row model_agreement met). The model, which has no
in-phase charge, fell to 3 ps over the same cycles. A fit of the transistor tail gave an offset of
24 ps. The transistor loop cost 121,559 points, 441,551 Newton iterations and 4,284 CPU s on the
shared machine (block runs 354 CPU s more).

## Other corners

The settling run at ff (band and lock voltage from its ring run, lock voltage 0.458 V) locked at
348.8 ns with 19.1 ps last and 19.6 ps worst of the last ten cycles (145,040 points, 319,562 Newton
iterations, 1,373 CPU s), so the same offset leaves it 0.4 ps inside the window. The ss run was
stopped by hand at 505 ns for time, with the error at 41 ps and falling. A fit of s + A exp(-t/tau)
to its last 100 to 150 ns gave an offset of 8 to 11 ps and tau of 120 to 128 ns, so it was on its
way to lock near 670 ns, but no figure was printed.
