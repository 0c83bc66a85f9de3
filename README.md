# revel-duty

revel-duty is an integer-N clock PLL for the PHY of a DDR memory interface. It multiplies a
250 MHz reference by N = 8 to 13, giving 2.0 to 3.25 GHz in 250 MHz steps, and passes the ring
oscillator's output through an analog duty-cycle corrector before it leaves the IP, because both
clock edges capture data in the PHY. The design is pre-layout on the ASAP7 0.7 V FinFET
predictive models. Leaf cells are xschem schematics, the levels above them are hand-written
SPICE, the control logic is SystemVerilog, and the loop model and benches are Python.

```
refclk ─► PFD ─up/dn─► CP ─► filter ─vctrl─► V-to-I ─► ring (band[2:0]) ─► tap ─┬─► ÷N (2/3 chain) ─ fbclk ─► PFD, logic
            ▲ cp_code[3:0]                                                      ├─► ÷2 ─ count_clk, trim clock
            │                                                                   └─► duty-alter ─► mux ─► buffer ─► clkout (40 fF)
       logic: sequencer, band search, lock detector, registers, duty trim              ▲ verr     (÷2)      │
                                                                      OTA ◄── detector A, detector B ◄──────┘
```

The corrector follows "Duty Cycle Correction Using Negative Feedback Loop: An analog solution"
(S. Patil, S. B. Rudraswamy), Sections II.A to II.C. A duty-alter stage has its PMOS driven by the
clock and its NMOS by the error voltage. Two average-value detectors, gated by the two phases of
the output buffer, each steer a matched current into an RC, and an OTA drives the error voltage
until the two averages agree, so no reference voltage is needed. A two-pass successive-approximation
trim of the detectors' balance, run on the half-rate clock with the detector gates swapped in the
second pass, removes the detectors' own offset and the trim clock's duty error.

## Results

All figures come from schematics with junction areas on every transistor, because nothing analog
is drawn on ASAP7, or from the sampled loop model with parameters measured on the schematics at
the same corner. tt is 0.70 V and 25 °C, ss 0.665 V and 125 °C with passives ×1.2, ff 0.735 V and
-40 °C with passives ×0.8. "CI" names the CI run on a clean clone of commit 7dd861b, and "design
run" a single run of the named command on a machine shared with other runs. Every row of the
specification that is not met, and every part not yet built, is listed with its best figure in
`signoff/pending`, which CI prints.

| Figure | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|
| Whole loop on transistors, N = 13, band 5, from 4 mV under the ring run's lock voltage with the feedback 200 ps ahead | not locked: 3.2503 GHz, feedback lagging 28.8 ps last and 31.8 ps worst of the last ten cycles at the 364 ns end, 49.75% duty, 0.617 mW | not run | not run | schematic | CI, `signoff sim … loop --corner tt` (155,171 points, 563,581 Newton iterations, 4,532 CPU s with its block runs); ss and ff by `make loop CORNER=C`, not run this round |
| Model against transistors on the same phase step | 13.7% | | | model and schematic | same run |
| Output range, band 0 low end to band 7 high end, worst of -40, 25, 125 °C | 1.099 to 5.332 GHz | 0.794 to 4.141 GHz | 1.582 to 6.740 GHz | schematic | CI, `signoff sim … ring --corner C` (three temperatures a corner, 4,114 CPU s for the nine) |
| Least overlap of adjacent bands | 29.5% | 18.0% | 39.8% | schematic | same |
| Range end over ten mismatch seeds (worst seed, sigma of ln f) | | band 7 high end at -40 °C: 3.858 GHz, 5.26% | band 0 low end at 125 °C: 1.732 GHz, 5.29% | schematic | CI, `signoff sim … ring_mismatch` (79 and 208 CPU s) |
| Kvco at 3.25 GHz (two-point line of the band, lock voltage) | 5.51 GHz/V (band 5, 0.381 V) | 6.12 GHz/V (band 6, 0.291 V) | 6.51 GHz/V (band 4, 0.344 V) | schematic | `signoff sim … ring --corner C` (design runs) |
| Bias start, supply ramp to within 1% of the final current | 4.5 ns | 6.1 ns | 2.8 ns | schematic | `benches/run_block.sh benches/bias C` (design runs) |
| Loop bandwidth over every N and band | 8.88 to 10.17 MHz | 7.57 to 10.69 MHz | 10.51 to 12.55 MHz | model | CI, `signoff sim … model --corner C` (450, 475, 409 CPU s) |
| Least phase margin | 68.3° | 67.2° | 65.9° | model | same |
| Cold start, reset to ready, worst N | 2.815 µs | 3.167 µs | 2.815 µs | model with the RTL in Icarus | same |
| Reference spur | -79.1 dBc, static phase offset 8.8 ps (band 6) | -81.8 dBc, 13.3 ps | -80.7 dBc, 7.5 ps | schematic | CI, `signoff sim … spur --corner C` (100, 66, 132 CPU s) |
| Reference spur over ten mismatch seeds (worst) | -71.5 dBc, static phase offset up to -32.3 ps | | | schematic | CI, `signoff sim … spur_mismatch` (342 CPU s) |
| Duty 90 ns after a verr preset, mid trim code, 35% input at 3.25 GHz | 49.91% | | | schematic | CI, `signoff sim … dcc_preset` (415 CPU s) |
| Duty after trim, least to greatest over 35, 50 and 65% input | 49.827 to 49.916% (2.0 GHz), 49.817 to 49.901% (3.25 GHz), code 16 at both | 50.539 to 50.606% (3.25 GHz), code 16; 2.0 GHz not run | not run | schematic | `make dcc CORNER=tt` and `signoff sim benches/long/revel_duty_long.toml dcc --corner ss --at f_out=3.25e9` (long runs, 3,011, 3,473 and 3,846 CPU s beside a CI run) |
| Duty before trim, mid code | 0.093% (2.0 GHz), 0.189% (3.25 GHz) | 0.570% (3.25 GHz) | | schematic | same |
| Corrector settling from the verr preset release after trim, and from the rise of cal with the trim | 24.9 and 448.9 ns (2.0 GHz), 14.6 and 438.6 ns (3.25 GHz) | 14.6 and 438.6 ns (3.25 GHz) | | schematic | same |
| Detector slope, operating point (trials) | 4.80 mV a code (4.42 at 2.0 GHz, 3.61 at 3.25 GHz) | 4.12 mV a code (3.40 at 3.25 GHz) | 5.41 mV a code | schematic | `benches/dcc/model_figures.py --corner C` and the dcc runs |
| Ten reference cycles on transistors started in lock, N = 13 and 8: count error, correction sign | 0 and 0, right and right | 0 and 0, right and right | 0 and 0, right and right | schematic | CI, `signoff sim … loop_cycles --corner C` (1,351 to 1,558 CPU s a run) |
| Supply power in lock at 3.25 GHz, corrector and buffer included | 0.619 mW | | | schematic | same, N = 13 |
| Settling run, behavioural oscillator and dividers fitted at the corner | not locked: 22.2 ps last and worst of the last ten cycles at the 800 ns end | locked at 632.7 ns, 17.2 ps last and 19.4 ps worst | locked at 348.8 ns, 19.1 ps last and 19.6 ps worst | schematic | CI, `signoff sim … loop_settle --corner C` (2,904, 2,658 and 1,747 CPU s) |
| Logic bench cases / failures | 47 / 0 | | | RTL in Icarus around the model | CI, `signoff sim … logic` |
| Unknown outputs after reset | 0 | | | RTL in Icarus | CI, `signoff sim … reset` |

The phase detector and pump leave a net charge on the filter when both inputs arrive in phase,
and the junction capacitance of their internal nodes raised it from about -0.10 to -0.27 fC at
0.35 V, so the loop settles with the feedback lagging by 22 to 29 ps at tt, outside the 20 ps
lock window (doc/notes/loop-junction-phase-offset.md). lock_typical and lock_settle, met before on
netlists without junction capacitance, are therefore listed as missed. The corrector bench (2,600
to 3,800 CPU s a run with the nearest-code trim) and its mismatch run are long runs outside CI for
their cost, and their rows stay in `signoff/pending` with the figures above, also where the long
run meets them. model_agreement at ss and ff, the mismatch rows, jitter and the logic's flow rows
are not met in CI or not built.

The tuning curves at the three corners are `doc/ring_tuning_tt.png`, `doc/ring_tuning_ss.png`
and `doc/ring_tuning_ff.png`, drawn by `tools/plot_tuning.py --corner C` from the table that
`benches/ring/ring_bench.py --corner C --points 7 --table FILE` writes. The lock transient at tt
is `doc/lock_transient_tt.png`, drawn by `tools/plot_lock.py` from the design run of the tt whole
loop named above, which shows the static lag.

## Blocks

| Block | Source | Ports |
|---|---|---|
| Bias | `xschem/bias.sch` | `vbn vbp VDD VSS` |
| PFD | `xschem/pfd.sch` | `ref fb up upb dn dnb VDD VSS` |
| Charge pump | `xschem/cp.sch` | `up upb dn dnb cp0 cp1 cp2 cp3 en vbn vbp vctrl VDD VSS` |
| Loop filter | `xschem/loop_filter.sch` | `vctrl vc1 VSS` |
| Preset driver | `xschem/vctrl_preset.sch` | `pre0 pre1 vctrl vc1 VDD VSS` |
| V-to-I | `xschem/vi.sch` | `vctrl vbn vpr vnr VDD VSS` |
| Ring | `xschem/ring.sch` | `vpr vnr band0 band1 band2 out VDD VSS` |
| Divider cell | `xschem/div23.sch` | `fin modin p fout modout VDD VSS` |
| Divider | `spice/divider.spice` | `fin sel0 sel1 sel2 fbclk VDD VSS` (N = 8 + sel) |
| Half-rate divider | `xschem/div2.sch` | `clk q qb VDD VSS` |
| Duty-alter | `xschem/dcc_alter.sch` | `clk verr out VDD VSS` |
| Clock mux | `xschem/dcc_mux.sch` | `run trim sel out selb VDD VSS` |
| Output buffer | `xschem/clk_buffer.sch` | `in out outn VDD VSS` |
| Detectors | `xschem/dcc_detector.sch` | `inp inn swap trim0 trim1 trim2 trim3 trim4 trim_half vbn outa outb VDD VSS` |
| OTA | `xschem/dcc_ota.sch` | `ina inb en cal calb preset strobe vbp verr stage1 mirror VDD VSS` |
| Comparator | `xschem/dcc_comparator.sch` | `clk swap inp inn out VDD VSS` |
| Corrector | `spice/dcc.spice` | `clkin en cal swap verr_preset cmp_clk trim0..trim4 trim_half vbn vbp clkout count_clk cmp_out VDD VSS` |
| PLL core | `spice/pll_core.spice` | every block, with the logic's control bits as ports |
| Control logic | `rtl/*.sv` (top `revel_ctrl`) | see below |

`tools/netlist.py` netlists each leaf with xschem, gives every transistor its source and drain
junction areas and perimeters (ASEJ, ADEJ, PSEJ, PDEJ) from its fin and finger counts and the
kit's fin and gate pitch (`revel/junction.py`, three fins a finger unless the device sets
`fingers=`), because the ASAP7 cards use bulkmod = 1, and adds the estimated wire load `{cwire}`
(0.15 fF) from every local net to ground. Hand-written device lines in the benches carry the same
fields, and a test checks every committed deck. Resistors and capacitors are ideal and scale with
`{rfactor}` and `{cfactor}`. The core adds `{cwire}` on the nets between blocks. The ring's band
steps are switched capacitors decoded by series switches, so band k carries the band-7 load times
about 1.19 to the power 7 - k with the same ring current in every band. The bias loop, the
V-to-I's mirrors and the ring's starve devices are repeated unit instances, and the bias loop
closes across 115 mV at tt. The detectors take their current from a VDD-over-R reference, and
the trim comparator's inputs are exchanged while swap is high, so its offset cancels between the
two trim passes. The pump makes its own
reference current of VDD/(16·Rset), so Icp·R1 follows the supply, and every current-setting
device is a row of repeated units. Each PFD output is held in a static latch until the reset.

## Control logic

revel_ctrl runs on refclk. It steps through bias wait, band search, lock, duty trim and run, and
restarts from the band search after a loss of lock or a write of N or of the band override.
`doc/notes/logic-design.md` describes the sequence, the band search, the lock detector and the
trim.

| Port | Direction | Function |
|---|---|---|
| refclk, rst_n | in | 250 MHz reference, asynchronous reset (active low) |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register writes |
| reg_rdata[7:0] | out | register read data |
| ready, lock, fail | out | start-up done, lock detector flag, band search, lock or trim failed |
| band[2:0], cp_code[3:0], div_sel[2:0], trim[4:0], dcc_swap, cp_en, pre[1:0], verr_preset, dcc_en, dcc_cal, cmp_clk | out | core controls |
| fbclk, count_clk, cmp_out | in | from the core |

| Address | Register | Access | Bits |
|---|---|---|---|
| 0x0 | DIV_N | read, write | [3:0] N, 8 to 13 (reset 13); any other value is refused and sets STATUS[3] |
| 0x1 | BAND_OVERRIDE | read, write | [3] enable, [2:0] band |
| 0x2 | COMMAND | write | [0] re-trim request |
| 0x3 | STATUS | read | [0] ready, [1] lock, [2] fail, [3] N refused, [4] band search failed, [5] lock time-out, [6] trim failed, [7] refclk lost |
| 0x4 | STATE | read | [6:3] sequencer state, [2:0] band |
| 0x5 | TRIM | read | [4:0] trim code |
| 0x6 | CP_INDEX | read, write | [5:0] table index, (N - 8) * 8 + band |
| 0x7 | CP_DATA | read, write | [3:0] cp_code table entry at CP_INDEX |

The cp_code table's reset values are in `rtl/cp_table_pkg.sv`, generated by `revel/cp_table.py`
from the model's parameters at tt. Icarus has no array parameters, so its builds use a flattened
copy of the table made through Yosys (read_slang).

## Use

On a fresh machine of this kind, two commands do all the set-up and work:

```
bash .ci/run                       # installs the Python packages, builds, runs the tests and signoff
make loop N=13 CORNER=tt           # the whole transistor loop at one corner (after the first command)
```

| Target | What it runs |
|---|---|
| `make test` | the test command that CI runs: netlists, pytest, then `signoff run signoff/revel_duty.toml` whole |
| `make unit` | pytest alone |
| `make loop N=13 CORNER=ss` | the block benches and the model, then the whole transistor loop from the ring run's lock voltage with a phase error, printing lock, frequency, phase error, duty and the comparison with the model, at any corner (the signoff loop bench runs it at tt alone) |
| `make benches CORNER=ff` | the block benches at that corner, writing the model's parameters to `build/params_ff.json` |
| `make model CORNER=ss` | the block benches and the sampled model through signoff (bandwidth, margin, cold start) |
| `make logic` | the cocotb bench around the model and the Icarus reset test |
| `make dcc CORNER=tt`, `make dcc-mismatch SEEDS=50` | the corrector bench at both output frequencies, and its mismatch run (`SEEDS=4` is the four-seed bench, run side by side), long runs in `benches/long/revel_duty_long.toml` |
| `make settle CORNER=ss`, `make cycles CORNER=ff` | the settling run with behavioural oscillator and dividers, and the ten reference cycles on transistors started in lock, at one corner (CI runs every corner) |
| `make crossings` | the blocks' shortest benches at the range crossings (`doc/notes/crossings.md`) |
| `make trim-mc CORNER=ss` | the Monte Carlo of the two-pass trim in the model, with that corner's DAC step (`doc/notes/trim-monte-carlo.md`) |

The targets `noise`, `wires` and `datasheet` are not built yet and exit with an error saying so.
The logic's OpenROAD flow is not built either.

Every bench prints its accepted time points, Newton iterations and CPU seconds, and CI prints
the table of every run with its CPU minutes, each run's cap and each bench's share of the CI
budget (eight cores, 90 minutes, 640 CPU minutes, no run above 55), with the core count and CI's
wall time (`tools/cpu_table.py`). The CI run on a clean clone of 7dd861b took 98 minutes on eight
cores, over the 90 of the budget, and its runs summed to 481 CPU minutes without the corrector
bench and its mismatch run. The tt whole loop (75.5 CPU minutes) is over its 55, and the ten-cycle,
settling and block benches are over their shares (`signoff/pending`: loop_run_cost,
ci_budget_block_benches, dcc_cpu_budget). That run ended in SIGNOFF FAIL, because the pump
half-leg fault no longer pushed the bandwidth below its floor (5.05 MHz at ss). The miss is listed
in `signoff/pending`, and a whole CI run has not been repeated since.

## Sign-off

The project's sign-off is `signoff`, a command installed on the development machines (read
`signoff help`). Its configuration is `signoff/revel_duty.toml`, which includes the locked
limits `signoff/revel_duty.limits.toml` unchanged. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
`benches/long/revel_duty_long.toml` includes the same configuration and adds the long runs, which
CI does not make.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the test that covers each.
- `doc/notes/`: a short note for each design failure met so far, with its cause and fix, and the
  design notes of the blocks.

## Requirements

- ngspice 45 with OSDI and the ASAP7 BSIM-CMG model compiled to
  `/opt/pdk/asap7/models/osdi/bsimcmg.osdi`, the ASAP7 kit under `$PDK_ROOT`, xschem 3.4,
  Icarus Verilog 13, Yosys with read_slang and `signoff`. These come with the machine image and
  are not in a package registry, so `.ci/run` fails when one is missing.
- Python 3.11 with the packages pinned in `requirements.txt` (numpy, scipy, python-control,
  pytest, matplotlib, cocotb), which `.ci/run` installs into `build/venv`. No Debian package is
  needed beyond the image.
