# Whole loop: run cost

## What failed

The first whole loop at tt cost 1,796 to 2,440 CPU seconds (191,154 accepted points, 652,698
Newton iterations at a 2 ps largest step over 380 ns), against the 20 CPU minutes that CI can give
it. Almost all of that time is the evaluation of the BSIM-CMG devices: in every log the matrix load
time is 85 to 90% of the analysis time, and the step stays at its largest value for the whole run,
because some block switches at every moment.

## What was tried

Each attempt ran the N = 13 deck at tt on this machine, which other runs shared, so CPU seconds
move by up to 30% between runs of the same deck. Steps and options were compared on the first
30 ns with both decks running side by side.

| Attempt | Accepted points | Newton iterations | CPU s | Outcome |
|---|---|---|---|---|
| 2 ps, trap (first 30 ns) | 15,104 | 51,364 | 251.6 | reference |
| 3 ps, trap (first 30 ns) | 10,110 | 37,214 | 177.6 | 1.42 times cheaper, kept |
| 3 ps, reltol=2e-3 (first 30 ns) | 10,109 | 36,899 | 188.4 | no gain |
| 2 ps, KLU | | | | same rate as Sparse on the first 14 ns, dropped |
| 4 and 5 ps, with KLU, xmu, gear or a supply ramp | | | | stopped with "Timestep too small" (see loop-timestep.md) |

The run length was cut in three ways:

- The control block pauses half a reference period after every reference edge, compares the
  last feedback edge with the last reference edge, and ends the run once eleven cycles in a row
  are within 20 ps. The bench then judges lock from the data exactly as before, so the figure
  keeps its meaning and a pause that stops too early can only fail the run.
- The reference is held low until the bias has started and is then placed a chosen time before
  the feedback edge, so the starting phase error is set, not left to the divider's start-up.
- The band, pump code and preset come from a ring run at the corner and the logic's band search,
  as the sequencer would set them.

## A start that ran away

The first starts put the preset above the lock voltage and the first reference edge after the
first feedback edge (feedback leading, 0.6 and 1.8 ns), because both errors then ask for down
pulses. On transistors the loop slipped cycles for 400 ns and the control voltage rose. The
detector drops dn when fbclk falls, one ring cycle after its rising edge, and keeps up high for the
whole high time of the reference, so a feedback edge that leads by more than one ring cycle gives
a net up pulse. The start now has the preset 40 mV below the lock voltage and the reference edge
1.0 ns ahead of the feedback edge, the side on which the detector's sign holds over the whole
period. The same behaviour limits the model comparison to lagging phase steps.

A second fault was in the start itself. Setting the bias nodes to their operating point with
`.ic` let the pump's gate coupling lift vbp to 1.0 V at the supply step. At 3 ns vbp was still at
1.0 V and the ring ran 6% slower than the ring run predicts at that vctrl. The bias now starts from
zero and the reference waits 5 ns for it.

## Result

The whole loop with the final ring and pump, run as `benches/loop/loop.py` at tt and N = 13
(schematic, band 5 and pump code 11 from the logic's search and the table):

| Figure | Value |
|---|---|
| Start | preset 0.371 V, 37.7 mV below the final vctrl; first reference edge 1.14 ns ahead of the feedback edge |
| Locked at | 341.6 ns (phase error 13.9 ps in the last cycle, 19.0 ps worst of the last ten) |
| Frequency, duty at the 40 fF load | 3.25043 GHz (+0.013%), 49.90% |
| Core power | 0.421 mW |
| Run | 383.6 ns, 131,880 accepted points, 482,583 Newton iterations, 3,419 CPU s |

The run is 31% shorter in points and 26% in Newton iterations than the first loop, but the CPU
time per iteration was twice that of the first loop's runs, most likely because the machine was
fully loaded by other runs (load average 7 to 10 on eight cores while it ran). At the first
loop's 3.2 ms per iteration it would cost about 1,550 s, still above the 20 CPU minutes of the
budget. The lock takes longer than the first loop's 305 ns because the
pump table now aims at a 9 MHz bandwidth, and the last 250 ns are the slow tail of the loop zero
(R1 C1 = 88 ns), in which the phase error falls by about 5% a cycle. The settling run with the
same start locked at 333.8 ns (loop-settle.md), so the run length follows from the loop design and
not from the bench.
