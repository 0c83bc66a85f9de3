# Block benches at the range crossings

The ss corner pairs slow transistors with slow passives, heat and low supply, and the ff corner
pairs fast transistors with fast passives, cold and high supply. The specification's ranges also
allow the crossings below. We ran the shortest bench of every block once at each of them, outside CI, and the loop model at the two crossings of passives against transistors:

- slow and cold (`ss_cold`): ss models, -40 C, 0.665 V, rfactor and cfactor 1.2
- fast and hot at low supply (`ff_hot_low`): ff models, 125 C, 0.665 V, rfactor and cfactor 0.8
- slow transistors with fast passives (`ss_fast_passives`): ss models, 125 C, 0.665 V, rfactor and cfactor 0.8
- fast transistors with slow passives (`ff_slow_passives`): ff models, -40 C, 0.735 V, rfactor and cfactor 1.2

`benches/crossings/run.py` writes each crossing's header with `tools/header.py`, copies the netlists
that `make netlist` left in `build/netlist`, runs the block's own bench or measure function, and
prints one row for each block and crossing with its cost. It runs two ngspice processes at a time
(`-j`). The ring rows come from the ring's own runs, whose netlist is the one used here.

## Results

All figures are from the schematic. A target marked (spec) is a row of the specification, and
(design) is the block's own design target. The CPU time is the sum over the row's ngspice runs.

| Block | Crossing | Figure | Target | Result | CPU (s) | Command |
|---|---|---|---|---|---|---|
| Ring | ss_cold | band 0 from 0.688 GHz, band 7 to 3.529 GHz, overlap 40.7%, tuning 62.6% | 2.0 to 3.25 GHz, overlap 5% (spec), tuning 35% (design) | pass | 90.4 | `signoff sim signoff/revel_duty.toml ring --corner ss` at -40 C |
| Ring | ff_hot_low | 1.848 to 6.069 GHz, overlap 32.6%, tuning 47.5% | same | pass | 47.4 | `benches/ring/ring_bench.py --corner ff --set vdd=0.665 --set temp=125` |
| Ring | ss_fast_passives | 1.814 to 5.800 GHz, overlap 21.0%, tuning 38.6% | same | pass | 50.3 | `benches/ring/ring_bench.py --corner ss --set rfactor=0.8 --set cfactor=0.8` |
| Ring | ff_slow_passives | 0.732 to 3.901 GHz, overlap 62.6%, tuning 85.9% | same | pass | 132.1 | `benches/ring/ring_bench.py --corner ff --set rfactor=1.2 --set cfactor=1.2` |
| Bias | ss_cold | settled 4.3 ns after the 3 ns supply ramp, unit currents 3.17 (n) and 3.12 uA (p) | settled within 100 ns (design) | pass | 2.4 | `run.py --crossing ss_cold --block bias` |
| Bias | ff_hot_low | 2.1 ns, 8.40 and 8.08 uA | same | pass | 2.1 | `run.py --crossing ff_hot_low --block bias` |
| Bias | ss_fast_passives | 5.1 ns (7.7 ns with the 1 us ramp), 8.84 and 8.75 uA | same | pass | 2.3 | `run.py --crossing ss_fast_passives --block bias` |
| Bias | ff_slow_passives | 1.9 ns, 2.99 and 2.90 uA | same | pass | 2.0 | `run.py --crossing ff_slow_passives --block bias` |
| PFD | ss_cold | up 47.2 ps, down 46.7 ps | 30 to 60 ps, no missing pulse (design) | pass | 11.2 | `run.py --crossing ss_cold --block pfd` |
| PFD | ff_hot_low | 42.5 and 42.0 ps | same | pass | 9.0 | `run.py --crossing ff_hot_low --block pfd` |
| PFD | ss_fast_passives | 56.9 and 56.1 ps | same | pass | 9.8 | `run.py --crossing ss_fast_passives --block pfd` |
| PFD | ff_slow_passives | 32.2 and 31.9 ps | same | pass | 9.0 | `run.py --crossing ff_slow_passives --block pfd` |
| Charge pump | ss_cold | worst up/down -0.05%, unit Icp·R1 10.81 mV | within 5% over 0.20 V to vdd - 0.20 V (design) | pass | 38.7 | `run.py --crossing ss_cold --block pump` |
| Charge pump | ff_hot_low | +0.61%, 11.91 mV | same | pass | 14.2 | `run.py --crossing ff_hot_low --block pump` |
| Charge pump | ss_fast_passives | +0.92%, 11.23 mV | same | pass | 24.5 | `run.py --crossing ss_fast_passives --block pump` |
| Charge pump | ff_slow_passives | -0.04%, 12.79 mV | same | pass | 36.5 | `run.py --crossing ff_slow_passives --block pump` |
| Preset driver | ss_cold | within 5 mV 43.3 ns after the step from 0 V to high (30.2 ns high to low, 32.7 ns low to middle) | within 5 mV in 40 ns (design) | fail | 33.1 | `run.py --crossing ss_cold --block preset` |
| Preset driver | ff_hot_low | 15.3, 11.1 and 9.8 ns | same | pass | 29.0 | `run.py --crossing ff_hot_low --block preset` |
| Preset driver | ss_fast_passives | 20.9, 13.9 and 12.5 ns | same | pass | 28.9 | `run.py --crossing ss_fast_passives --block preset` |
| Preset driver | ff_slow_passives | 26.2, 20.6 and 18.6 ns | same | pass | 29.4 | `run.py --crossing ff_slow_passives --block preset` |
| Divider | ss_cold | divides by 8 and 13 at 3.25 and 3.529 GHz | divides by N at 3.25 GHz and the top of band 7 (design) | pass | 319.5 | `run.py --crossing ss_cold --block divider` |
| Divider | ff_hot_low | by 8 and 13 at 3.25 and 6.069 GHz | same | pass | 257.1 | `run.py --crossing ff_hot_low --block divider` |
| Divider | ss_fast_passives | by 8 and 13 at 3.25 and 5.800 GHz | same | pass | 284.4 | `run.py --crossing ss_fast_passives --block divider` |
| Divider | ff_slow_passives | by 8 and 13 at 3.25 and 3.901 GHz | same | pass | 282.3 | `run.py --crossing ff_slow_passives --block divider` |
| Half-rate divider | ss_cold | divides by 2 at 2.0, 3.25 and 3.529 GHz, q duty 49.87% at 3.25 GHz | divides by 2, q duty within 50 ± 0.8% up to 3.25 GHz (design) | pass | 34.5 | `run.py --crossing ss_cold --block div2` |
| Half-rate divider | ff_hot_low | by 2 up to 6.069 GHz, 49.89% | same | pass | 28.5 | `run.py --crossing ff_hot_low --block div2` |
| Half-rate divider | ss_fast_passives | by 2 up to 5.800 GHz, 49.78% | same | pass | 27.8 | `run.py --crossing ss_fast_passives --block div2` |
| Half-rate divider | ff_slow_passives | by 2 up to 3.901 GHz, 49.94% | same | pass | 27.6 | `run.py --crossing ff_slow_passives --block div2` |
| Comparator | ss_cold | 18 of 18 decisions right on ±2 mV, slowest latch 327 ps | every decision right at 0.2, 0.35 and 0.5 V (design) | pass | 50.2 | `run.py --crossing ss_cold --block comparator` |
| Comparator | ff_hot_low | 18 of 18, 44 ps | same | pass | 50.7 | `run.py --crossing ff_hot_low --block comparator` |
| Comparator | ss_fast_passives | 18 of 18, 56 ps | same | pass | 47.5 | `run.py --crossing ss_fast_passives --block comparator` |
| Comparator | ff_slow_passives | 18 of 18, 63 ps | same | pass | 49.9 | `run.py --crossing ff_slow_passives --block comparator` |
| Corrector | ss_cold | duty 57.09% 90 ns after the verr preset, still falling by 5.84% over the last 10 ns window, verr 0.476 V | 50 ±1.5% after 90 ns (design check of duty_preset) | fail | 206.0 | `run.py --crossing ss_cold --block corrector` |
| Corrector | ff_hot_low | 50.22%, settled, verr 0.477 V | same | pass | 273.0 | `run.py --crossing ff_hot_low --block corrector` |
| Corrector | ss_fast_passives | 50.90%, settled, verr 0.455 V | same | pass | 251.6 | `run.py --crossing ss_fast_passives --block corrector` |
| Corrector | ff_slow_passives | 61.91%, still falling by 2.39% over the last window, verr 0.490 V | same | fail | 317.2 | `run.py --crossing ff_slow_passives --block corrector` |
| Loop model | ss_fast_passives | bandwidth 7.52 to 9.99 MHz, margin 63.0°, cold start 2.56 us | 5 to 16 MHz, 50°, 4 us (spec) | pass | 149.3 | `run.py --crossing ss_fast_passives --block model` |
| Loop model | ff_slow_passives | 7.86 to 10.19 MHz, 67.7°, 2.56 us | same | pass | 255.1 | `run.py --crossing ff_slow_passives --block model` |

Each `run.py` above is `python3 benches/crossings/run.py`. The runs of this script took 2,211 CPU
seconds in all, of which the divider took 1,143 and the two preset runs that found no operating
point (below) 15.5. The ring rows add 320 CPU seconds from the ring's own runs.

The output of the two loop-model runs no longer exists, so their cold start (2.56 us) can't be
checked against it, and no CI run covers the crossings. The CI run on 6bc3882 gives 2.599 us
(tt), 2.439 us (ss) and 2.599 us (ff) with the model bench at the corners.

## Failure

- Preset driver, slow and cold. The step from 0 V to the high level comes within 5 mV after
  43.3 ns, against 40 ns. At the same crossing the preset bench that the model reads
  (`benches/cp/preset.py`) leaves vc1 at 0.413 V after 40 ns, 7 mV short of the 0.420 V that the
  level settles to. The slow passives raise the ladder and filter RC by 1.44 times, and the slow
  pass gates and ladder switch at -40 C and 0.665 V add to it. With fast transistors and the same
  passives the step takes 26.2 ns, and the driver's design note (Control-voltage preset levels and
  settling) gives 37 ns at the ss corner. The smaller steps
  in the deck, from high to low and from low to middle, took 30.2 and 32.7 ns. The step from the low
  to the high level, which the band search makes, is not in the deck and was not run. The driver's
  switched foot and idle hold (note "Preset driver leakage in code 00") left the step at 43.3 ns
  there, and the case is listed as `crossing_preset_ss_cold`.

- Corrector, slow passives and cold. The short preset check (`benches/dcc/dcc_preset.py`: trim
  code 16, verr preset, input duty 35% at 3.25 GHz, judged 90 ns after the start) ends at 57.09%
  (ss_cold) and 61.91% (ff_slow_passives), both still falling by 5.8% and 2.4% between its last two
  10 ns windows. With the passives 1.2 times larger and the devices at -40 C, the corrector's loop
  has not finished slewing verr from the preset level to the 35% operating point in that window.
  Both fast-passives crossings settle inside it (50.22 and 50.90%). The check was not lengthened,
  so whether these two crossings settle within the 300 ns of duty_settle, and where, was not run.
  The corrector has not been changed, and the case is listed as `crossing_corrector_slow_passives`.
  These runs used the corrector with its 0.75 pF Miller capacitor and the OTA that no longer
  switches its supply at the preset (design review D-11 and D-12), 1,047.9 CPU seconds in all.

## Notes on the runs

- The preset deck (`benches/cp/preset_tb.sp`) found no operating point at -40 C (both ss_cold and
  ff_slow_passives). The script adds a 1 TOhm shunt on every node (`.option rshunt=1e12`), as the
  pump's newer benches do, and the rows above come from that run. The shunt draws under a
  picoampere.
- The PFD rows use `benches/pfd/reset.py`, which counts the second of two reference edges with both
  inputs in phase. An edge without an up or a down pulse, or with a different number of each, fails
  the row.
  The PFD rows above were run again after the detector was given its static output latches (design
  review D-1), with the same script and the same four crossings (39.1 CPU seconds in all). The
  widths moved by under 1.3 ps from the first runs and every row still passes.
- The bias bench has no current target. The unit currents span 0.60 to 1.78 times the 4.96 uA that
  the same script gives at tt (`--crossing tt --block bias`, 2.2 CPU seconds).
- The loop model at the passives crossings also runs the corrector's model figures. The duty step per
  DAC code came out at 0.66% (ss_fast_passives) and 1.38% (ff_slow_passives), against about 0.44% at
  tt. These are model inputs, not judged here.
- The corrector rows come from `benches/dcc/dcc_preset.py`, the corrector's shortest bench, which
  the script runs with `--block corrector` and the crossing's process name for its time step.
