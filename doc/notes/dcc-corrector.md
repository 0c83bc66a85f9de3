# Duty-cycle corrector

The corrector follows the negative-feedback scheme of "Duty Cycle Correction Using Negative Feedback Loop: An analog solution" (section II): a ratioed duty-alter stage, two average-value detectors and an amplifier that drives the error voltage until the detector outputs agree. No reference voltage is used. spice/dcc.spice holds the cell `dcc`.

## Signal path
- dcc_alter has two ratioed stages. Each has a clock-driven PMOS pull-up and a verr-driven NMOS pull-down (both l=60n), followed by a skewed inverter. A higher verr lengthens the high time of the alter output.
- dcc_mux is a pass-gate mux. It passes the alter output while cal=0 and the half-rate trim clock (div2 qb) while cal=1.
- clk_buffer is three tapered inverters into the 40 fF load. clkout is inverted with respect to clkin. A small inverter at the load node gives clkout_n, which the detectors use only while swap=1.
- dcc_detector holds both detectors. A cross-coupled NOR pair makes two gate signals that are never both high. Detector A steers its source current into its RC while the selected phase is high, detector B while it is low. swap=1 selects clkout_n instead of clkout.
- dcc_ota is a two-stage amplifier with a Miller capacitor and zero-nulling resistor. The capacitor connects on the verr side through a switch that opens while cal=1.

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
Results are in the bench table of the corrector (benches/dcc/dcc_bench.py prints them). They are schematic figures with no mismatch.
