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

With `--loop` the model bench goes on to the corner's whole transistor loop
(`benches/loop/loop.py`), started from the band and code of the table with the preset at the
lock voltage that the ring run predicts, and the first reference edge 1 ns after the first
feedback edge. The run is a phase step, because a frequency step in the same direction as the
phase error gives a response that never crosses zero. At tt the run lasts until lock has held,
at ss and ff it is the first 150 ns.

The model starts from the same first phase error and as far from its own lock voltage as the
transistor run starts from its final vctrl, so an error of a few mV in the model's lock voltage
does not act as a frequency step. Three features of the phase-error response are compared:

- the first zero crossing after the largest error, as a share of the transistor time,
- the overshoot beyond zero, as a share of the largest error, compared in percentage points,
- the time after which the error stays within 5% of the largest error, where both runs reach it.

The largest of these differences is agreement_error_pct. A transistor run that slips a cycle
gives no phase-step response, and the bench then stops with an error rather than a figure.

At ss (`signoff sim signoff/revel_duty.toml loop --corner ss`) the transistor loop slipped. From
the preset of 0.3934 V, which the ring run gives for 3.25 GHz in band 6, the ring in the loop ran
at 3.41 GHz. The error grew from -1.0 ns to -1.86 ns in seven cycles and slipped, and vctrl then
climbed to 0.46 V with the ring at 3.6 GHz, which is the wrong direction for a leading feedback
edge. The model from the same start crosses zero at 39 ns with 12% overshoot. The transistor run
cost 1,409 CPU seconds (50,018 accepted points) for its 150 ns.

At tt the model locks within 20 ps by 216 ns from the same start, but the transistor run had not
stopped for lock by 394 ns, when it was ended without a figure. ff has not been run. The loop bench therefore still calls
`benches/loop/loop.py`, and model_agreement has no figure at any corner.

## Pump code table

`revel/cp_table.py` chooses, for each N and band, the code whose bandwidth at the typical corner
lies nearest 9 MHz, and writes `rtl/cp_table_pkg.sv`. A band whose window misses N × 250 MHz gets
the code for its nearer window end.

## Results

The model bench was run through `signoff sim signoff/revel_duty.toml model` at each corner on the
final ring and the redesigned pump (VDD over R, about 1.5 µA a code), with the table generated
from the typical run. Every figure comes from the model, with parameters from schematic runs of
the blocks.

| Corner | Bandwidth (MHz) | Least phase margin | Cold start | Block runs (CPU s) |
|---|---|---|---|---|
| tt | 8.64 (N = 9, band 4) to 9.35 (N = 8, band 4) | 68.4° (N = 9, band 4) | 2.051 µs | 122 |
| ss | 6.75 (N = 11, band 7) to 8.65 (N = 8, band 4) | 68.7° (N = 8, band 4) | 2.051 µs | 178 |
| ff | 10.30 (N = 13, band 4) to 13.33 (N = 10, band 0) | 65.8° (N = 13, band 4) | 2.563 µs | 197 |

The table holds codes 8 to 15, so one code step moves the loop gain by 12% at most. The ring
run takes most of the cost (82 to 124 CPU s for eight bands at three control voltages).

The first pump had a step of 5.3 µA, and the same generator chose codes 3 and 4 for every band
that holds its target, below the code 8 that keeps rounding within 6%. That table met the
bandwidth rows (8.4 to 12.1 MHz at tt) but not the design rule, and the pump step was reduced.
