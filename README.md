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

All figures come from schematics, because nothing analog is drawn on ASAP7, or from the sampled
loop model with parameters measured on the schematics at the same corner. tt is 0.70 V and
25 °C, ss 0.665 V and 125 °C with passives ×1.2, ff 0.735 V and -40 °C with passives ×0.8.
Every row of the specification that is not met, and every part not yet built, is listed with its
best figure in `signoff/pending`, which CI prints.

| Figure | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|
| Whole loop on transistors, N = 13, from the ring run's lock voltage less 4 mV and the feedback 200 ps ahead, cp_en 50 ps after the first reference edge | locked at 258.1 ns, 3.2505 GHz (+0.015%), phase error 14.0 ps last and 19.5 ps worst of the last ten, 49.97% duty at the load | not locked 150 ns after the first reference edge (40.7 ps and falling) | locked at 161.9 ns, 3.2507 GHz, 11.0 ps last and 18.5 ps worst | schematic | `signoff sim … loop --corner tt --at n=13` (100,193 points, 370,186 Newton iterations, 1,444 CPU s, blocks 108 s more); ss and ff by `make loop CORNER=C` (1,035 and 1,423 CPU s) |
| Model against transistors on the same phase step, worst of zero crossing, overshoot and settling | 5.5% | 8.2% | 10.1% | model and schematic | same runs |
| Output range, band 0 low end to band 7 high end, worst of -40, 25, 125 °C | 1.294 to 4.695 GHz | 0.934 to 3.529 GHz | 1.853 to 6.155 GHz | schematic | `signoff sim … ring --corner C` |
| Least overlap of adjacent bands | 34.9% | 26.0% | 43.1% | schematic | same |
| Kvco at 3.25 GHz | 6.21 GHz/V (band 6) | 4.85 GHz/V (band 7, 125 °C) | 6.49 GHz/V (band 4, -40 °C) | schematic | `benches/ring/ring_bench.py --corner C --points 7` |
| Loop bandwidth over every N and band | 8.68 to 9.40 MHz | 6.81 to 8.72 MHz | 10.31 to 13.31 MHz | model | `signoff sim … model --corner C` |
| Least phase margin | 68.4° | 68.6° | 65.8° | model | same |
| Cold start, reset to ready, worst N | 2.61 µs | 2.10 µs | 2.10 µs | model with the RTL in Icarus | same |
| Reference spur, N = 13 | -90.4 dBc | -84.3 dBc | -82.8 dBc | schematic | `signoff sim … spur --corner C` |
| Static phase offset | 6.9 ps | 5.7 ps | 6.3 ps | schematic | same |
| Reference spur over ten mismatch seeds (worst) | -75.2 dBc | | | schematic | `signoff sim … spur_mismatch --corner tt` |
| Pump step, Icp·R1 against tt | 1.47 µA, ×1 | ×0.977 | ×1.059 | schematic | `benches/cp/currents.py` |
| Duty 90 ns after a verr preset, mid trim code, 35% input at 3.25 GHz | 50.06% | | | schematic | `signoff sim … dcc_preset --corner tt` |
| Duty after trim, least to greatest over 35, 50 and 65% input | 49.997 to 50.017% (2.0 GHz), 50.46 to 50.58% (3.25 GHz) | 50.78 to 50.96% (2.0 GHz), 51.23 to 51.31% (3.25 GHz) | 49.78 to 49.81% (2.0 GHz), 50.34 to 50.40% (3.25 GHz) | schematic | `make dcc CORNER=C` (long run, 883 to 1,948 CPU s a run) |
| Corrector settling, verr preset release to within 50 ±1.5% | 24.4 ns (2.0 GHz), 16.2 ns (3.25 GHz) | 38.4 ns (2.0 GHz), 42.6 ns (3.25 GHz) | 23.9 ns (2.0 GHz), 18.0 ns (3.25 GHz) | schematic | same |
| Ten reference cycles on transistors started in lock, N = 13 and 8: count error, correction sign | 0 and 0, right and right | 0 and 0, right and right | 0 and 0, right and right | schematic | `signoff sim … loop_cycles --corner C` (469 to 694 CPU s a run) |
| Duty after trim over ten mismatch seeds, 35 and 65% input | 49.57 to 51.24% over all ten seeds, but two 35% phases still moving (no figure); run before the nulling resistor was halved | | | schematic | `make dcc-mismatch` (6,445 CPU s) |
| Supply power in lock at 3.25 GHz, corrector and buffer included | 0.426 mW | | | schematic | same, N = 13 |
| Settling run, behavioural oscillator and dividers fitted at the corner | locked at 384.7 ns | locked at 544.3 ns | locked at 240.8 ns | schematic | `signoff sim … loop_settle --corner C` (607 to 1,140 CPU s) |
| Logic bench cases / failures | 42 / 0 | | | RTL in Icarus around the model | `signoff sim … logic` |
| Unknown outputs after reset | 0 | | | RTL in Icarus | `signoff sim … reset` |

The whole transistor loop costs 20 to 30 CPU minutes a corner, so CI runs it at tt alone and the
loop bench gives no figure at ss and ff in CI; `make loop CORNER=C` gives them. The settling run
and the ten reference cycles on transistors run in CI at every corner. The corrector bench (880
to 1,950 CPU s a run) and its mismatch run are make targets outside CI for their cost, and their
rows stay in `signoff/pending` with the figures above, also where the long run meets them.
model_agreement at ss and ff, the mismatch rows, jitter and the logic's flow rows are not met in
CI or not built. The figures in the table are from the runs named in its last column, made on
the present schematics, and each is a single run.

The tuning curves at the three corners are `doc/ring_tuning_tt.png`, `doc/ring_tuning_ss.png`
and `doc/ring_tuning_ff.png`, drawn by `tools/plot_tuning.py --corner C` from the table that
`benches/ring/ring_bench.py --corner C --points 7 --table FILE` writes. The lock transient at tt
is `doc/lock_transient_tt.png`, drawn by `tools/plot_lock.py` from the same whole-loop run.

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
| Detectors | `xschem/dcc_detector.sch` | `inp inn swap trim0 trim1 trim2 trim3 trim4 vbn outa outb VDD VSS` |
| OTA | `xschem/dcc_ota.sch` | `ina inb en cal calb preset strobe vbp verr stage1 mirror VDD VSS` |
| Comparator | `xschem/dcc_comparator.sch` | `clk inp inn out VDD VSS` |
| Corrector | `spice/dcc.spice` | `clkin en cal swap verr_preset cmp_clk trim0..trim4 vbn vbp clkout count_clk cmp_out VDD VSS` |
| PLL core | `spice/pll_core.spice` | every block, with the logic's control bits as ports |
| Control logic | `rtl/*.sv` (top `revel_ctrl`) | see below |

`tools/netlist.py` netlists each leaf with xschem and adds the estimated wire load `{cwire}`
(0.15 fF) from every local net to ground. Resistors and capacitors are ideal and scale with
`{rfactor}` and `{cfactor}`. The core adds `{cwire}` on the nets between blocks. The ring's band
steps are switched capacitors decoded by series switches, so band k carries the band-7 load times
about 1.15 to the power 7 - k with the same ring current in every band. The pump makes its own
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
| `make dcc CORNER=tt`, `make dcc-mismatch` | the corrector bench and its ten-seed mismatch run (long runs, `benches/long/revel_duty_long.toml`) |
| `make settle CORNER=ss`, `make cycles CORNER=ff` | the settling run with behavioural oscillator and dividers, and the ten reference cycles on transistors started in lock, at one corner (CI runs every corner) |
| `make crossings` | the blocks' shortest benches at the range crossings (`doc/notes/crossings.md`) |
| `make trim-mc CORNER=ss` | the Monte Carlo of the two-pass trim in the model, with that corner's DAC step (`doc/notes/trim-monte-carlo.md`) |

The targets `noise`, `wires` and `datasheet` are not built yet and exit with an error saying so.
The logic's OpenROAD flow is not built either.

Every bench prints its accepted time points, Newton iterations and CPU seconds, and CI prints
the table of every run with their sum (`tools/cpu_table.py`). With the settling and ten-cycle
runs at every corner, a CI run on a clean clone printed 11,438 CPU s (190.6 CPU minutes) and took
38 minutes on eight cores: the tt loop bench 1,968 CPU s, the three settling runs 2,690 and the six
ten-cycle runs 4,275. That is above the 150 CPU minutes that CI aims at, and the tt whole loop is
still over its 20 CPU minutes, so both stay in `signoff/pending` (loop_run_cost).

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
