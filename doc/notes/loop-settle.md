# Settling run with a behavioural oscillator

## Design

The settling run (benches/loop/loop_settle.py, rows lock_settle) shows at every corner that the
loop reaches and holds lock from its preset. The PFD, pump, filter, preset driver (off), bias and
V-to-I are transistors, and the reference reaches the PFD through two kit inverters. The ring and
the divider are replaced by one behavioural source, fitted at the corner inside the same script:

- The ring's tuning curve for the chosen band comes from `benches/ring/tuning.py` (the ring with
  its real tap loads) at the window ends and middle, and a quadratic through the three points
  gives f(vctrl). The control voltage is clamped 0.1 V outside the window in that expression.
- The divider's delay comes from `benches/divider/delay.py` at the corner, at N and N times
  250 MHz.
- A capacitor integrates f(vctrl)/N less 250 MHz, which is the feedback phase against the
  reference. A tanh of the sine of that phase, lagged by the divider delay, passes two kit
  inverters (INVx2, INVx4) into the PFD, which sees real edges.

The V-to-I stays on the filter node, so vctrl carries its real load, and its outputs are left
without the ring's gates.

The start state is that of the whole loop (see loop-run-cost.md): the band that the logic's search
keeps, the pump code from rtl/cp_table_pkg.sv, the preset 40 mV below the lock voltage of the
ring run, and the first reference edge 1.0 ns ahead of the feedback edge. The behavioural feedback
is high for one ring cycle in N, as the divider's output is, because the detector's down pulse
ends with it. The run pauses half a period after each reference edge and ends once lock has held
for eleven cycles, or at 800 ns.

| Figure | Meaning |
|---|---|
| locked | phase error within 20 ps for the last ten reference cycles, no slip |
| lock_time_ns | first reference edge from which lock holds to the end |
| vctrl_offset_mv | preset less the mean control voltage over the last ten cycles |
| kvco_ghz_per_v, divider_delay_ps | the fitted oscillator slope at the lock voltage and divider delay |

## Time step

The deck has quiet stretches between edges, but a largest step of 7 or 10 ps stopped with
"Timestep too small" at the first edge that a kit inverter passed into the PFD, and 4 ps stopped at
25 ns with one start state (see loop-timestep.md). The run keeps 3 ps, the step of the whole loop,
so its cost grows with the lock time and not with the activity of the circuit.

## A false stall in the lock watch

The first runs with the watch ended after 32 checks, reporting that the transient had stopped
short of its check time. ngspice substitutes `$&check` into the stop command with six significant
digits, so the pause can land a picosecond before the exact check time. The watch now treats only
a pause more than 1 ns short of its check as a restarted transient.

## Results

Schematic, run through `signoff sim signoff/revel_duty.toml loop_settle --corner CORNER`, N = 13.

| Corner | Band, pump code | Preset, lock voltage (V) | Locked at | Run | Accepted points | Newton iterations | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 5, 11 | 0.371, 0.411 | 333.8 ns | 375.8 ns | 137,820 | 304,510 | 977.5 |
| ss | 6, 11 | 0.353, 0.393 | not reached | stopped by hand at 566 ns | | | |

At ss the phase error was 36 ps at 566 ns and fell by about 1.6% a cycle, so the run would have
needed most of its 800 ns. ff was not run in this round.

The CPU seconds include the ring tuning points and the divider run, and were measured on a
machine that other runs shared. The fitted slope at the lock voltage was 5.46 GHz/V and the
divider delay 22.6 ps. Against the 2 CPU minutes a corner that CI can give this bench, the run is
about eight times too long, because the transistor PFD and pump hold the step at 3 ps for the
whole settling time.
