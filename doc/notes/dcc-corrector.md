# Duty-cycle corrector

The corrector follows the negative-feedback scheme of "Duty Cycle Correction Using Negative Feedback Loop: An analog solution" (section II): a ratioed duty-alter stage, two average-value detectors and an amplifier that drives the error voltage until the detector outputs agree. No reference voltage is used. spice/dcc.spice holds the cell `dcc`.

## Signal path
- dcc_alter has two ratioed stages. Each has a clock-driven PMOS pull-up and a verr-driven NMOS pull-down (both l=60n), followed by an inverter. A higher verr lengthens the high time of the alter output.
- dcc_mux is a pass-gate mux. It passes the alter output while cal=0 and the half-rate trim clock (div2 qb) while cal=1.
- clk_buffer is three tapered inverters into the 40 fF load. clkout is inverted with respect to clkin. A small inverter at the load node gives clkout_n, which the detectors use only while swap=1.
- dcc_detector holds both detectors. A cross-coupled NOR pair makes two gate signals that are never both high. Detector A steers its source current into its RC while the selected phase is high, detector B while it is low. swap=1 selects clkout_n instead of clkout.
- dcc_ota is a two-stage amplifier with a Miller capacitor and zero-nulling resistor. The capacitor connects on the verr side through a switch that opens while cal=1. Equal 30 fF capacitors on the first-stage output and the mirror gate filter the trim-clock ripple and the comparator kickback.

## Loop sense
Detector B feeds the mirror side of the OTA. A clkout duty above 50% raises detector A, which raises verr and so lowers the clkout duty.

## Control

| Signal | Effect |
|---|---|
| en=0 | OTA supply off, verr held at the preset level (0.42 V from an 80k/120k divider) |
| en=1 | Loop runs |
| verr_preset=1 | OTA supply off, verr forced to the preset level |
| cal=1 | Trim clock to the buffer, Miller capacitor switched out. en must be 1 for the OTA to run |
| swap=1 | Detector phases exchanged |
| trim[4:0] | Resistor DAC into the source of detector A. Each step raises detector A's current by about 1.5%. Code 16 matches detector B |
| cmp_clk | Comparator strobe, on the rising edge |
| cmp_out | 1 when the OTA first stage sits above its mirror gate, that is, when detector B reads above detector A. The trial bit is then kept (the code must rise) |

## Figures at tt
Schematic figures, no mismatch, trim code 16, from `benches/dcc/dcc_bench.py --freq F --duty D --enable 10 --stop 200` (2 ps largest step), run on the cells as committed with the loop bench's first lock. Duty is taken at the vdd/2 crossings of clkout, the mean over the last 20 ns. The settle time runs from enable to the first cycle after which every cycle stays within 50 +- 1.5%.

| Frequency | Input duty | Duty with en=0 | Duty after | Settle | verr |
|---|---|---|---|---|---|
| 3.25 GHz | 34.9% | 66.9% | 50.07% | 107 ns | 0.513 V |
| 3.25 GHz | 64.9% | 36.9% | 50.08% | 115 ns | 0.359 V |
| 2.0 GHz | 35.0% | 66.2% | 50.03% | 102 ns | 0.530 V |
| 2.0 GHz | 65.0% | 36.2% | 50.08% | 122 ns | 0.336 V |

The whole cell, with its 40 fF load, the half-rate divider and the comparator, draws 0.12 to 0.14 mW at 3.25 GHz and 0.08 to 0.11 mW at 2.0 GHz.

The trim path was run with en=1 and cal=1 at 3.25 GHz (trim clock 1.6 GHz, clkout duty 50.17%), 60 ns a code:

| swap | Code | Detector A - B | stage1 - mirror | cmp_out |
|---|---|---|---|---|
| 0 | 8 | -27.2 mV | +138 mV | 1 |
| 0 | 16 | +2.7 mV | -157 mV | 0 |
| 0 | 24 | +30.7 mV | -276 mV | 0 |
| 1 | 8 | -27.9 mV | +139 mV | 1 |
| 1 | 16 | -1.3 mV | +54 mV | 1 |
| 1 | 24 | +29.9 mV | -275 mV | 0 |

One DAC step moves the detector difference by 3.6 mV, which is 0.44% of duty, and the OTA first stage has a gain near 55, about 200 mV per step near balance. The mean of the two code-16 rows is 0.2 of a step, so a trim without mismatch should end within one code of 16.

## Open items
- vbn is not used inside the cell.
