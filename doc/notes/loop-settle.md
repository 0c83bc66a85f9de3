# Settling run with a behavioural oscillator

## Design

The settling run (benches/loop/loop_settle.py, row lock_settle) shows at every corner that the loop
reaches and holds lock from its preset. The PFD, pump, filter, preset driver (off), bias and V-to-I
are transistors, and the reference reaches the PFD through two kit inverters. The ring and the
divider are replaced by one behavioural source, fitted at the corner inside the same script:

- The ring's tuning curve for the chosen band comes from `benches/ring/tuning.py` (the ring with
  its real tap loads) at the window ends and middle, and a quadratic through the three points gives
  f(vctrl). The control voltage is clamped 0.1 V outside the window in that expression.
- The divider's delay comes from `benches/divider/delay.py` at the corner, at N and N times 250
  MHz.
- A capacitor integrates f(vctrl)/N less 250 MHz, which is the feedback phase against the
  reference. A tanh of the sine of that phase, lagged by the divider delay, passes two kit
  inverters (INVx2, INVx4) into the PFD, which sees real edges.

The V-to-I stays on the filter node, so vctrl carries its real load, and its outputs are left
without the ring's gates.

The run starts as the product does after the band search (note "Loop start from the product's
preset"): the band that the logic's search keeps, the pump code from rtl/cp_table_pkg.sv, the
preset driver holding the release level, and the first reference edge 1.0 ns ahead of the
feedback edge. The behavioural feedback is high for one ring cycle in N, as the divider's output
is, because the detector's down pulse ends with it. The run pauses half a period after each
reference edge and ends once lock has held for eleven cycles, or at 800 ns.

| Figure | Meaning |
|---|---|
| locked | phase error within 20 ps for the last ten reference cycles, no slip |
| lock_time_ns | first reference edge from which lock holds to the end |
| vctrl_offset_mv | preset less the mean control voltage over the last ten cycles |
| release_delay_ps | cp_en crossing less the first reference edge at the PFD |
| kvco_ghz_per_v, divider_delay_ps | the fitted oscillator slope at the lock voltage and divider delay |

## Release from the preset

In the product the sequencer holds cp_en low while the preset drives the filter, and raises it one
flip-flop delay after the reference edge that ends the preset (rtl/sequencer.sv). The settling deck
follows this. The filter starts at the release level with the preset driver holding it, cp_en and
the driver's hold come from two sources through kit inverters, and the control block raises the
first and lowers the second 50 ps after the first reference edge. The bench checks that cp_en rises once, within 0.5 ns after the first reference
edge, and stays high.

Before this change the pump was enabled from the start, while the reference was held low for the
alignment (about 13.8 ns), and the feedback ran from 2 ns. Releasing cp_en alone did not make the
start follow the product. In a design run at tt with cp_en released but the feedback running free
(40 ns, 104.6 CPU s, outside signoff) dn was latched from the first feedback edge at 1.98 ns for
11.9 ns, and the detector then paired every feedback edge with the next reference edge: dn pulses
of 3.05, 2.76 and 2.48 ns against up pulses of 41 ps, although the feedback lagged by 1 ns. The PFD
therefore gets no feedback edge before the release. The behavioural feedback is multiplied by the
enable source, and a free-running copy with its own two kit inverters (fbfree) serves the
alignment. In the product the feedback is slower than the reference during the preset, so its
detector pairs each reference edge with the feedback edge after it, as the deck now does. The 3 ps
design run of the present deck (first row of the table under Time step and cost) gave up pulses of
1.03, 1.31 and 1.59 ns after the release and dn only for the 39 ps reset.

## Pump start after cp_en

In the same run the pump gave no up current for about 33 ns after cp_en rose at 13.9 ns, although
the up pulses grew from 1.0 to 3.1 ns. While cp_en is low the pump parks vpa at VDD. After the
release vpa stayed at 0.700 V until 26 ns and then fell by about 9 mV/ns (0.684 V at 28 ns, 0.499 V
at 48 ns, 0.449 V at 56 ns), which is the replica amplifier's 5 uA tail slewing its 0.5 pF
compensation capacitor. vc1 began to rise at 48 ns. Meanwhile the lag grows by the preset's
frequency error, about 0.25 ns a cycle, so at every corner it passed 2 ns and the feedback slipped
one reference cycle. The detector treats that as a frequency error. The sampled model
(revel/model.py SampledLoop, tests/cases/params_*.json, model runs outside CI) with the pump held
off for 6 to 10 cycles also slips once and locks within 30 ns of its time without the delay (296 ns
at tt, 456 ns at ss).

Part of this delay is the deck's and not the product's. The bias starts from zero at t = 0 and
settles with a time constant near 10 ns (note "Whole loop: run cost"), and the amplifier's tail is
biased from vbn, so the 12 ns before vpa began to move can include the bias start. In the product
the bias has had its 100 ns wait long before the release. The slew itself, about 20 ns from VDD to
0.5 V, is the pump's. A later release, through the align_after parameter of the alignment, would
remove the bias part at about 130 CPU s a corner. It has not been run, so every figure below
includes it.

The pump now keeps its bias and replica loop running while cp_en is low and carries its full
current from its first pulse after cp_en (note "Charge pump wake after cp_en", design review D-8).
What remains is the deck's bias start, so the reference waited for the feedback edges after
45 ns, by which time the pump's up current has settled at every corner, and the first reference
edge came at 56.3 to 56.7 ns. The bias, pump and V-to-I now start at their own operating point
and the wait (ALIGN_AFTER_S in the bench) is 10 ns (note "Whole loop: run cost", section Bias
start). The loop no longer slips after
the release: the phase error grows from 0.96 ns to its peak of 1.13 ns (tt), 1.19 ns (ss) and
0.96 ns (ff) within four cycles and then falls.

## Static phase offset at ss

At ss the phase error settles towards about 21 ps of lag rather than zero, so the 20 ps window is
not held and a later end does not help. We fitted s + A exp(-t/tau) to the per-cycle errors that
the lock watch prints and compared the tail with the sampled model from the same start
(tests/cases/params_ss.json and params_tt.json, model runs outside CI):

| Run | Fit from | Offset s | tau | Model tau |
|---|---|---|---|---|
| ss, present deck, 800 ns | 300 ns | 20.7 ps | 106.2 ns | 102.1 ns |
| ss, present deck, 800 ns | 200 ns | 21.1 ps | 102.9 ns | 102.1 ns |
| ss, previous deck, 566 ns | 240 ns | 22.4 ps | 101.5 ns | 102.1 ns |
| tt, previous deck, 376 ns | 150 ns | 7.2 ps | 63.4 ns | 64.0 ns |

The slow tail is therefore the loop's own (R1 C1 is 127 ns at ss), and only the offset is missing
from the model. It agrees with the static phase offset of the spur bench at ss (21.6 ps, band 6,
code 11, note "Reference spur bench"). With both inputs in phase the filter loses about 69 nA at ss
and 125 C, 49 nA of it through the preset driver's pass gates, and the pump must replace that
charge once a cycle, which takes 69 nA / 13.3 uA x 4 ns = 21 ps of lag. The row can be met at ss
only once that leakage, or its ratio to the pump current, is cut in the preset driver or the pump.

The preset driver now switches its ladder's foot off in code 00 and holds the open ladder near
mid-supply, so its pass gates are reverse biased and draw at most 1.5 nA from vc1 at ss and 125 C
(note "Preset driver leakage in code 00", design review D-9). The spur bench's static phase
offset at ss fell from 21.2 to 5.7 ps, and the settling run locks at ss (Results).

## Time step and cost

The deck has quiet stretches between edges, but larger steps stop with "Timestep too small" at a
switching edge (note "Whole loop: time step too small above a few picoseconds"). The run keeps 3
ps, the step of the whole loop, so it takes about 333 points a nanosecond whatever the circuit
does, at 7 to 9 ms of CPU a point. A corner costs 2 CPU minutes in the budget, which at this step
would allow about 40 ns, while the loop locks at 114 ns (ff) and 306 ns (tt) and the ss run goes on
to 800 ns. The tuning points and the divider run add 60 to 70 s.

We tried larger steps on the present deck at tt, mostly over its first 60 ns (release, pump start
and the first slip), with the fit and start of the tt run. These were design runs of the bench's
deck outside signoff:

| Largest step | Other change | Result | Accepted points | Newton iterations | CPU s |
|---|---|---|---|---|---|
| 3 ps | none (also saving up, dn, vc1, vpa) | ran 60 ns | 20,050 | 42,818 | 151.8 |
| 4 ps | none | ran 60 ns | 15,054 | 32,560 | 124.5 |
| 5 ps | none | ran 60 ns | 12,055 | 26,390 | 102.7 |
| 10 ps | trtol=1 | stopped at 6.6 ns at the first edge of the free feedback copy | | | |
| 10 ps | feedback edge gain 8 (about 80 ps edges) | stopped at 13.8 ns at the first reference edge (xrefa) | 1,403 | 6,861 | 15.5 |
| 5 ps | none, run to lock | locked at 309.8 ns, run 351.8 ns, 13.2 ps last and 18.7 ps worst | 70,632 | 154,431 | 537.3 |

The tt run of the bench at 3 ps took 116,173 points, 247,693 iterations and 928.9 CPU s in ngspice
for the same lock (305.8 ns, 18.8 ps worst), so 5 ps was 1.7 times cheaper there and moved the lock
time by one cycle. A run that stops before the alignment leaves the control block without
reference_start, and ngspice then kept restarting the transient, so the trtol=1 run was ended by
hand and printed no statistics.

Even at 5 ps a corner would cost about 350 (ff) to 1,400 CPU s (ss), far above its 2 minutes. A
5 ps run of the bench at ff through signoff stopped with "Timestep too small" at 19.8 ns, at the
first reference edge (xrefa, 3,993 points, 19.9 CPU s), so 5 ps is not usable there. The 4 ps case that stopped at 25 ns in an earlier start state
(note "Whole loop: time step too small above a few picoseconds") shows that one start does not
prove a step, so the bench keeps 3 ps. Its three corners cost 2,588 CPU s (Results), about 43 of
CI's CPU minutes.

## A false stall in the lock watch

The first runs with the watch ended after 32 checks, reporting that the transient had stopped short
of its check time. ngspice substitutes `$&check` into the stop command with six significant digits,
so the pause can land a picosecond before the exact check time. The watch now treats only a pause
more than 1 ns short of its check as a restarted transient.

## Results

From the release level, held by the preset driver until the release (design runs on the code of
6b7011f, schematic, `signoff sim signoff/revel_duty.toml loop_settle --corner CORNER`, N = 13, on a
machine with three to eight other ngspice runs):

| Corner | Band, pump code | Release level, lock voltage (V) | Locked | Run | Last error, worst of ten | Accepted points | Newton iterations | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 5, 11 | middle 0.342, 0.394 | at 326.6 ns | 368.6 ns | 8.1 ps, 17.8 ps | 135,570 | 299,170 | 350.1 |
| ss | 6, 11 | middle 0.317, 0.299 | at 492.2 ns | 530.1 ns | -15.8 ps, 19.5 ps | 190,790 | 421,940 | 443.3 |
| ff | 3, 14 | high 0.467, 0.458 | at 192.5 ns | 234.5 ns | -9.3 ps, 16.9 ps | 91,019 | 202,940 | 228.9 |

At ss the worst of the last ten cycles is 19.5 ps against the 20 ps window, for the reason given
below for the earlier start.

The runs below started 40 mV under the ring run's lock voltage with the preset driver off.
Schematic, `signoff sim signoff/revel_duty.toml loop_settle --corner CORNER`, N = 13, with the
pump that keeps its bias while cp_en is low, the preset driver with its switched foot and the
reference after 45 ns. CI runs the bench at every corner. The CPU seconds include the ring tuning
points and the divider run.

| Corner | Band, pump code | Preset, lock voltage (V) | First reference edge | Locked | Run | Last error, worst of ten | Accepted points | Newton iterations | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5, 11 | 0.371, 0.411 | 56.6 ns | at 384.7 ns | 426.6 ns | 13.1 ps, 18.6 ps | 154,767 | 339,360 | 840.3 |
| ss | 6, 11 | 0.353, 0.393 | 56.3 ns | at 544.3 ns | 586.3 ns | 14.7 ps, 19.2 ps | 208,099 | 455,843 | 1,140.4 |
| ff | 3, 14 | 0.383, 0.423 | 56.7 ns | at 240.8 ns | 282.7 ns | 10.2 ps, 17.7 ps | 108,836 | 255,755 | 607.2 |

The fitted slope at the lock voltage was 5.46, 4.99 and 5.63 GHz/V at tt, ss and ff, and the
divider delay 22.6, 30.1 and 17.7 ps. Lock now comes 328 ns (tt), 488 ns (ss) and 184 ns (ff)
after the first reference edge. It came sooner in the runs before the pump was mended (below),
because there the slip after the release removed most of the starting error. At ss the worst of
the last ten cycles is 19.2 ps against the 20 ps window, because the loop's tail (R1 C1 is 127 ns
at ss) is still settling when lock is first held.

Runs with the previous pump and preset driver (reference at 13.9 ns, one slip after the release):

| Corner | Locked | Run | Last error, worst of ten | Accepted points | Newton iterations | CPU s |
|---|---|---|---|---|---|---|
| tt | at 305.8 ns | 347.8 ns | 13.3 ps, 18.8 ps | 128,464 | 284,849 | 981.1 |
| ss | no | 800 ns | 21.5 ps, 21.8 ps | 279,502 | 609,176 | 2,384.4 |
| ff | at 113.8 ns | 155.8 ns | -7.4 ps, 8.6 ps | 66,472 | 167,166 | 510.3 |

Earlier runs, of which only the first reached its end:

| Corner and deck | Result | Cost |
|---|---|---|
| tt, previous deck (pump enabled from the start, free feedback) | locked at 333.8 ns, run 375.8 ns | 137,820 points, 304,510 iterations, 977.5 CPU s |
| ss, previous deck | stopped by hand at 566 ns, phase error 35 ps | not printed |
| ss, cp_en released, free feedback | stopped by hand at 294 ns after a slip, phase error 222 ps | about 720 CPU s (ngspice) |
| ss, present deck, 30 minute bench limit | stopped by hand at 354 ns, before the limit would have ended it | not printed |
