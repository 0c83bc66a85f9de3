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

The reference reaches the detector through kit inverters, as in the loop bench. The first
feedback edge after 1 ns gets a 1 ns reference pulse 50 ps behind it, so the dn that the divider's
start edge latched is cleared. That edge is the divider's first whole output edge (2.1 to 3.8 ns
after the start in the runs below), because the one at the start comes from the divider's initial
state. cp_en rises 0.1 ns after the pulse, and the verr preset is released at 1 ns. The next
feedback edge is predicted N ring periods after that edge, with the period taken over the three
tap cycles before it, and the reference becomes a 250 MHz clock whose first edge is placed 0.25 ns
before that prediction. The bench checks afterwards that the tap window held exactly three
periods. The feedback then lags and the pump must raise the control voltage. The run
stops 0.1 ns after the first feedback edge that follows the point half a period before the
eleventh reference edge, or 0.1 ns after that reference edge if it comes later, which is where
the tenth counted cycle ends.

The supply and every node of the bias, pump and V-to-I start at the operating point of those three
blocks alone, found by an `op` in the same bench run at the preset vctrl with the pump disabled
(`bias_start` in benches/loop/loop.py), and are held there for the first 20 ps as in the ring's
tuning runs. Before, the bias started from zero with the supply, the pump's up current settled
30.5 ns after the supply start at tt, 40.5 ns at ss and 21.5 ns at ff (note "Charge pump wake
after cp_en"), and the wait was 50 ns (see below). The up source's gate (vpa) now holds its level
from the first step, so the wait only covers the ring and divider start and the following pulses.
Before the pump kept its bias running with cp_en low, the wait was set by the pump itself: it
parked vpa at VDD, and after cp_en the replica amplifier slewed it at about 10 mV/ns (design
review D-8).

## Figures

| Figure | Measurement |
|---|---|
| count_error | ring rising edges in each of the ten reference cycles, less N, the one furthest from zero, as a size without sign (the row bounds it from above) |
| correction_ok | 1 when, in every cycle whose phase error is 100 ps or more, the charge-weighted filter voltage (C1 vc1 + C2 vctrl)/(C1 + C2) moves from half a period before the reference edge to half a period after it in the direction that opposes the error (up for a lagging feedback edge). The first cycle must carry the applied offset |
| power_mw | mean supply power over the ten cycles, corrector and buffer included |
| start_freq_error_pct | ring frequency over the last N tap cycles before the first reference edge, against N times 250 MHz (printed only) |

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

### Up current not yet built at ss with the unit-device bias

With the unit-device bias and the junction fields, the ss run at N = 13 (`signoff sim
signoff/revel_duty.toml loop_cycles --corner ss -j 2`, schematic) stopped at the bench's check of
the up source's gate: vpa still fell by 2.61 mV/ns over the 4 ns before the first reference edge,
which came just after the 40 ns wait. The saved vpa of that run slews at about 7.4 mV/ns from
0.639 V at 20 ns to 0.463 V at 44 ns and holds 0.461 V from 48 ns on. In the N = 8 run of the
same command it settled near 41 ns, and that run met both rows (count_error 0, correction_ok 1,
1,044 CPU s). The wait is now 50 ns. The six runs with the longer wait have not been made yet.

## Run cost

A run costs 470 to 700 CPU s with the present pump and preset driver, 24 s of it in the ring's
tuning points (ff has a 2 ps largest step). The ten cycles alone are 42 ns at about 9.5 CPU s a
nanosecond (3 ps largest step), so no start brings a run near 2 minutes. The six runs of the
results below cost 3,605 CPU s (60 CPU minutes), and CI runs all six (loop_cycles in
signoff/revel_duty.toml).

| Start at tt | First reference edge (N = 13, N = 8) | CPU (N = 13, N = 8) | Result |
|---|---|---|---|
| reference held low, wait 30 ns (former deck) | 44.4, 40.8 ns | 766 s (ngspice alone), 699 s | N = 13 ended short, N = 8 count_error 8 |
| following pulses, wait 20 ns | 25.4, 26.6 ns | 656, 588 s | count_error 0, correction_ok 0 |
| following pulses, wait 40 ns | 45.4, 46.7 ns | 853, 826 s | both rows met |
| the same, with the vpa check and the previous corrector | 45.4, 46.7 ns | 823, 793 s | both rows met |
| the same, present pump, preset driver and corrector | 45.4, 46.7 ns | 655, 648 s | both rows met |

Each row is one `signoff sim ... loop_cycles --corner tt -j 2` on the schematics. The first three
rows used the OTA with a 1.5 pF Miller capacitor. The wait can shrink only with a bias that starts
faster than the deck's, which the bench does not model.

The bias start from its own operating point and the stop at the tenth cycle's end cut the run
from about 96 to 54 ns and its cost by 45% at tt (N = 13) and ss (N = 8). The runs and their
figures are in note "Whole loop: run cost" (section Bias start). The clkout duty is now taken
while the corrector, released at 8 ns, is still settling (53.8% at tt against 50.0% before).
The start from the first whole feedback edge cut the run again, from about 54 to 46 ns (note
"Whole loop: run cost", section Lead-in of the ten-cycle run).

## Results

Schematic, `signoff sim signoff/revel_duty.toml loop_cycles --corner C -j 2` (both N in one
command), with the start described above, the pump that keeps its bias with cp_en low, the preset
driver with its switched foot and the OTA with its unit second stage. The runs of the previous
pump and corrector gave the same counts and signs.

| Figure | tt, N = 13 | tt, N = 8 | ss, N = 13 | ss, N = 8 | ff, N = 13 | ff, N = 8 |
|---|---|---|---|---|---|---|
| Band, pump code | 5, 11 | 2, 11 | 6, 11 | 3, 11 | 3, 14 | 0, 12 |
| count_error, correction_ok | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| Phase error, first and tenth cycle | 238, -33 ps | 237, 1 ps | 237, -44 ps | 236, -74 ps | 239, -74 ps | 238, -45 ps |
| Filter voltage change, first cycle | 0.904 mV | 1.198 mV | 0.611 mV | 0.444 mV | 0.411 mV | 1.018 mV |
| Ring frequency at the start | -0.04% | -0.34% | +0.28% | +0.41% | +0.05% | -0.24% |
| Supply power | 0.426 mW | 0.377 mW | 0.360 mW | 0.327 mW | 0.559 mW | 0.484 mW |
| Tap frequency | 3.2728 GHz | 2.0122 GHz | 3.2736 GHz | 2.0161 GHz | 3.2756 GHz | 2.0144 GHz |
| clkout duty | 50.4% | 50.4% | 52.9% | 52.5% | 49.8% | 49.9% |
| Accepted points | 32,906 | 34,462 | 33,108 | 35,682 | 49,696 | 50,448 |
| Newton iterations | 122,082 | 119,083 | 118,386 | 119,830 | 187,087 | 178,241 |
| CPU | 655 s | 648 s | 472 s | 469 s | 694 s | 667 s |

The first-cycle change of the filter voltage is larger than with the previous pump (0.333 mV at
tt, N = 13), because the up source now carries its full current from the first pulse. The clkout
duty is the corrector's in the ten cycles that follow the release of its verr preset, with the
trim code that the deck ties, not a trimmed figure.
