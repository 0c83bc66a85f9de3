# Charge pump up/down matching

## What failed
The first pump copied the code current through plain 1:1 mirrors into the up source and the down sink. At code 15 and tt the up current was 59.5 uA against 71.0 uA for the down current at vctrl 0.50 V, and 69.9 against 63.6 uA at 0.20 V (up to 17.6 % apart, against the 5 % required).

## Cause
Both output devices are l=60n FinFETs whose current rises by about 10 % as their drain-source voltage goes from 0.2 V to 0.5 V. A longer channel did not help on these models (l=200n and l=300n gave the same slope at equal current). Across the control window one side gains what the other loses, so the errors add.

## Fix
A quarter-size replica of the up source, the closed switches and the down sink sits beside the pump. An nmos_slvt differential pair compares the replica node with vctrl and drives the gate of the up source and its replica (vpa), so the up current equals the down current at whatever voltage vctrl has. The slvt input pair and the slvt up source keep the amplifier inside its common-mode and output range from 0.2 V to vdd - 0.2 V. A 0.5 pF capacitor from vpa to VDD sets the dominant pole of this loop.

After the fix, benches/cp/cp_dc_tb.sp gives at most 0.2 % between up and down at tt and ff for every code, and 1.4 % at ss (code 15, vctrl 0.465 V).

The replica has since grown to full size and every current device is a row of unit instances, as the note on matching under device mismatch describes. With that pump, benches/cp/currents.py gives at most 0.66% between up and down for codes 1 to 15 at tt, ss and ff.

## Pump current under device mismatch
The model bench measures the pump current's spread at every corner with benches/cp/pump_mismatch.py. The bias and the pump are taken in their drawn view and every unit gets its own delvtrand drawn with the corner's vtsigma (15 mV), seeds 1 to 30, beside a nominal part with no draws. Each part is one deck, in which its bias feeds two instances of its pump, one with up on and one with down on, so both currents come from the same draws. The currents are read at vctrl = VDD/2 for every code that the cp_code table loads (8 to 15).

From these the bench prints the widest relative sigma and the loop at the three-sigma ends. Every N and band of the nominal table is taken again through the model's operating point with its pump current scaled by (mean - 3 sigma)/nominal and by (mean + 3 sigma)/nominal of its code, taking the worse of up and down at each end, because a phase error of one sign is corrected by one current alone.

With the pump as drawn, the model bench runs (`signoff sim signoff/revel_duty.toml model --corner C --out build/model-C`, schematic) gave:

| Corner | Widest sigma | Least bandwidth at -3 sigma | Greatest bandwidth at +3 sigma | Least phase margin at the ends | Mismatch run |
|---|---|---|---|---|---|
| tt | 17.6% (up, code 8) | 4.48 MHz (N = 9, band 3) | 14.83 MHz (N = 11, band 4) | 63.0° | 35.4 CPU s |
| ss | 14.4% (up, code 8) | 4.44 MHz (N = 13, band 7) | 14.40 MHz (N = 11, band 4) | 63.7° | 28.9 CPU s |
| ff | 20.6% (up, code 8) | 4.71 MHz (N = 8, band 1) | 19.41 MHz (N = 12, band 2) | 55.2° | 31.9 CPU s |

The nominal rows of the same runs span 8.89 to 10.17 MHz (tt), 7.56 to 10.68 MHz (ss) and 10.52 to 12.55 MHz (ff). A part at three sigma therefore leaves the 5 to 16 MHz window at the low end at every corner and at the high end at ff. The CPU seconds were taken while other runs shared the machine.

A fresh operating point of a part fell back to dynamic gmin stepping (about 450 Newton iterations) at almost every code, and at ff and -40 °C so did most points of a sweep in quarter-code steps, which cost 108 CPU s for 30 seeds in a first model bench run at ff. The code bits are therefore driven from the index of one DC sweep, in twentieths of a code with the codes in Gray order, and each seed starts from the nominal part's solution at the first code. A seed then takes about 400 iterations and seldom falls back to gmin stepping.

## Sizing attempts for the spread
Three resizings were tried as design runs of the same measurement (30 seeds) on edited copies of the drawn pump netlist, at tt and ff, with the loop taken from the nominal parameters of the runs above. The schematic was not changed.

| Attempt | Change | tt | ff |
|---|---|---|---|
| 1 | Four times the units of the reference amplifier (pair and load), sink diode, sink, replica sink, up source and replica source | 14.6%, 5.79 to 14.31 MHz | 17.5%, 6.49 to 18.29 MHz |
| 2 | The same six groups at l=300n | 14.8%, 5.29 to 14.06 MHz | 17.8%, 5.57 to 18.59 MHz |
| 3 | Four times the units of every mirror group, the reference diode and code legs included | 14.6%, 5.43 to 14.09 MHz | 16.8%, 5.99 to 17.44 MHz |

Each cell gives the widest sigma and the least bandwidth at -3 sigma to the greatest at +3 sigma. Attempt 2 was first run with four times the units as well, and that netlist found no operating point at tt or ff (dynamic gmin, true gmin and source stepping and the transient operating point all failed), so its figures are for the longer channel alone. The nominal currents of the resized pumps moved by up to 3%, which the bandwidths above do not include. With 30 seeds a sigma carries a sampling error of about 13% of its value, as large as the differences between the attempts.

No attempt holds the ff end under 16 MHz, which needs the sigma at ff under about 9.6%. The units run near weak inversion, so their gm/I rises as each unit's current falls and four times the units gains far less than a factor of two. The up current also passes through three more matched pairs than the down current (replica sink, replica source and up source). Growing the reference diode or the code legs also changes the planted faults cp_half_leg and cp_reference_half, whose patches name those instances. The pump is left as drawn, and the spread stays on the pending list. The levers that remain are the mirrors' inversion level and the number of matched pairs in the up path, which change the pump's bias point rather than its unit counts.
