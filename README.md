# revel-duty

revel-duty is an integer-N clock PLL for the PHY of a DDR memory interface. It multiplies a
250 MHz reference by N = 8 to 13, giving 2.0 to 3.25 GHz in 250 MHz steps, and passes the ring
oscillator's output through an analog duty-cycle corrector before it leaves the IP, because both
clock edges capture data in the PHY. The design is pre-layout on the ASAP7 0.7 V FinFET
predictive models. Leaf cells are xschem schematics, the levels above them are hand-written
SPICE, and benches are plain ngspice decks driven from Python.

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
until the two averages agree, so no reference voltage is needed.

## Results

The first closed loop has every analog block on transistors, the corrector included, and
locks at the typical corner. All figures below come from schematics (no layout exists on ASAP7),
at tt, 0.7 V and 25 °C, with trim at mid-code 16 and no mismatch.

| Figure | Value | Run |
|---|---|---|
| Lock (phase error within 20 ps for ten reference cycles, no slip) | locked at 305 ns | loop bench, `signoff run` at tt, N = 13 |
| Output frequency over the last ten reference cycles | 3.2503 GHz (+0.010%) | same run |
| Phase error at lock (last cycle / worst of the last ten) | 10.9 ps / 14.7 ps | same run |
| Duty at the 40 fF load after lock | 49.90% | same run |
| Start state | vctrl 34 mV below its lock value, first reference edge 1.0 ns off | same run |
| Core supply power in lock, N = 13 | 0.455 mW | same run |
| Run cost | 191,154 accepted points, 652,698 Newton iterations, 1,796 to 2,440 CPU s | same run, and the same deck through `make loop N=13 CORNER=tt`, on this machine |
| Ring range at tt, bands 0 to 7 over vctrl 0.2 to 0.5 V | 1.16 to 4.92 GHz | `benches/ring/run_ring.py tt` (design run, tap loaded by two 4-fin inverters) |
| Kvco at 3.25 GHz (band 6) | 5.55 GHz/V | same design run |
| Corrector alone, 3.25 GHz, input duty 35% / 65% | 50.07% / 50.08%, settled in 107 / 115 ns | `benches/dcc/dcc_bench.py --freq 3.25 --duty 35` and `--duty 65`, enable at 10 ns, 200 ns run (design runs) |

The lock transient is plotted in `doc/lock_transient_tt.png` and the ring's tuning curves in
`doc/ring_tuning_tt.png`. Kvco came out near 5.5 GHz/V against the 3 GHz/V of the plan, because
each band tunes by 57 to 64% to keep 35% at the slow corner with fast passives. The loop bench
therefore runs the pump at code 5 (25 uA) for N = 13, which puts Icp·R1·Kvco/(2πN) near
13.6 MHz. Only N = 13 has been run on transistors. The presets for N = 8 to 12 in
`benches/loop/loop.py` are read off the ring's tuning table and have not been run.

The loop bench starts from `uic`, because the operating point of the whole loop does not
converge, and limits the time step to 2 ps (see `doc/notes/loop-timestep.md`). The bias takes
about 4 ns to start, so the first reference edges act on a core that is still settling. At ss and
ff the bench stops with a message, because the short transistor run and the model comparison
that those corners need are not built.

Every other row of the specification is open and listed, with its reason, in `signoff/pending`,
which CI prints.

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
| Detectors | `xschem/dcc_detector.sch` | `inp inn swap trim0 trim1 trim2 trim3 trim4 vbp outa outb VDD VSS` |
| OTA | `xschem/dcc_ota.sch` | `ina inb en cal calb preset vbp verr stage1 mirror VDD VSS` |
| Comparator | `xschem/dcc_comparator.sch` | `clk inp inn out VDD VSS` |
| Corrector | `spice/dcc.spice` | `clkin en cal swap verr_preset cmp_clk trim0..trim4 vbn vbp clkout count_clk cmp_out VDD VSS` |
| PLL core | `spice/pll_core.spice` | every block, with the logic's control bits as ports |

`tools/netlist.py` netlists each leaf with xschem and adds the estimated wire load `{cwire}`
(0.15 fF) from every local net to ground. Resistors and capacitors are ideal and scale with
`{rfactor}` and `{cfactor}`. The core adds `{cwire}` on the nets between blocks.

## Documents

- `doc/design_review.rst`: the plan's review findings, their fixes and the test that covers each.
- `doc/notes/`: one short note for each design failure met so far, with its cause and fix, and
  the design notes of the blocks.
- `doc/lock_transient_tt.png` is drawn by `tools/plot_lock.py` from the `loop.dat` that the loop
  bench leaves in its run folder. `doc/ring_tuning_tt.png` is drawn by `tools/plot_tuning.py`
  from the table that `benches/ring/run_ring.py tt --step 0.05 --csv FILE` writes.

## Sign-off

The project's sign-off is `signoff`, a command installed on the development machines (read
`signoff help`). Its configuration is `signoff/revel_duty.toml`, which includes the locked
limits `signoff/revel_duty.limits.toml` unchanged. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Use

On a fresh machine of this kind, two commands do all the set-up and work:

```
bash .ci/run                       # installs the Python packages, builds, runs the tests and signoff
make loop N=13 CORNER=tt           # the whole transistor loop at one corner (after the first command)
```

A CI run on a clean clone, on an 8-core machine, took 31 to 41 minutes of wall time, almost all
of it the loop bench at tt. `make loop` prints lock, lock time, frequency, phase error and the
duty at the load, with the run's accepted time points, Newton iterations and CPU seconds. It
then exits non-zero, because the loop bench's other row, model_agreement, gets no value until
the model is built. `make test` is the test command that CI runs: it builds the netlists, runs
pytest, then `signoff run signoff/revel_duty.toml` whole. `make unit` runs pytest alone. The
targets `benches`, `model`, `noise`, `logic`, `wires` and `datasheet` are not built yet and exit
with an error saying so.

## Requirements

- ngspice 45 with OSDI and the ASAP7 BSIM-CMG model compiled to
  `/opt/pdk/asap7/models/osdi/bsimcmg.osdi`, the ASAP7 kit under `$PDK_ROOT`, xschem 3.4 and
  `signoff`. These come with the machine image and are not in a package registry, so `.ci/run`
  fails when one is missing.
- Python 3.11 with the packages pinned in `requirements.txt` (numpy, pytest, matplotlib), which
  `.ci/run` installs into `build/venv`. No Debian package is needed beyond the image.
