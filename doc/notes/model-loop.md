# Sampled loop model

The loop model (`revel/model.py`) describes the PFD, pump, filter, ring and divider with the
figures that the block benches measure at one corner. The model bench
(`benches/model/model_bench.py`) runs those benches through the corner's header and netlist,
writes the parameter file into its run folder and judges bandwidth and phase margin at every N
and band. The committed parameter files `tests/cases/params_tt.json`, `params_ss.json` and
`params_ff.json` are copies of its output and name it as their generator.

## Parameters

| Section | Content | Bench |
|---|---|---|
| ring | frequency of each band over the vctrl window | `benches/ring/tuning.py` (tap with its real loads) |
| pump | up and down current of every code over the window | `benches/cp/currents.py` |
| pfd | reset pulse at zero phase offset | `benches/pfd/reset.py` |
| preset | low, middle and high preset levels with the real filter | `benches/cp/preset.py` |
| divider | delay from the ring edge to fbclk, into the PFD | `benches/divider/delay.py` |
| filter | R1, C1 and C2 at the corner's rfactor and cfactor | read from the loop_filter netlist |

The ring curve is interpolated by a monotone cubic, so Kvco is its slope at the lock voltage.
Outside the window the end slopes continue. The pump currents are interpolated linearly and held
at the window ends.

## Linear loop

A pump pulse is taken as a charge Icp·e delivered at the reference edge, where e is the phase
error in seconds. That charge moves later feedback edges by

a(t) = Icp·e·Kvco·T/N · (t/Ct + R1·C1²/Ct² · (1 − exp(−t/τp)))

with Ct = C1 + C2, τp = R1·C1·C2/Ct and T the reference period. The open loop is Icp times the
z-transform of a(kT), which is exact for impulses and holds one sample of delay because
a(0) = 0. The divider delay is added as a pure delay. Icp is the mean of the up and down
currents of the code at the lock voltage.

The bandwidth is the unity-gain frequency of this sampled open loop and the phase margin is read
there. Note that the sampled loop loses much less margin than the rule of thumb ω·T/2, because the
impulse train adds no phase to the double integrator. At 9 MHz with the typical filter the
sampled margin lies about 1.4° below the continuous figure, not 6.5°. A test holds the sampled
figures within 0.2% and 0.3° of the continuous ones at a 100 kHz loop.

## Time-domain loop

`SampledLoop` steps the loop one reference period at a time. Between edges the pump current is
constant, so the filter state is solved exactly and the ring phase is integrated by Gauss-Legendre
quadrature over the interpolated curve. The PFD is tri-state with the measured reset pulse, so a
pump mismatch leaves the static phase offset that it would on transistors. The logic's cocotb
plant and the loop comparison both use it. A test holds its response to a 20 ps phase step within
1.5 ps of the linear model's step response.

## Comparison with the transistor loop

With `--loop` the model bench goes on to the corner's whole transistor loop through
`benches/loop/loop.py`, and the signoff bench `loop` is this command. The start state takes the
band and pump code that the logic would choose from the block run's own ring points, so no ring
is run twice. The filter starts at the lock voltage of the ring run, the pump is held off and the
reference is held low while the bias settles. The first reference edge then comes 200 ps after a
feedback edge, so the run is a phase step with the feedback leading (the start is described in
loop-run-cost.md). The run stops once lock has held for eleven cycles, or 300 ns (tt) and 150 ns
(ss, ff) after the first reference edge.

The ring in the core does not run exactly where the ring run puts it (0.44 to 0.5% fast at tt,
N = 13, band 5), and an error of that size acts as a frequency step. The model is therefore
started from the transistor run's own state. The two ring curves are aligned on the frequency
that the transistor ring ran at before the reference started, with the pump off and the filter
at the preset. The model starts half a period before the first reference edge that comes 20 ns
after the pump enable, with that edge's measured phase error and the transistor's vctrl and C1
node voltages (shifted by the alignment). Three features of the phase-error response from there
are compared:

- the first zero crossing after the largest error, as a share of the transistor time,
- the overshoot beyond zero, as a share of the largest error, compared in percentage points,
- the time after which the error stays within 5% of the largest error, where both runs reach it.

The largest of these differences is agreement_error_pct. A transistor run that slips a cycle
gives no phase-step response, and the bench then stops with an error rather than a figure.

### Runs

Every figure below is from the schematic through `signoff sim signoff/revel_duty.toml loop --corner C
--at n=13`, against the model with parameters from the same run's block benches. The first runs
waited 40 ns for the bias and led by 400 ps with cp_en rising 1 ns after the first reference
edge. Their comparisons were read again afterwards from the saved data with the present rule
(from 20 ns after the pump enable), so those figures are design figures and not signoff output.

| Corner | Start | Transistor zero crossing, overshoot | Model zero crossing, overshoot | Agreement error |
|---|---|---|---|---|
| tt | 40 ns wait, 400 ps lead | 34.9 ns, 9.4% | 57.5 ns, 2.9% | 72.5% (5% settling 160 against 44 ns) |
| ss | 40 ns wait, 400 ps lead | 54.3 ns, 5.8% | no crossing in 32 cycles | no figure |
| ff | 40 ns wait, 400 ps lead | 19.1 ns, 14.2% | 27.0 ns, 9.3% | 41.1% |

A second tt run (40 ns wait, 200 ps lead, cp_en 10 ns before the alignment, preset at the lock
voltage) locked at 93.7 ns but never crossed zero, because the ring ran 0.49% fast, so it gave no
comparison. The configured bench (60 ns wait, preset 4 mV below the lock voltage, 200 ps lead,
cp_en 10 ns before the alignment) gave these signoff figures:

| Corner | Transistor zero crossing, overshoot | Model zero crossing, overshoot | Agreement error | Run |
|---|---|---|---|---|
| tt | 12.3 ns, 54.1% | 16.5 ns, 44.1% | 33.8% (5% settling not reached) | 300.0 ns, 100,191 points, 2,685 CPU s |
| ss | 18.3 ns, 42.2% | 24.6 ns, 29.6% | 34.9% (5% settling not reached) | 214 ns, 71,460 points, 1,891 CPU s |
| ff | no crossing | | no figure | 192.2 ns, 96,239 points, 2,509 CPU s |

At ff the pump woke before the first reference edge and dragged the filter through the latched
dn, so the ring ran 7.2% slow when the reference started and the response never crossed zero
(loop-run-cost.md).

In all these runs the transistors corrected the error 10 to 30% faster per cycle than the model in
the first cycles after the pump woke (at ss with the settled bias, 41 to 48 ps a cycle against 35
to 39 ps). In the first runs they then crossed zero and overshot where the model kept a slow tail.
Two causes were found:

- The bias was still settling when the reference started, and the ring kept slowing by about
  0.1% (tt) over the response. That is a frequency step towards the lag that the model never
  sees, and it ends the model's slow tail early on transistors. The wait is now 60 ns.
- The ring in the core has a higher gain than the ring run gives. Over the tt response of the
  second run (200 ps lead, 40 ns wait) the core's frequency against its mean vctrl gives 5.7 to
  6.4 GHz/V, depending on how much of the change is put down to the bias drift, against 5.47 GHz/V
  in the model at the same voltage. A seven-point ring run at tt (`benches/ring/ring_bench.py
  --points 7`) gives 5.6 GHz/V there, so the three-point curve of the model bench is not the
  cause.

These runs left model_agreement at 33.8% (tt) and 34.9% (ss) with no figure at ff. The first runs
used the corrector's OTA before its Miller capacitor was halved, the second tt run the halved
capacitor, and the configured runs the OTA whose preset no longer switches its supply.

### With a pump that acts at once

Every run above had the pump that parked its up source's gate at VDD while cp_en was low and woke
over 20 to 40 ns (design review D-8), so the first cycles of each response had a pump current
that the model does not have. Once the pump kept its bias with cp_en low, the bench raises cp_en
50 ps after the first reference edge, as the sequencer does, and compares from the first
reference edge after that. The same start otherwise (60 ns wait, preset 4 mV below the lock
voltage, 200 ps lead) gave:

| Corner | Transistor zero crossing, overshoot | Model zero crossing, overshoot | Agreement error | Run |
|---|---|---|---|---|
| tt | 19.6 ns, 38.0% | 20.7 ns, 34.0% | 5.5% (5% settling not reached) | 300.0 ns, 100,193 points, 1,444 CPU s |

The tt figure is from `signoff sim signoff/revel_duty.toml loop --corner tt` on the present
schematics (lock at 258.1 ns), so the part of the difference that the earlier runs laid on the
ring's gain in the core was mostly the pump's wake. model_agreement is met at tt. CI runs the
transistor loop at tt alone, so the row stays listed for ss and ff.

## Pump code table

`revel/cp_table.py` chooses, for each N and band, the code whose bandwidth at the typical corner
lies nearest 9 MHz, and writes `rtl/cp_table_pkg.sv`. A band whose window misses N × 250 MHz gets
the code for its nearer window end.

## Results

The model bench was run through `signoff sim signoff/revel_duty.toml model` at each corner on the
final ring and the redesigned pump (VDD over R, about 1.5 µA a code), with the table generated
from the typical run. Every figure comes from the model, with parameters from schematic runs of
the blocks.

| Corner | Bandwidth (MHz) | Least phase margin | Cold start (CI run on 6bc3882) | Block runs (CPU s) |
|---|---|---|---|---|
| tt | 8.64 (N = 9, band 4) to 9.35 (N = 8, band 4) | 68.4° (N = 9, band 4) | 2.599 µs | 122 |
| ss | 6.75 (N = 11, band 7) to 8.65 (N = 8, band 4) | 68.7° (N = 8, band 4) | 2.439 µs | 178 |
| ff | 10.30 (N = 13, band 4) to 13.33 (N = 10, band 0) | 65.8° (N = 13, band 4) | 2.599 µs | 197 |

The output of these runs no longer exists, so the cold-start column gives the CI run on 6bc3882
(model bench at each corner, present blocks and logic) in place of their own figures.

The table holds codes 8 to 15, so one code step moves the loop gain by 12% at most. The ring
run takes most of the cost (82 to 124 CPU s for eight bands at three control voltages).

The first pump had a step of 5.3 µA, and the same generator chose codes 3 and 4 for every band
that holds its target, below the code 8 that keeps rounding within 6%. That table met the
bandwidth rows (8.4 to 12.1 MHz at tt) but not the design rule, and the pump step was reduced.
