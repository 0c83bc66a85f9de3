# Block benches at the range crossings

The ss corner pairs slow transistors with slow passives, heat and low supply, and the ff corner
pairs fast transistors with fast passives, cold and high supply. The specification's ranges also
allow the crossings below, and we run the shortest bench of every block once at each of them,
outside CI:

- slow and cold (`ss_cold`): ss models, -40 C, 0.665 V, rfactor and cfactor 1.2
- fast and hot at low supply (`ff_hot_low`): ff models, 125 C, 0.665 V, rfactor and cfactor 0.8
- slow transistors with fast passives (`ss_fast_passives`): ss models, 125 C, 0.665 V, rfactor and cfactor 0.8
- fast transistors with slow passives (`ff_slow_passives`): ff models, -40 C, 0.735 V, rfactor and cfactor 1.2

`benches/crossings/run.py` writes each crossing's header with `tools/header.py`, copies the merged
netlists that `make netlist` leaves in `build/netlist`, runs the block's own bench or measure
function, and prints one row for each block and crossing with its cost. It runs two ngspice
processes at a time (`-j 2`, which `make crossings` uses). The ring's rows come from
`benches/ring/ring_bench.py` at the same conditions, and the tops of band 7 that it gives set the
highest input frequency of the divider and half-rate divider rows.

The corrector row runs `benches/dcc/dcc_preset.py` with `--run-ns 300 --settle`: trim code 16, the
bench's verr preset, 35% input at 3.25 GHz, and a run of 300 ns from its start, the length of the
duty_settle row. The row passes when the output's cycle duty enters 50 ±1.5% and every later cycle
of the run stays inside. The settle time is counted from the run's start, 0.5 ns before the verr
preset rises, and the preset is released 24.5 ns after the start. CI's own dcc_preset row keeps its
90 ns run and prints no settle time.

The preset driver's line is its own 40 ns to come within 5 mV. The band search opens its count
window 8 reference cycles after a preset change today and 16 cycles (64 ns) once the logic is
mended for design review DR-24, so each preset row also says whether the slowest step fits 64 ns.

## Results

These are the runs on the present blocks: every transistor carries its junction fields, the
netlists are the merged view, and the pump, preset driver, OTA, detectors, bias, V-to-I, ring and
comparator are as in the sign-off configuration. Every figure is from the schematic, except the
loop model's rows, which come from the sampled model with its parameters measured from the
schematic at the same crossing. The CPU time is the sum of ngspice's analysis time over the row's
runs, and each run folder is under `build/run/`.

| Crossing | Block | Figure | Line | Result | Run folder | CPU (s) |
|---|---|---|---|---|---|---|
| ss_cold | Ring | band 0 from 0.571 GHz, band 7 to 4.141 GHz, least overlap 32.4%, least tuning 63.2% | 2.0 to 3.25 GHz and 5% overlap (spec), 35% tuning (design) | pass | ring/ss_temp-40 | 26.3 |
| ff_hot_low | Ring | 1.585 to 6.540 GHz, 28.4%, 48.8% | same | pass | ring/ff_vdd0.665_temp125 | 25.4 |
| ss_fast_passives | Ring | 1.577 to 6.299 GHz, 13.9%, 39.2% | same | pass | ring/ss_rfactor0.8_cfactor0.8 | 15.6 |
| ff_slow_passives | Ring | 0.610 to 4.470 GHz, 58.2%, 91.3% | same | pass | ring/ff_rfactor1.2_cfactor1.2 | 40.1 |
| ss_cold | Bias | unit currents within 1% 6.7 ns from the start of the 1 ns ramp and 225.3 ns before the end of the 1 us ramp, 3.19 (n) and 3.14 uA (p) | within 1% in 100 ns (design) | pass | crossings-rest/ss_cold/bias | 1.5 |
| ff_hot_low | Bias | 2.9 ns, 109.9 ns before, 8.35 and 8.03 uA | same | pass | crossings-rest/ff_hot_low/bias | 1.0 |
| ss_fast_passives | Bias | 3.0 ns, 63.4 ns before, 8.58 and 8.48 uA | same | pass | crossings-rest/ss_fast_passives/bias | 1.0 |
| ff_slow_passives | Bias | 5.2 ns, 303.4 ns before, 3.08 and 3.00 uA | same | pass | crossings-rest/ff_slow_passives/bias | 1.2 |
| ss_cold | PFD | reset pulse up 47.4 ps, down 47.8 ps | 30 to 60 ps, no missing pulse (design) | pass | crossings-short/ss_cold/pfd | 2.0 |
| ff_hot_low | PFD | 40.6 and 41.5 ps | same | pass | crossings-short/ff_hot_low/pfd | 1.7 |
| ss_fast_passives | PFD | 55.9 and 56.9 ps | same | pass | crossings-short/ss_fast_passives/pfd | 1.7 |
| ff_slow_passives | PFD | 31.4 and 32.0 ps | same | pass | crossings-short/ff_slow_passives/pfd | 1.7 |
| ss_cold | Charge pump | worst up/down -0.05% over 0.20 to 0.465 V, codes 1 to 15, unit Icp·R1 11.05 mV | within 5% (design) | pass | crossings-short/ss_cold/pump | 3.3 |
| ff_hot_low | Charge pump | +0.43%, 11.94 mV | same | pass | crossings-short/ff_hot_low/pump | 2.9 |
| ss_fast_passives | Charge pump | +0.81%, 11.50 mV | same | pass | crossings-short/ss_fast_passives/pump | 2.0 |
| ff_slow_passives | Charge pump | -0.04% over 0.20 to 0.535 V, 12.79 mV | same | pass | crossings-short/ff_slow_passives/pump | 3.7 |
| ss_cold | Preset driver | within 5 mV 43.3 ns after the step from 0 V to high (30.1 ns high to low, 32.6 ns low to middle), inside the 64 ns window | within 5 mV in 40 ns (design) | miss | crossings-preset/ss_cold/preset | 4.5 |
| ff_hot_low | Preset driver | 15.2, 11.1 and 9.8 ns, inside | same | pass | crossings-preset/ff_hot_low/preset | 4.4 |
| ss_fast_passives | Preset driver | 20.9, 14.0 and 12.6 ns, inside | same | pass | crossings-preset/ss_fast_passives/preset | 4.3 |
| ff_slow_passives | Preset driver | 26.2, 20.5 and 18.5 ns, inside | same | pass | crossings-preset/ff_slow_passives/preset | 4.7 |
| ss_cold | Divider | divides by 8 and 13 at 3.25 and 4.141 GHz | divides by N at 3.25 GHz and the top of band 7 (design) | pass | crossings-rest/ss_cold/divider | 117.0 |
| ff_hot_low | Divider | by 8 and 13 at 3.25 and 6.540 GHz | same | pass | crossings-rest/ff_hot_low/divider | 95.0 |
| ss_fast_passives | Divider | by 8 and 13 at 3.25 and 6.299 GHz | same | pass | crossings-rest/ss_fast_passives/divider | 113.2 |
| ff_slow_passives | Divider | by 8 and 13 at 3.25 and 4.470 GHz | same | pass | crossings-rest/ff_slow_passives/divider | 119.7 |
| ss_cold | Half-rate divider | divides by 2 at 2.0, 3.25 and 4.141 GHz, q duty 49.82% (2.0 GHz) and 49.72% (3.25 GHz) | divides by 2, q duty within 50 ±0.8% up to 3.25 GHz (design) | pass | crossings-rest/ss_cold/div2 | 12.5 |
| ff_hot_low | Half-rate divider | by 2 up to 6.540 GHz, 49.83 and 49.75% | same | pass | crossings-rest/ff_hot_low/div2 | 13.7 |
| ss_fast_passives | Half-rate divider | by 2 up to 6.299 GHz, 49.72 and 49.57% | same | pass | crossings-rest/ss_fast_passives/div2 | 11.9 |
| ff_slow_passives | Half-rate divider | by 2 up to 4.470 GHz, 49.90 and 49.84% | same | pass | crossings-rest/ff_slow_passives/div2 | 11.1 |
| ss_cold | Comparator | 18 of 18 decisions right on ±2 mV at 0.2, 0.35 and 0.5 V common mode, slowest latch 439.7 ps | every decision right (design) | pass | crossings-short/ss_cold/comparator | 25.7 |
| ff_hot_low | Comparator | 18 of 18, 56.1 ps | same | pass | crossings-short/ff_hot_low/comparator | 25.5 |
| ss_fast_passives | Comparator | 18 of 18, 77.5 ps | same | pass | crossings-short/ss_fast_passives/comparator | 27.5 |
| ff_slow_passives | Comparator | 18 of 18, 78.2 ps | same | pass | crossings-short/ff_slow_passives/comparator | 29.2 |
| ss_cold | Corrector | settled 55.1 ns after the start, 49.79% at the end of 300 ns, verr 0.497 V | 50 ±1.5% within 300 ns of the start (design, from duty_settle) | pass | crossings-corrector/ss_cold/corrector | 343.1 |
| ff_hot_low | Corrector | 32.0 ns, 50.07%, 0.474 V | same | pass | crossings-corrector/ff_hot_low/corrector | 425.0 |
| ss_fast_passives | Corrector | 31.7 ns, 50.69%, 0.449 V | same | pass | crossings-corrector/ss_fast_passives/corrector | 373.8 |
| ff_slow_passives | Corrector | 64.9 ns, 49.50%, 0.565 V | same | pass | crossings-corrector/ff_slow_passives/corrector | 410.9 |
| ss_cold | Loop model | bandwidth 7.83 to 10.21 MHz, margin 67.6°, cold start 2.09 us | 5 to 16 MHz, 50°, 4 us (spec) | pass | crossings-rest/ss_cold/model | 54.0 |
| ff_hot_low | Loop model | 9.15 to 11.89 MHz, 65.0°, 2.60 us | same | pass | crossings-rest/ff_hot_low/model | 43.5 |
| ss_fast_passives | Loop model | 8.00 to 12.81 MHz, 63.7°, 2.09 us | same | pass | crossings-rest/ss_fast_passives/model | 42.2 |
| ff_slow_passives | Loop model | 8.51 to 10.76 MHz, 67.2°, 2.09 us | same | pass | crossings-rest/ff_slow_passives/model | 81.2 |

Every block was run at all four crossings. The loop model was run at all four, not only at the two
passives crossings. Neither the transistor loop (settling, ten-cycle and whole-loop decks), the
trim, nor any mismatch run was made at a crossing.

## Runs

Every run used fixed inputs and one thread an ngspice process, two processes at a time.

| Command | Rows | CPU (s) |
|---|---|---|
| `benches/crossings/run.py -j 2 --block bias --block pfd --block pump --block preset --block div2 --block comparator --rundir build/run/crossings-short` | PFD, pump and comparator rows above (its bias rows stopped, and its preset and div2 rows were run again below) | 190.4 |
| `benches/crossings/run.py -j 2 --block corrector --rundir build/run/crossings-corrector` | corrector | 1,552.8 |
| `benches/ring/ring_bench.py --corner ss --set temp=-40`, and the same with `--corner ff --set vdd=0.665 --set temp=125`, `--corner ss --set rfactor=0.8 --set cfactor=0.8`, `--corner ff --set rfactor=1.2 --set cfactor=1.2` and `--corner tt` | ring, and the tops of band 7 in `run.py` | 130.5 |
| `benches/crossings/run.py -j 2 --block div2 --block model --block divider --block bias --rundir build/run/crossings-rest` | half-rate divider, loop model, divider, bias | 719.7 |
| `benches/crossings/run.py -j 2 --block preset --rundir build/run/crossings-preset` | preset driver | 17.9 |
| `benches/crossings/run.py -j 1 --block bias --rundir build/run/crossings-bias` and `--crossing tt --block bias --rundir build/run/crossings-tt` | bias before its figure's wording changed (same figures), and the tt reference | 4.9 |

The runs took 2,616 CPU seconds of ngspice analysis in all. The corrector's four 300 ns runs took
1,553 of them, and the divider's 16 runs 445.

## Preset driver, slow and cold

The step from 0 V to the high level comes within 5 mV after 43.3 ns, against the driver's 40 ns.
The two smaller steps in the deck take 30.1 and 32.6 ns. The same process with fast passives takes
20.9 ns, and fast transistors with the same slow passives take 26.2 ns, so the 1.44 times larger
ladder and filter RC sets most of the time and the slow, cold pass gates and ladder switches add the
rest. The figure is the same as in the previous round of crossings, before the junction fields and
the merged view. The driver is not changed here, and the case stays listed as
`crossing_preset_ss_cold`. All four crossings fit the 64 ns count window that the band search will
use once design review DR-24 is mended. Today's window of 8 cycles (32 ns) is met at the other three
crossings and missed at ss_cold. The step from the low level to the high level, which the band
search also makes, is not in the deck and was not run.

## Corrector at the slow-passives crossings

In the previous round the 90 ns check ended at 57.09% (ss_cold) and 61.91% (ff_slow_passives),
still falling, on the OTA before its second stage of unit devices (design review D-13) and its
5 kOhm nulling resistor (D-14). On the present OTA both crossings settle well inside 300 ns, at
55.1 and 64.9 ns from the start, which is 30.6 and 40.4 ns after the preset's release. We read the
same runs' saved waveforms over 86 to 96 ns, the window in which the 90 ns check takes its duty,
and found 49.79% (ss_cold) and 49.48% (ff_slow_passives), so the 90 ns check would now pass there
too. The fast-passives crossings settle about 7 ns
after the release.

## Notes on the runs

- The bias bench now prints the slow ramp's settling as `slow_end_ns`, the last time vbn of the
  second bias lies more than 1% from its final value, counted from the end of the 1 us ramp. The
  script still asked for the old `startup_slow_ns` and the first bias runs stopped with "the run
  printed no startup_slow_ns". The script now reads `slow_end_ns`. A negative value means that vbn
  followed the supply and came within 1% before the ramp ended. The unit currents span 0.62 to 1.75
  times their tt values of 4.96 uA (n) and 4.85 uA (p), which the same script gives with
  `--crossing tt --block bias` (1.0 CPU s).
- The tops of band 7 that the dividers run at rose with the present ring: 4.141, 6.540, 6.299 and
  4.470 GHz against 3.529, 6.069, 5.800 and 3.901 GHz before. The first half-rate divider run used
  the old tops (crossings-short) and was run again at the new ones with the same result.
- The comparator's slowest latch at ss_cold is 439.7 ps, against 327 ps in the previous round. The
  row judges decisions only.
- The preset deck (`benches/cp/preset_tb.sp`) runs with a 1 TOhm shunt on every node
  (`.option rshunt=1e12`), which the script adds because its operating point found no solution at
  -40 C. The shunt draws under a picoampere.
- The PFD rows use `benches/pfd/reset.py`, which counts the second of two reference edges with both
  inputs in phase. An edge without an up or a down pulse, or with a different number of each, fails
  the row.
