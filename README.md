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
-40 °C with passives ×0.8. "CI" names the CI run on a clean clone of commit 5aa8cc2 (eight cores,
runs side by side, so its CPU seconds are loaded ones), and "design run" a single run of the named
command on a machine shared with other runs. Every row of the specification that is not met, and
every part not yet built, is listed with its best figure in `signoff/pending`, which CI prints.

| Figure | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|
| Whole loop on transistors from the product's start, N = 13: band 5, vctrl held at the middle preset level (0.342 V, ring 4.9% slow) until cp_en rises, feedback 200 ps ahead | peak phase error +661 ps, locked at 299.5 ns: 3.2509 GHz, 18.1 ps worst of the last ten cycles, 49.75% duty, 1.696 mW; model against transistors 5.4% (peak) | not run | not run | schematic | `make loop N=13 CORNER=tt` on e614906, a design run made by `make wires` as its corner-load loop (138,119 points, 524,026 Newton iterations, 1,013 CPU s in the loop and 1,099 with its block runs, 18 min 27 s of wall time beside the doubled-load runs) |
| Whole loop on transistors, N = 13, halfway from the ring run's lock voltage to the release level, feedback 200 ps ahead | band 5, vctrl 0.356 V (ring 2.2% slow): locked at 251.1 ns, 3.2509 GHz, 18.1 ps worst of the last ten cycles, 49.75% duty, 1.696 mW | band 5, 0.415 V (0.9% slow): first 150 ns, +99 ps at the end | band 3, 0.454 V (3.6% fast): first 150 ns, -22 ps at the end | schematic | CI, `signoff sim … loop --corner C` (121,935, 80,367 and 105,467 points, 1,003, 515 and 809 CPU s with their block runs) |
| Model against transistors on the same start (worst of peak, recovery to half the peak, zero crossing, overshoot and 5% settling, where reached) | 5.1% (peak) | 4.0% (overshoot) | 1.6% (peak) | model and schematic | same runs |
| Output range, band 0 low end to band 7 high end, worst of -40, 25, 125 °C | 1.102 to 5.722 GHz | 0.796 to 4.459 GHz | 1.588 to 7.192 GHz | schematic | CI, `signoff sim … ring --corner C` (three temperatures a corner, 469 CPU s for the nine) |
| Least overlap of adjacent bands | 29.5% | 17.8% | 40.1% | schematic | same |
| Range end over ten mismatch seeds (worst seed, sigma of ln f) | | band 7 high end at -40 °C: 4.153 GHz, 5.25% | band 0 low end at 125 °C: 1.738 GHz, 5.28% | schematic | CI, `signoff sim … ring_mismatch` (32.0 and 59.6 CPU s, seeds on the drawn view) |
| Kvco at 3.25 GHz (two-point line of the band, 25 °C) | 5.82 GHz/V | 6.92 GHz/V | 6.66 GHz/V | schematic | CI, ring runs |
| Bias start, supply ramp to within 1% of the final current | 4.5 ns | 6.1 ns | 2.9 ns | schematic | `benches/run_block.sh benches/bias C` on e614906 (design runs) |
| Loop bandwidth over every N and band | 8.97 to 10.37 MHz | 7.86 to 11.38 MHz | 10.59 to 13.11 MHz | model | CI, `signoff sim … model --corner C` (85, 84, 95 CPU s, the pump's mismatch run included) |
| Least phase margin | 68.3° | 66.6° | 65.9° | model | same |
| Cold start, reset to ready, worst N | 2.759 µs | 2.759 µs | 2.247 µs | model with the RTL in Icarus | same |
| Pump current sigma over 30 mismatch seeds (up, code 8), and the loop bandwidth with the pump current at minus and plus three sigma | 17.6%, 4.46 to 15.12 MHz | 14.4%, 4.60 to 15.31 MHz | 20.6%, 4.74 to 20.04 MHz | model, pump on the schematic (drawn view) | same; outside 5 to 16 MHz, listed in `signoff/pending` (cp_current_spread) |
| In-phase charge of the detector and pump, code 11 | +0.030 fC | +0.062 fC | +0.018 fC | schematic | CI, `signoff sim … pfd --corner C` |
| Reference spur at the band the search keeps and its pump code | -80.3 dBc, static phase offset -4.6 ps (band 5, code 11) | -77.0 dBc, -6.4 ps (band 5, code 11) | -79.7 dBc, -1.6 ps (band 3, code 14) | schematic | CI, `signoff sim … spur --corner C` (14, 16, 18 CPU s) |
| Reference spur over ten mismatch seeds (worst) | -74.2 dBc, static phase offset up to -34.7 ps (band 5) | | | schematic | CI, `signoff sim … spur_mismatch` (110 CPU s, seeds on the drawn view) |
| Duty 90 ns after a verr preset, mid trim code, 35% input at 3.25 GHz | 49.90% | | | schematic | CI, `signoff sim … dcc_preset` (141 CPU s) |
| Duty after trim, least to greatest over 35, 50 and 65% input, code loaded | 50.327 to 50.376% at 2.0 GHz, 50.264 to 50.331% at 3.25 GHz, code 15 at both | 50.333 to 50.385% (code 16), 50.949 to 51.043% (code 15) | 50.192 to 50.260%, 50.042 to 50.092%, code 15 at both | schematic | CI, `signoff sim … dcc --corner C --at f_out=F` (464 to 860 CPU s a run) |
| Duty before trim, mid code | 0.071% (2.0 GHz), 0.170% (3.25 GHz) | 0.409%, 0.605% | 0.193%, 0.373% | schematic | same |
| Corrector settling from the rise of en with the trim (duty_settle), and from the verr preset release after it | 241.4 and 13.4 ns (2.0 GHz), 239.5 and 11.5 ns (3.25 GHz) | 241.4 and 13.4 ns, 242.9 and 14.9 ns | 241.9 and 13.9 ns, 240.4 and 12.4 ns | schematic | same (doc/notes/dcc-settle-from-enable.md) |
| Detector slope, operating point (trials) | 4.80 mV a code (4.25 at 2.0 GHz, 3.55 at 3.25 GHz) | 4.12 mV a code (3.60, 3.35) | 5.41 mV a code (4.92, 3.33) | schematic | same |
| Duty after trim over four mismatch seeds, 35 and 65% input | 49.166 to 50.674%, codes 15, 15, 12 and 8; before trim within 1.22% for seeds 1 to 3, seed 4 still moving at 45.9% at the end of its untrimmed phase | | | schematic | CI, `signoff sim … dcc_mismatch --corner tt` (seeds on the drawn view, side by side, 478,167 points, 3,611 CPU s for the four) |
| Ten reference cycles on transistors started in lock, five lagging and five leading, N = 13 and 8: count error, correction sign on both | 0 and 0, right and right | 0 and 0, right and right | 0 and 0, right and right | schematic | CI, `signoff sim … loop_cycles --corner C` (153 to 248 CPU s a run) |
| Supply power in lock at 3.25 GHz, corrector and buffer included | 1.695 mW | 1.559 mW | 2.393 mW | schematic | same, N = 13 |
| Random jitter, 10 kHz to 125 MHz at 3.25 GHz, N = 13, corrector and buffer included (estimate from impulse sensitivity and .noise) | 2.86 ps rms | | | schematic and loop model | CI, `signoff sim … noise --corner tt` (271,652 points, 507 CPU s); the sources are in the section below |
| Settling run from the release level, behavioural oscillator and dividers fitted at the corner | middle level, locked at 273.7 ns, 17.7 ps worst of the last ten cycles | high level, locked at 337.4 ns, 18.8 ps | high level, locked at 211.8 ns, 17.3 ps (run again at a 1.5 ps step) | schematic | CI, `signoff sim … loop_settle --corner C` (341, 405 and 562 CPU s) |
| Logic bench cases / failures | 62 / 0 | | | RTL in Icarus around the model | CI, `signoff sim … logic` |
| Unknown outputs after reset | 0 | | | RTL in Icarus | CI, `signoff sim … reset` |

The detector and pump now leave under 0.1 fC on the filter with both inputs in phase, since a
follower of vctrl drives the pump's dump node and inverters drive upb and dnb
(doc/notes/loop-junction-phase-offset.md), so the loop settles inside the 20 ps lock window at
every corner. The corrector trims in 45 reference cycles with detectors of about 2 ns, and its
rows are judged in CI at every corner and both output frequencies. The trim loads code 15 at tt,
where 16 would leave less error, because the faster detectors' ripple does not average out over
the shorter integration (`signoff/pending`, trim_landing). The random jitter estimate at tt is
2.86 ps rms against the 4 ps row, after the ring, V-to-I and bias were given four times their
current (doc/notes/noise-ring-current.md). The logic's flow rows are not built yet.

With every wire load doubled (`make wires`, cwire 0.30 fF in place of 0.15 fF), every row that has a
bench still holds at every corner, and the whole loop from the product's start at tt and N = 13
locks at 307.7 ns (299.5 ns at the corners' load) with 17.2 ps worst of its last ten cycles. The
ring's top end falls by 0.08 to 0.11 GHz, which leaves band 7 at ss and -40 °C at 4.381 GHz and
4.081 GHz for the worst mismatch seed. The least loop bandwidth at ss falls from 7.86 to 7.05 MHz,
the reference spur at ff rises from -79.7 to -73.3 dBc, every duty row moves by 0.6% or less, and
the jitter estimate goes from 2.86 to 2.85 ps. The table with every row, corner, margin and run is
`doc/wires.md`: the doubled-load runs on e614906 against the CI run on 5aa8cc2 (schematic and
model), with the noise bench run again on 076e673, because in the first run its detector kicks
left their time grid and the bench stopped on its own floor check (note "Divider and phase
detector timing noise"). The ring at the doubled load chooses a cp_code table of its own, which differs
from `rtl/cp_table_pkg.sv` in 23 of 48 codes. The table that the same generator chooses from the
CI run's own ring at tt differs from the committed one in 24 codes, since the committed table
comes from `tests/cases/params_tt.json` (`signoff/pending`, cp_table_params).

The tuning curves at the three corners are `doc/ring_tuning_tt.png`, `doc/ring_tuning_ss.png`
and `doc/ring_tuning_ff.png`, drawn by `tools/plot_tuning.py --corner C` from the table that
`benches/ring/ring_bench.py --corner C --points 7 --table FILE` writes (design runs on 854780c,
the four-times ring, 62 to 74 CPU s a corner). The lock transient at tt
is `doc/lock_transient_tt.png`, drawn by `tools/plot_lock.py` from the run of `make loop N=13
CORNER=tt` on e614906, from the product's start.

### Random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the random
jitter is an estimate from impulse sensitivity and .noise (`benches/noise/noise.py`, bench
`noise`). The loop runs at N = 13 and 3.25 GHz at tt, at the band, pump code and lock voltage
that the band search and the ring give. We find each source as follows:

- ring: 48 charge kicks of 0.1 fC into n1, ps1 and ns1 of one stage in one transient (200 steps
  a cycle), run with both signs, give each node's impulse sensitivity, and .noise at 32 bias
  points of the cycle gives each device's white and flicker current;
- V-to-I and bias: .noise at the lock voltage, read at the sum of both mirror gates weighted by
  the ring's own slopes against them;
- pump: .noise with up and down both on, as in the reset pulse, passed for the pulse's share of
  a reference period;
- loop filter resistor: .noise of the filter;
- divider, detector, corrector path and buffer: kicks around the edges that they carry and
  .noise at those bias points;
- the corrector's verr: .noise of the OTA, detectors and bias, through the closed duty loop and
  the edge's slope against verr.

The loop model's closed-loop responses high-pass the oscillator's sources and low-pass the
detector's side, and the corrector and buffer add their timing noise directly. Every .noise run
uses the Sparse solver and includes flicker. The reference clock is taken as noiseless, and the
ring's two-inverter tap buffer is not in the estimate. The CI run on 5aa8cc2 (schematic and
loop model) gives:

| Source, 10 kHz to 125 MHz at 3.25 GHz | Jitter | Share of the variance |
|---|---|---|
| Ring | 1.51 ps | 27.9% |
| V-to-I | 1.68 ps | 34.3% |
| Bias through the V-to-I | 0.96 ps | 11.3% |
| Loop filter resistor | 1.42 ps | 24.7% |
| Pump | 0.31 ps | 1.2% |
| Bias through the pump | 0.001 ps | 0.0% |
| Divider | 0.04 ps | 0.0% |
| Detector | 0.08 ps | 0.1% |
| Corrector path and buffer | 0.10 ps | 0.1% |
| Corrector's verr, duty loop closed | 0.19 ps | 0.5% |
| Total (jitter row, at most 4 ps; stretch row 3 ps) | 2.86 ps rms | |

With the duty loop open, verr would add 8.8 ps. The bench prints that as a bound beside the
total, because the product runs the duty loop closed (doc/notes/noise-corrector-path.md). The
ring, V-to-I and bias together (2.46 ps) exceed the 2.0 ps that the plan's jitter table gives
the ring, while the total stays inside its 2.9 ps. A transient of the ring alone with seeded,
cyclostationary noise currents sized from .noise (`make noise-check`) gave a period jitter of
256.7 fs against 265.7 fs from the kicks (doc/notes/noise-ring-isf.md).
`doc/phase_noise_tt.png` plots each source's phase noise, drawn by `make noise` on e614906 (a design run after the CI run on the same blocks, 481 CPU s, the same figures).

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
fields, and a test checks every committed deck. It writes each leaf in two views
(`doc/notes/netlist-views.md`). The merged view in `build/netlist`, which signoff simulates, joins
parallel identical units into one device of nf units with the junction fields summed, which is
exact in BSIM-CMG and cut the CPU of the ring and dcc_preset benches by 2.3 and 1.7 times. The drawn view in `build/netlist/drawn`
keeps every unit, and the mismatch benches draw one delvtrand for each unit from it. Resistors and capacitors are ideal and scale with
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
| ready, lock, fail | out | start-up done, lock detector flag, band search, lock or trim failed, lock lost three times, refclk lost |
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
| 0x8 | LOCK_LOSS | read | [1:0] losses of lock on the running N and band, [2] fail after the third (cleared by a write of N or of the band override) |

The cp_code table's reset values are in `rtl/cp_table_pkg.sv`, generated by `revel/cp_table.py`
from the model's parameters at tt. Icarus has no array parameters, so its builds use a flattened
copy of the table made through Yosys (read_slang). The model, the benches and the Icarus builds
read the table that `REVEL_CP_TABLE` names in place of `rtl/cp_table_pkg.sv` when it is set, which
only `make wires` (and `CP_TABLE=` on `make loop` and `make benches`) does.

## Use

On a fresh machine of this kind, two commands do all the set-up and work:

```
bash .ci/run                       # installs the Python packages, builds, runs the tests and signoff
make loop N=13 CORNER=tt           # the whole transistor loop from the product's start (after the first command)
```

| Target | What it runs |
|---|---|
| `make test` | the test command that CI runs: netlists, pytest, then `signoff run signoff/revel_duty.toml` whole |
| `make unit` | pytest alone |
| `make loop N=13 CORNER=ss` | the block benches and the model, then the whole transistor loop from the product's start (the band the search keeps, vctrl held at the release level until cp_en rises, the feedback 200 ps ahead), printing lock, frequency, phase error, duty and the comparison with the model. The signoff loop bench starts halfway to the release level, to stay inside one CI run's cap |
| `make benches CORNER=ff` | the block benches at that corner, writing the model's parameters to `build/params_ff.json` |
| `make model CORNER=ss` | the block benches and the sampled model through signoff (bandwidth, margin, cold start) |
| `make logic` | the cocotb bench around the model and the Icarus reset test |
| `make dcc CORNER=tt`, `make dcc-mismatch SEEDS=50` | the corrector bench at both output frequencies, and its mismatch run (`SEEDS=4` is CI's four-seed bench, run side by side; more seeds run in `benches/long/revel_duty_long.toml`) |
| `make settle CORNER=ss`, `make cycles CORNER=ff` | the settling run with behavioural oscillator and dividers, and the ten reference cycles on transistors started in lock, at one corner (CI runs every corner) |
| `make crossings` | the blocks' shortest benches at the range crossings (`doc/notes/crossings.md`) |
| `make trim-mc CORNER=ss` | the Monte Carlo of the two-pass trim in the model, with that corner's DAC step (`doc/notes/trim-monte-carlo.md`) |
| `make noise` | the noise bench at tt through signoff, then the jitter table by source and `doc/phase_noise_tt.png` from the densities that it leaves in `build/signoff-noise` (an estimate from impulse sensitivity and .noise, about 9 CPU minutes) |
| `make noise-check` | the ring alone for 200 periods with seeded noise currents sized from .noise, printing its period jitter beside the kick estimate (`doc/notes/noise-ring-isf.md`, about 10 CPU minutes) |
| `make wires` | after a whole signoff run (`bash .ci/run` or `make signoff`), every bench that a spec row reads at its rows' corners with every wire load doubled (cwire 0.30 fF), on a cp_code table chosen from the ring at that load, and the whole loop from the product's start at tt and N = 13 at both loads; `tools/wires.py` writes the margins into `doc/wires.md` (about 210 CPU minutes, `JOBS=4` by default; `make -j 3 wires` runs the benches and both loops side by side). It exits with an error while a row has no figure, which today holds for the flow rows, whose bench is not built |
| `make loop CWIRE=0.30e-15 CP_TABLE=build/wires/cp_table_pkg.sv` | `CWIRE` replaces the corner's wire load in `make loop` and `make benches`, and `CP_TABLE` the cp_code table that the model, the benches and the logic read |

The target `datasheet` is not built yet and exits with an error saying so. The logic's OpenROAD
flow is not built either.

Every bench prints its accepted time points, Newton iterations and CPU seconds, and CI prints
the table of every run with its CPU minutes, each run's cap and each bench's share of the CI
budget (75 minutes of wall time on eight cores, 450 CPU minutes as CI prints them, no run above 30
except the mismatch seeds side by side), with the core count and CI's wall time
(`tools/cpu_table.py`). A machine with fewer than eight cores cannot end CI within its two hours.
The CI run on a clean clone of 5aa8cc2, with an empty HOME, took 41 min 44 s on eight cores and
ended SIGNOFF OPEN with exit 0. Its runs summed to 255.3 CPU minutes: loop 38.8 (share 70; tt 16.7
against its cap of 30, ss 8.6 and ff 13.5 against 20), dcc 62.0 (120, 7.7 to 14.3 a run),
dcc_mismatch 60.2 (80), loop_cycles 19.5 (35), loop_settle 21.8 (45), noise 8.5 (20), block
benches 16.3 (35), faults and logic 28.2 (45). Every bench and every run is inside its share and
cap. The merged netlist view is what brought the cost down from the 586.9 CPU minutes and 76 min
38 s of the CI run on fa06732.

## Sign-off

The project's sign-off is `signoff`, a command installed on the development machines (read
`signoff help`). Its configuration is `signoff/revel_duty.toml`, which includes the locked
limits `signoff/revel_duty.limits.toml` unchanged. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
`benches/long/revel_duty_long.toml` includes the same configuration and adds the corrector's
50-seed mismatch run, which CI does not make.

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
