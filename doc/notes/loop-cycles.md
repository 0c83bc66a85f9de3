# Ten reference cycles on transistors

## Design

The ten-cycle run (benches/loop/loop_cycles.py, rows lock_count and lock_correction at N = 8 and
13, power at N = 13 and tt) is the whole core of the loop bench, every block on transistors with
the corrector, the output buffer and the 40 fF load, started in lock. In the same script the ring
is run through `benches/ring/tuning.py` at the corner to choose the band as the logic's search
would and to find the lock voltage, and the pump code is read from rtl/cp_table_pkg.sv. vctrl and
the C1 node start at that lock voltage.

The start follows the sequencer. cp_en and verr_preset come from sources through two kit
inverters each. cp_en is held low until the reference starts, as the logic holds it while the
preset drives the filter, and verr is preset until the ten cycles are placed, so the corrector
and buffer switch from the first cycle.

The reference reaches the detector through kit inverters, as in the loop bench. From 2 ns on,
every rising feedback edge gets a 1 ns reference pulse 50 ps behind it. The detector then sees a
feedback edge that leads by 50 ps in every cycle, whatever the ring's frequency while the bias
settles, and dn is cleared in every cycle. cp_en rises 0.1 ns after the first of these pulses.
Once a feedback edge has passed 40 ns, the spacing of the last two feedback edges predicts the
next one, and the reference becomes a 250 MHz clock whose first edge is placed 0.25 ns before
that prediction. The feedback then lags and the pump must raise the control voltage. The run ends
half a period after the eleventh reference edge.

The 40 ns wait is set by the pump. Its sink reference (vnl) reaches its level about 12 ns after
the supply starts at tt. The up source's gate (vpa) is parked at VDD while the pump is off, and
it only starts to fall once the sink reference is up. It then slews at about 10 mV/ns into its
0.5 pF compensation capacitor and settles near 0.45 V at 36 to 39 ns at tt and 38 to 40 ns at ss,
6 to 10 ns before the first reference edge.

Note that the pump does the same after every rise of cp_en. In a design run with cp_en raised at
12 ns the sink current came up at about 25 ns and vpa was still 0.17 V above its level at 35 ns,
so in the product the first 20 ns or more of the lock state have the sink current without the up
current.

## Figures

| Figure | Measurement |
|---|---|
| count_error | ring rising edges in each of the ten reference cycles, less N, the one furthest from zero, as a size without sign (the row bounds it from above) |
| correction_ok | 1 when, in every cycle whose phase error is 100 ps or more, the charge-weighted filter voltage (C1 vc1 + C2 vctrl)/(C1 + C2) moves from half a period before the reference edge to half a period after it in the direction that opposes the error (up for a lagging feedback edge). The first cycle must carry the applied offset |
| power_mw | mean supply power over the ten cycles, corrector and buffer included |
| start_freq_error_pct | ring frequency from the last two feedback edges before the first reference edge, against N times 250 MHz (printed only) |

A cycle is counted between feedback edges: from the first feedback edge at or after half a
period before its reference edge to that of the next cycle, both moved half a ring period early.
The divider retimes each feedback edge on a ring edge, so the boundaries stay between ring edges
while the phase moves, and a cycle with no feedback edge of its own, or two, counts 0 or 2N.

The charge-weighted voltage moves only with the pump's charge. vctrl alone carries the
proportional kick of each pulse, and vc1 alone lags by the charge that a pulse leaves on C2.

The bench fails when up or dn is asserted 0.1 ns before the first reference edge, when vpa moves
by more than 1 mV/ns over the 4 ns before that edge (the up current is then still building up),
when clkout does not toggle in every cycle, and when the run ends before its stop time. At ff the largest
step is 2 ps, because the whole loop stops there at 3 ps (loop-timestep.md).

## Failures met

- The first count placed fixed boundaries half a ring period from the ring edge nearest the
  first reference edge. At tt and N = 13 the phase moved by 215 ps in the ten cycles, more than
  half a ring period, and one cycle counted 14 and a later one 12 although no cycle slipped. The
  count now follows the feedback edges.
- With the reference placed one nominal period after a single feedback edge, the bias was still
  settling and the first cycle came out 54 ps leading instead of 250 ps lagging. The spacing of
  two feedback edges now predicts the next one, and cycles under 100 ps of error are not judged.
- With the start at 5 ns (tt, N = 13) the first cycle lagged by 367 ps, yet vc1 fell in each of
  the first two cycles and the up pulses kicked vctrl by 2 mV instead of about 17 mV, because the
  pump's current was still building up.
- Without the verr preset, clkout stayed high from 5 to 51 ns while the OTA brought verr up from
  zero, so the power lacked the buffer.

### Latched dn during the start

Once the detector was given its static latches (design review D-1), the runs with the reference
held low for 30 ns went wrong: at tt the N = 13 run ended at 86 ns, short of its ten cycles, and
the N = 8 run gave count_error 8 and correction_ok 0. Earlier runs at tt, N = 8 and at ss,
N = 13 had shown the ring 11 to 12% slow at the ring run's lock voltage.

A design run of the former deck at tt and N = 8 (schematic), ended at 36 ns with up, dn and the
pump's bias nodes saved, shows the cause:

| Time | dn | vctrl | vc1 | Ring (N = 8) |
|---|---|---|---|---|
| 3.8 ns | asserted by the first feedback edge | 0.370 V | 0.370 V | 2.26 GHz |
| 10 ns | still asserted, pump sink reference coming up | 0.370 V | 0.370 V | 2.11 GHz |
| 15 ns | still asserted | 0.281 V | 0.368 V | 1.75 GHz |
| 30 ns | still asserted | 0.227 V | 0.348 V | 1.53 GHz |

No reference edge came to clear the latch, so the pump sank its full current from about 12 ns on.
By 30 ns vctrl had fallen by 143 mV, 121 mV of it across R1, and vc1 by 22 mV, which explains the
slow ring of the earlier runs. At N = 13 the ring was at 2.42 GHz at the first reference edge, the feedback edges were
5.3 ns apart, and that edge came 14.4 ns after the 30 ns wait. The deck's end at 30 ns plus 14
reference periods (86 ns) then fell 0.4 ns before the tenth cycle ended. A reference edge placed
while dn is latched is also read wrongly, because it only clears the latch, and the next feedback
edge sets dn again for the whole period.

A second design run with cp_en held low until 12 ns kept vctrl at 0.370 V until the pump's sink
current came up at about 25 ns, and then dropped it the same way. The pump needs 13 to 16 ns from
cp_en to its sink current.

The fix is the start described above. The following pulses keep the detector clear, cp_en is held
low until the first of them, and the deck now ends 16 reference periods after the wait. The bench
also checks that up and dn are both low just before the first reference edge.

### Up current not yet built

With the wait cut to 20 ns, the first reference edge came at 25.4 ns (N = 13) and 26.6 ns (N = 8).
Every cycle counted N, but the filter voltage fell by 0.039 and 0.048 mV in the first cycle
although the feedback lagged by 258 ps. The up current grew over the next three cycles and
reached its size (1.40 mV per ns of error) in the fourth or fifth cycle, so correction_ok was 0.
The sink side had been at its level since 16 ns. The up source's gate was still slewing, as
described under Design, so the wait is 40 ns.

## Run cost

A run costs 740 to 900 CPU s at tt and ss, 24 s of it in the ring's tuning points, and 1,120 to
1,280 CPU s at ff, where the largest step is 2 ps. The budget allows 2 minutes a run. The ten
cycles alone are 42 ns at about 9.5 CPU s a nanosecond (3 ps largest step), about 400 CPU s, so no
start brings a run near the budget, and the bench stays a long run (make cycles,
benches/long/revel_duty_long.toml). The six runs of the results below cost about 91 CPU minutes.

| Start at tt | First reference edge (N = 13, N = 8) | CPU (N = 13, N = 8) | Result |
|---|---|---|---|
| reference held low, wait 30 ns (former deck) | 44.4, 40.8 ns | 766 s (ngspice alone), 699 s | N = 13 ended short, N = 8 count_error 8 |
| following pulses, wait 20 ns | 25.4, 26.6 ns | 656, 588 s | count_error 0, correction_ok 0 |
| following pulses, wait 40 ns | 45.4, 46.7 ns | 853, 826 s | both rows met |
| the same, with the vpa check and the present corrector | 45.4, 46.7 ns | 823, 793 s | both rows met |

Each row is one `signoff sim benches/long/revel_duty_long.toml loop_cycles --corner tt -j 2` on
the schematics. The first three rows used the OTA with a 1.5 pF Miller capacitor.

The wait can lose a few nanoseconds at most, because vpa settles 6 to 10 ns before the first
reference edge at tt and ss. A shorter start would need vpa set near its level from the start,
which the disabled pump does not allow, because it parks vpa at VDD.

## Results

Schematic, `signoff sim benches/long/revel_duty_long.toml loop_cycles --corner C -j 2` (both N in
one command), with the start described above, the bench as it stands and the present corrector.
Earlier runs of the same start at ss and ff with the OTA before its latest preset change gave the
same counts and signs, with first-cycle changes within 0.003 mV of these.

| Figure | tt, N = 13 | tt, N = 8 | ss, N = 13 | ss, N = 8 | ff, N = 13 | ff, N = 8 |
|---|---|---|---|---|---|---|
| Band, pump code | 5, 11 | 2, 11 | 6, 11 | 3, 11 | 3, 14 | 0, 12 |
| Start voltage | 0.411 V | 0.370 V | 0.393 V | 0.402 V | 0.423 V | 0.359 V |
| Ring edges per reference cycle | 13 in every cycle | 8 in every cycle | 13 in every cycle | 8 in every cycle | 13 in every cycle | 8 in every cycle |
| count_error, correction_ok | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| Phase error, first and tenth cycle | 238, -33 ps | 236, 2 ps | 236, -38 ps | 235, -68 ps | 239, -57 ps | 238, -34 ps |
| Filter voltage change, first cycle | 0.333 mV | 0.328 mV | 0.213 mV | 0.212 mV | 0.705 mV | 0.597 mV |
| Ring frequency at the start | -0.07% | -0.38% | +0.26% | +0.38% | -0.13% | -0.34% |
| Supply power | 0.422 mW | 0.373 mW | 0.356 mW | 0.324 mW | 0.555 mW | 0.480 mW |
| Tap frequency | 3.2727 GHz | 2.0121 GHz | 3.2731 GHz | 2.0158 GHz | 3.2742 GHz | 2.0139 GHz |
| clkout duty | 50.2% | 50.3% | 52.6% | 52.3% | 49.7% | 49.9% |
| Accepted points | 32,907 | 34,459 | 33,104 | 35,678 | 49,591 | 50,464 |
| Newton iterations | 121,950 | 119,030 | 118,495 | 119,813 | 186,603 | 178,176 |
| CPU | 823 s | 793 s | 780 s | 737 s | 1,192 s | 1,124 s |

Per cycle at tt, N = 13 the phase error was 238, 191, 140, 95, 58, 29, 7, -10, -23 and -33 ps,
and the filter voltage moved by 0.333, 0.267, 0.192, 0.127, 0.073, 0.031, -0.001, -0.023, -0.039
and -0.054 mV. Every judged cycle in each of these runs moved the filter voltage with the sign
of its error.

The first-cycle change at tt is 16 uA times 238 ps over C1 + C2, as expected for code 11. At ss
it is 0.66 of that, as the pump's VDD/(16 Rset) current and the 1.2 times larger capacitors
give. At ff the codes are 14 and 12 and the capacitors 0.8 times smaller, and vpa settled at 31
to 34 ns.

The clkout duty is printed only. The corrector's preset is released when the ten cycles are
placed, so the corrector is still settling over them.
