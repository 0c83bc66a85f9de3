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

RESULTS_TABLE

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
| Duty-alter | `xschem/dcc_alter.sch` | see the schematic |
| Clock mux | `xschem/dcc_mux.sch` | see the schematic |
| Output buffer | `xschem/clk_buffer.sch` | see the schematic |
| Detector | `xschem/dcc_detector.sch` | see the schematic |
| OTA | `xschem/dcc_ota.sch` | see the schematic |
| Comparator | `xschem/dcc_comparator.sch` | `clk inp inn out VDD VSS` |
| Corrector | `spice/dcc.spice` | `clkin en cal swap verr_preset cmp_clk trim0..trim4 vbn vbp clkout count_clk cmp_out VDD VSS` |
| PLL core | `spice/pll_core.spice` | every block, with the logic's control bits as ports |

`tools/netlist.py` netlists each leaf with xschem and adds the estimated wire load `{cwire}`
(0.15 fF) from every local net to ground. Resistors and capacitors are ideal and scale with
`{rfactor}` and `{cfactor}`. The core adds `{cwire}` on the nets between blocks.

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

`make loop` prints lock, lock time, frequency, phase error and the duty at the load, with the
run's accepted time points, Newton iterations and CPU seconds. `make test` is the test command
that CI runs: it builds the netlists, runs pytest, then `signoff run signoff/revel_duty.toml`
whole. `make unit` runs pytest alone. The targets `benches`, `model`, `noise`, `logic`,
`wires` and `datasheet` are not built yet and exit with an error saying so.

## Requirements

- ngspice 45 with OSDI and the ASAP7 BSIM-CMG model compiled to
  `/opt/pdk/asap7/models/osdi/bsimcmg.osdi`, the ASAP7 kit under `$PDK_ROOT`, xschem 3.4 and
  `signoff`. These come with the machine image and are not in a package registry, so `.ci/run`
  fails when one is missing.
- Python 3.11 with the packages pinned in `requirements.txt` (numpy, pytest, matplotlib), which
  `.ci/run` installs into `build/venv`. No Debian package is needed beyond the image.
