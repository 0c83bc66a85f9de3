# Ten reference cycles on transistors

## Design

The ten-cycle run (benches/loop/loop_cycles.py, rows lock_count and lock_correction at N = 8 and
13, power at N = 13 and tt) is the whole core of the loop bench, every block on transistors with
the corrector, the output buffer and the 40 fF load, started in lock. In the same script the ring
is run through `benches/ring/tuning.py` at the corner to choose the band as the logic's search
would and to find the lock voltage, and the pump code is read from rtl/cp_table_pkg.sv. vctrl and
the C1 node start at that lock voltage.

verr_preset is driven high through two kit inverters for the first 30 ns, as the logic does while
the loop starts, so the corrector and buffer switch from the first cycle. The reference is held
low until two feedback edges have passed 30 ns, by which time the bias and pump have started, and
its first edge is placed 0.25 ns before the next feedback edge that their spacing predicts. The feedback then lags and the pump must raise
the control voltage. Only this sign is run, because the detector clips a leading feedback edge
(see loop-run-cost.md). The run ends half a period after the eleventh reference edge.

## Figures

| Figure | Measurement |
|---|---|
| count_error | ring rising edges in each of the ten reference cycles, less N, the one furthest from zero, as a size without sign (the row bounds it from above) |
| correction_ok | 1 when, in every cycle whose phase error is 100 ps or more, the C1 node (vc1) moves from half a period before the reference edge to half a period after it in the direction that opposes the error (up for a lagging feedback edge). The first cycle must carry the applied offset |
| power_mw | mean supply power over the ten cycles, corrector and buffer included |

A cycle is counted between feedback edges: from the first feedback edge at or after half a
period before its reference edge to that of the next cycle, both moved half a ring period early.
The divider retimes each feedback edge on a ring edge, so the boundaries stay between ring edges
while the phase moves, and a cycle with no feedback edge of its own, or two, counts 0 or 2N.

The C1 node is used for the sign, because vctrl carries the proportional kick of each pump pulse,
whose shrinking size would make the cycle mean of vctrl move against the pump charge.

## Failures met

- The first count placed fixed boundaries half a ring period from the ring edge nearest the
  first reference edge. At tt and N = 13 the phase moved by 215 ps in the ten cycles, more than
  half a ring period, and one cycle counted 14 and a later one 12 although no cycle slipped. The
  count now follows the feedback edges.
- With the reference placed one nominal period after a single feedback edge, the bias was still
  settling and the first cycle came out 54 ps leading instead of 250 ps lagging, too small to
  judge the sign against the reset pulse. The spacing of two feedback edges now predicts the
  next one, and cycles under 100 ps of error are not judged.
- With the start at 5 ns (tt, N = 13) the first cycle lagged by 367 ps, yet vc1 fell by 0.03 to
  0.04 mV in each of the first two cycles and the up pulses kicked vctrl by 2 mV instead of about
  17 mV. The pump's current was still building up, and it reached its size only near 30 ns, so
  correction_ok was 0 although the phase error fell from 367 to -40 ps over the ten cycles. The
  reference now waits until 30 ns.
- Without the preset, clkout stayed high from 5 to 51 ns while the OTA brought verr up from zero,
  so the power lacked the buffer. The bench now fails when clkout does not toggle in every cycle.

## Results

Schematic, run through `signoff sim signoff/revel_duty.toml loop_cycles --corner tt --at n=13`,
band 5 and pump code 11, vctrl 0.411 V from the ring run.

| Figure | tt, N = 13 |
|---|---|
| Ring edges per reference cycle | 13 in each of the ten cycles (count_error 0) |
| Phase error, first to tenth cycle | 240, 218, 177, 138, 103, 77, 55, 37, 24, 14 ps |
| Filter voltage change per cycle | 0.335, 0.306, 0.246, 0.188, 0.139, 0.101, 0.069, 0.043, 0.024, 0.011 mV |
| Supply power | 0.425 mW |
| Tap frequency, clkout duty over the ten cycles | 3.2692 GHz, 48.1% |
| Run | 31,678 accepted points, 117,110 Newton iterations, 795 CPU s (tuning points included) |

The signoff run printed correction_ok = 0, because it still judged vc1 alone, which fell by
0.07 mV in the first cycle while the charge of the last pre-start down pulse moved from C2 to C1.
The filter voltage changes above come from the same data analysed with the present measure,
which gives correction_ok = 1. That measure has not been run through signoff yet. The first-cycle
change is 16 µA times 240 ps over C1 + C2, as expected for code 11.

At tt and N = 8 (band 2, pump code 11, vctrl 0.370 V from the ring run) the same bench gave a
miss. The ring in the core ran at 1.75 GHz, 12% below 2.0 GHz, so the phase error grew from 303 ps
to 1.58 ns, the third cycle had no feedback edge (counts 8 8 0 8 8 8 8 8 8 8), and the filter
voltage fell by 5.0 and 3.3 mV in the first two cycles while the feedback lagged. From the third
cycle on its sign followed the phase error. At ss and N = 13 (band 6, vctrl 0.393 V) the run
showed the same pattern: 2.90 GHz, 11% slow, a cycle without a feedback edge, and the filter
voltage falling by 3.5 and 2.6 mV in the first two cycles while the feedback lagged. A net sink
current from the pump while it starts would explain both, because it would pull vctrl down before
the reference is placed, but this was not shown in this round. That run printed count_error = -8, which the row's
upper bound let pass, so count_error is now the size of the error.
