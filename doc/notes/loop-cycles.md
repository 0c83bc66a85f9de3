# Ten reference cycles on transistors

## Design

The ten-cycle run (benches/loop/loop_cycles.py, rows lock_count and lock_correction at N = 8 and
13 at every corner, power at N = 13 and tt) is the whole core of the loop bench, every block on
transistors with the corrector, the output buffer and the 40 fF load, started in lock. In the same
script the ring is run through `benches/ring/tuning.py` at the corner to choose the band as the
logic's search would and to find the lock voltage, and the pump code is read from
rtl/cp_table_pkg.sv. vctrl and the C1 node start at that lock voltage.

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
before that prediction. The feedback then lags and the pump must raise the control voltage.

After five cycles the feedback is made to lead. The run pauses 2.4 ns after the fifth reference
edge, when the reference is low and the up pulse has ended, predicts the next feedback edge in the
same way from the last feedback edge and the last three tap periods, and moves the reference so
that its next edge comes 0.25 ns after that prediction. The last five cycles therefore lead, and
the pump must lower the control voltage. We move the reference rather than the ring or the divider
so that the loop itself is left alone, and we place the leading offset from the ring's own rate so that the
down path starts from the same 0.25 ns as the up path however much of the lag the first half has
corrected. The lagging half comes first so that the start stays as it was before the move was
added. The move lengthens the fifth reference cycle by 0.17 to 0.38 ns in the runs below. The
bench checks afterwards that both tap windows held exactly three periods.

The run stops 0.1 ns after the first feedback edge that follows the point half a period before the
eleventh reference edge, or 0.1 ns after that reference edge if it comes later, which is where the
tenth counted cycle ends.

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
| count_error | ring rising edges counted from each reference cycle's feedback edge to the next cycle's, less N, the one furthest from zero over the ten cycles, as a size without sign (the row bounds it from above) |
| correction_ok | 1 when at least two lagging and two leading cycles have 50 ps of error or more and every such cycle moves the charge-weighted filter voltage (C1 vc1 + C2 vctrl)/(C1 + C2), from half a period before its reference edge to half a period after it, against its error (up for a lagging feedback edge, down for a leading one) |
| lag_cycles_judged, lead_cycles_judged | judged cycles of each sign (printed only) |
| lag_cycles_wrong, lead_cycles_wrong | judged cycles of each sign whose change has the wrong sign or is zero (printed only) |
| first_change_mv, turn_change_mv | change of the charge-weighted voltage in the first cycle and in the sixth, the first leading one (printed only) |
| lag_change_mv, lead_change_mv | sum of the changes over cycles 1 to 5 and over cycles 6 to 10 (printed only) |
| power_mw | mean supply power over the ten cycles, corrector and buffer included |
| start_freq_error_pct | ring frequency over the last N tap cycles before the first reference edge, against N times 250 MHz (printed only) |

A cycle is counted between feedback edges: from the first feedback edge at or after half a
period before its reference edge to that of the next cycle, both moved half a ring period early.
The divider retimes each feedback edge on a ring edge, so the boundaries stay between ring edges
while the phase moves, and a cycle with no feedback edge of its own, or two, counts 0 or 2N. The
count does not see the phase error, so the move of the reference leaves it unchanged.

The charge-weighted voltage moves only with the pump's charge. vctrl alone carries the
proportional kick of each pulse, and vc1 alone lags by the charge that a pulse leaves on C2.

Cycles under 50 ps of error are not judged, because near zero error the charge that the detector
and pump leave with both inputs in phase could outweigh the error's own. That charge stays
between +0.01 and +0.10 fC over vctrl 0.25 to 0.45 V in benches/pfd/inphase.py (design review
DR-28),
while 50 ps of the code-11 current is about 0.67 fC at ss (13.4 µA, from the first cycle in the
results below). Each sign needs two judged cycles, so each path is judged on its placed error and
on at least one error that the loop itself left. In the six runs below every one of the sixty
cycles moved the right way, down to an error of 6 ps (tt, N = 8, cycle 5, -0.002 mV).

The bench fails when up or dn is asserted 0.1 ns before the first reference edge, when vpa moves
by more than 1 mV/ns over the 4 ns before that edge (the up current is then still building up),
when the first cycle does not lag or the sixth does not lead by 50 ps or more (the placement went
wrong), when clkout does not toggle in every cycle, and when the run ends before its stop time. At
ff the largest step is 2 ps, because the whole loop stops there at 3 ps (loop-timestep.md).

## Failures met

- The first count placed fixed boundaries half a ring period from the ring edge nearest the
  first reference edge. At tt and N = 13 the phase moved by 215 ps in the ten cycles, more than
  half a ring period, and one cycle counted 14 and a later one 12 although no cycle slipped. The
  count now follows the feedback edges.
- With the reference placed one nominal period after a single feedback edge, the bias was still
  settling and the first cycle came out 54 ps leading instead of 250 ps lagging. The spacing of
  two feedback edges, and later the ring's last three periods, now predicts the next one.
- With the start at 5 ns (tt, N = 13) the first cycle lagged by 367 ps, yet vc1 fell in each of
  the first two cycles and the up pulses kicked vctrl by 2 mV instead of about 17 mV, because the
  pump's current was still building up.
- Without the verr preset, clkout stayed high from 5 to 51 ns while the OTA brought verr up from
  zero, so the power lacked the buffer.

### Only the up path judged

The run used to place a single lagging error and judged only cycles with 100 ps of error or more
(design review DR-30). The loop corrects that error within a few cycles and overshoots little, so
the leading cycles that the overshoot makes rarely reach 100 ps. In a run of that bench (`signoff
sim signoff/revel_duty.toml loop_cycles --corner tt -j 2`, build/cycles-before-tt, schematic) the
errors were 246, 187, 127, 76, 36, 5, -18, -35, -48 and -56 ps at N = 13 and 243, 171, 100, 41,
-6, -41, -67, -86, -100 and -108 ps at N = 8. At N = 13 no leading cycle was judged, and at N = 8
only the tenth (-108 ps; the ninth was -99.6 ps), so the down path was judged at most on one cycle
that the loop's overshoot happened to make. The fix is the move of the reference after five
cycles and the judging of both signs described above, with a planted fault
(tests/faults/cp_sink_open.patch) that ties the gates of the pump's sixteen sink units to VSS.

Schematic, `signoff sim signoff/revel_duty.toml loop_cycles --corner C -j 2` on a copy of the
project with the patch applied and `make netlist` run again:

| Figure | tt, N = 13 | tt, N = 8 | ss, N = 13 | ss, N = 8 | ff, N = 13 | ff, N = 8 |
|---|---|---|---|---|---|---|
| count_error, correction_ok | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Lagging cycles judged, wrong | 3, 0 | 3, 0 | 5, 0 | 3, 0 | 2, 0 | 2, 0 |
| Leading cycles judged, wrong | 5, 5 | 6, 6 | 5, 5 | 5, 5 | 7, 7 | 7, 7 |
| Filter voltage change, sixth cycle | +0.156 mV | +0.152 mV | +0.127 mV | +0.122 mV | +0.215 mV | +0.203 mV |
| Phase error, sixth and tenth cycle | -261, -461 ps | -263, -512 ps | -262, -359 ps | -262, -475 ps | -264, -569 ps | -260, -572 ps |
| Accepted points | 18,043 | 19,936 | 19,418 | 20,196 | 25,861 | 28,225 |
| CPU | 128.0 s | 125.5 s | 107.7 s | 105.3 s | 162.1 s | 163.2 s |

The runs are build/sink-open/tree/build/cycles2-sink-open-C, in the patched copy. With the sink
open every leading cycle raises the filter voltage by about the same 0.12 to 0.22 mV, the charge
of the up pulse that the detector's reset leaves in each cycle, which no down current balances, and
the feedback's lead grows by 23 to 80 ps a cycle. The lagging cycles keep the right sign, so the fault is
caught on the leading side alone, at every corner and N.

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
1,044 CPU s). The wait was then made 50 ns, and the bias start described under Design later
removed it.

## Run cost

The start was shortened in steps. Each row below is one `signoff sim ... loop_cycles --corner tt
-j 2` on the schematics of its time, and the first three used the OTA with a 1.5 pF Miller
capacitor.

| Start at tt | First reference edge (N = 13, N = 8) | CPU (N = 13, N = 8) | Result |
|---|---|---|---|
| reference held low, wait 30 ns (former deck) | 44.4, 40.8 ns | 766 s (ngspice alone), 699 s | N = 13 ended short, N = 8 count_error 8 |
| following pulses, wait 20 ns | 25.4, 26.6 ns | 656, 588 s | count_error 0, correction_ok 0 |
| following pulses, wait 40 ns | 45.4, 46.7 ns | 853, 826 s | both rows met |
| the same, with the vpa check and the previous corrector | 45.4, 46.7 ns | 823, 793 s | both rows met |
| the same, present pump, preset driver and corrector | 45.4, 46.7 ns | 655, 648 s | both rows met |

The bias start from its own operating point and the stop at the tenth cycle's end cut the run
from about 96 to 54 ns and its cost by 45% at tt (N = 13) and ss (N = 8). The start from the
first whole feedback edge cut it again, from about 54 to 46 ns. Both steps and their runs are in
note "Whole loop: run cost" (sections Bias start and Lead-in of the ten-cycle run).

The move of the reference adds one pause and the 0.17 to 0.38 ns by which it lengthens the fifth
cycle. Against the same bench without the move (build/cycles-before-tt) the tt runs took 18,068
against 17,977 accepted points at N = 13 and 19,963 against 19,887 at N = 8, and over the six
runs below the points are 131,889 against the 131,323 that the CI run on 2b3bc31 printed for the
bench without the move (18.3 CPU minutes there, against a share of 35). The six runs below cost
886 CPU s (14.8 CPU minutes), two at a time on a machine shared with other runs.

## Results

Schematic, `signoff sim signoff/revel_duty.toml loop_cycles --corner C -j 2 --out
build/cycles2-C` (both N in one command), with the start and the move described above.

| Figure | tt, N = 13 | tt, N = 8 | ss, N = 13 | ss, N = 8 | ff, N = 13 | ff, N = 8 |
|---|---|---|---|---|---|---|
| Band, pump code | 5, 11 | 2, 11 | 6, 11 | 3, 11 | 3, 14 | 0, 12 |
| count_error, correction_ok | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| Lagging cycles judged, wrong | 4, 0 | 3, 0 | 5, 0 | 4, 0 | 3, 0 | 3, 0 |
| Leading cycles judged, wrong | 5, 0 | 5, 0 | 5, 0 | 5, 0 | 6, 0 | 6, 0 |
| Phase error, first, sixth and tenth cycle | 246, -262, -137 ps | 243, -263, -175 ps | 238, -263, -60 ps | 238, -265, -212 ps | 254, -261, -153 ps | 249, -265, -165 ps |
| Filter voltage change, first cycle | 0.358 mV | 0.355 mV | 0.235 mV | 0.240 mV | 0.771 mV | 0.648 mV |
| Filter voltage change, sixth cycle | -0.361 mV | -0.370 mV | -0.233 mV | -0.253 mV | -0.768 mV | -0.673 mV |
| Sum of changes, cycles 1 to 5 and 6 to 10 | 0.990, -1.390 mV | 0.819, -1.551 mV | 0.944, -0.741 mV | 0.681, -1.169 mV | 1.238, -3.011 mV | 1.047, -2.717 mV |
| Ring frequency at the start | +0.48% | +0.76% | -0.38% | +0.67% | +1.11% | +1.05% |
| Supply power | 0.612 mW | 0.590 mW | 0.483 mW | 0.504 mW | 0.843 mW | 0.783 mW |
| Tap frequency | 3.2574 GHz | 2.0089 GHz | 3.2401 GHz | 2.0088 GHz | 3.2675 GHz | 2.0109 GHz |
| clkout duty | 55.1% | 53.7% | 56.1% | 56.7% | 52.7% | 51.6% |
| Accepted points | 18,068 | 19,963 | 19,442 | 20,218 | 25,914 | 28,284 |
| Newton iterations | 65,232 | 67,988 | 66,578 | 66,359 | 89,613 | 93,273 |
| CPU | 128.7 s | 126.5 s | 124.2 s | 117.2 s | 188.0 s | 201.9 s |

The first cycle's change is one up pulse's charge over C1 + C2. At tt and N = 13, 0.358 mV on
11.35 pF over the 246 ps error is 16.5 µA, and at ss 0.235 mV on 13.62 pF (cfactor 1.2) over
238 ps is 13.4 µA. The sixth cycle's change has the same size with the other sign, because the
placed lead is as large as the lag. An earlier version of this table gave the sum over all ten
cycles (the former filter_change_mv) as the first cycle's change and explained it by the pump's
start. The bench now prints the first cycle under its own name, and the sums of each half
separately.

The tap frequency is the mean over the ten cycles and the lengthened fifth one. The clkout duty is
the corrector's while it still settles after the release of its verr preset at 1 ns, with the trim
code that the deck ties, not a trimmed figure.
