# Preset driver leakage in code 00

## Design
The ladder of the preset driver now sits between two switches. The header (pmos_lvt, nfin=96, gate idle) is unchanged. A footer (nmos_sram, nfin=2048) sits between Rbot and VSS, and its gate (ladder_on) is idle inverted by a 32/8-fin inverter. Rbot is 2.5 units less 4.2 ohm, the footer's on-resistance at ss scaled back by rfactor. In code 00 both switches are off and two 250 kOhm resistors (scaled by rfactor) from VDD and VSS hold tap_mid, and with it the whole idle ladder, near VDD/2. Every nmos of the pass gates then has its gate at 0 V and both terminals at 0.25 V or more, and every pmos has its gate at VDD above both terminals.

While a level is selected the hold pair injects under 0.1 uA into tap_mid and moves no level by more than 0.03 mV (levels with and without the pair, 30 ns transients at tt, ss, ff and ss_cold). In code 00 the driver draws 1.41 uA at tt and 1.59 uA at ss, against 0.02 and 0.64 uA before.

## Cause
With the bottom of the ladder tied to VSS, every tap rested at 0 V in code 00. Each 64-fin nmos_rvt towards vc1 then sat at Vgs = 0 with vc1 on its drain and leaked 17 nA at ss and 125 C. The driver drew 46 to 57 nA from vc1 over the loop's window at ss, most of the 69 nA that set the 21 ps static phase offset (note "Settling run with a behavioural oscillator", section "Static phase offset at ss").

## Sizing
The footer's spread across corners moves the levels, because its on-resistance does not follow rfactor. Per fin, at 10 mV and full gate drive (operating points, schematic devices):

| Device | Leak at ss, 125 C, Vgs 0, Vds 0.33 V | On-resistance tt | ss | ff |
|---|---|---|---|---|
| nmos_lvt | 1.83 nA | 5.27 kOhm | 7.41 kOhm | 3.99 kOhm |
| nmos_rvt | 0.26 nA | 5.85 kOhm | 8.52 kOhm | 4.28 kOhm |
| nmos_sram | 0.024 nA | 6.75 kOhm | 10.23 kOhm | 4.72 kOhm |

The footer has its source at VSS and full gate drive, so nmos_sram costs little on-resistance and leaks least. From tt to ss its resistance rises 1.52 times against 1.2 for the resistors, so with Rbot trimmed at tt each ohm of footer raises the low level at ss by about 0.1 mV. At nfin=2048 (3.3 ohm at tt) the levels stay within 0.7 mV of their previous values. Rbot is trimmed at ss, so the bottom of the ladder is never more resistive than before at tt, ss or ff and no step settles slower. A 1024-fin footer trimmed at tt moved the ss levels by up to 0.74 mV and made the step from high to low at ss 45 ps slower.

The hold pair must outweigh the header, which leaks 0.45 uA at ss and 125 C with 0.33 V across it. With 1 MOhm resistors (and a 512-fin footer) the idle ladder rose to 0.54 V at ss and vc1 leaked 4.4 nA through the pmos pass gates, so the pair is 250 kOhm. Without the pair the idle ladder floats up to 0.61 V at ss, and in design runs of the leakage bench at 125 C (tt, and ss and ff with 0.8 passives) it reached 0.65 to 0.68 V and vc1 leaked 105 to 161 nA, more than before.

The header turns on one gate earlier than the footer. Until the footer conducts, the taps rise towards VDD (tap_hi to 0.58 V at tt). When the preset is applied again with vc1 already at the high level, vc1 moves up by 1.1 mV at tt, 0.9 mV at ss and 1.5 mV at ff and is back within 0.11 mV 19 ns later (against under 0.01 mV before). The 32-fin pmos of the inverter keeps that interval short. With a 1024-fin footer and a 4-fin inverter the move was 5.6 mV at tt and 7.5 mV at ff. Making the pass gates wait for the footer would remove the move but would delay the step from 0 V, so it was not done. At turn-off the pass gates open first and the header next. The footer holds the ladder at VSS until its gate falls, the fall couples the ladder down to -0.19 V, and the hold brings it back above 0.25 V within 6 ns. vc1 moves by -0.03 to -0.07 mV at the release (-0.02 to -0.08 mV before).

## Results
Schematic, ngspice. "Before" is the previous driver run in the same tree with the same benches.

Leakage drawn from the filter nodes in code 00, with vc1 and vctrl each swept over 0.25 to 0.50 V in 50 mV steps (`python3 benches/cp/preset_leak.py CORNER`, DC sweeps, no time points):

| Corner | Driver | From vc1, worst | From vc1 at 0.4 V | From vctrl, worst | Idle taps | Newton iterations | CPU s |
|---|---|---|---|---|---|---|---|
| ss, 125 C | before | 57.0 nA | 51.8 nA | 1.78 nA | 0.0003 to 0.0005 V | 338 | 0.10 |
| ss, 125 C | after | 1.46 nA | 0.18 nA | 0.046 nA | 0.389 V | 362 | 0.15 |
| tt, 25 C | before | 2.09 nA | 1.72 nA | 0.066 nA | 0.0000 V | 462 | 0.17 |
| tt, 25 C | after | 0.42 nA | 0.19 nA | 0.013 nA | 0.351 V | 693 | 0.22 |

The worst case after the change is vc1 at 0.5 V, where the pmos pass gates have only 0.165 V of reverse gate drive at ss. In the preset testbench with the pump disabled, vc1 in code 00 drifts by -0.003 mV/us at ss against -3.70 mV/us before, and by -0.008 against -12.98 mV/us at the ff, 125 C, 0.665 V, 0.8 passives crossing.

Levels 40 ns after each code change on the real filter (`benches/cp/preset.py`), and their distance from the settled level (the level at the end of each hold of 95 to 100 ns in the preset testbench):

| Corner | Driver | Low | Middle | High | Minus settled level (low, middle, high) | Points | Newton iterations | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | before | 0.24478 V | 0.34259 V | 0.44026 V | +0.03, -0.06, -0.29 mV | 1,268 | 3,241 | 1.1 |
| tt | after | 0.24437 V | 0.34227 V | 0.44003 V | +0.03, -0.06, -0.29 mV | 1,278 | 3,519 | 1.9 |
| ss | before | 0.22755 V | 0.31704 V | 0.40497 V | +0.62, -0.66, -3.50 mV | 1,269 | 3,230 | 1.9 |
| ss | after | 0.22754 V | 0.31705 V | 0.40499 V | +0.62, -0.66, -3.49 mV | 1,276 | 3,389 | 1.8 |
| ff | before | 0.25965 V | 0.36351 V | 0.46737 V | 0.00, 0.00, 0.00 mV | 1,269 | 3,347 | 1.2 |
| ff | after | 0.25902 V | 0.36302 V | 0.46702 V | 0.00, 0.00, 0.00 mV | 1,280 | 3,497 | 1.8 |

The largest move of a level is -0.63 mV (low level at ff). The model bench at ff (`signoff sim signoff/revel_duty.toml model --corner ff`) read 0.259, 0.363 and 0.467 V through the same script, 80.7 CPU s in all.

Time to come within 5 mV of each level in the preset testbench (`benches/cp/preset_tb.sp`, through the preset block of `benches/crossings/run.py` with each corner's header):

| Corner | Driver | 0 to high | High to low | Low to middle | Points | Newton iterations | CPU s |
|---|---|---|---|---|---|---|---|
| tt | before | 24.144 ns | 17.400 ns | 15.835 ns | 5,049 | 10,297 | 9.2 |
| tt | after | 24.116 ns | 17.365 ns | 15.806 ns | 5,059 | 10,367 | 12.0 |
| ss | before | 36.807 ns | 25.959 ns | 23.265 ns | 5,046 | 10,280 | 8.9 |
| ss | after | 36.779 ns | 25.943 ns | 23.241 ns | 5,054 | 10,318 | 10.1 |
| ff | before | 14.294 ns | 10.574 ns | 9.667 ns | 5,050 | 10,371 | 10.4 |
| ff | after | 14.277 ns | 10.546 ns | 9.644 ns | 5,060 | 10,421 | 9.3 |
| ss, -40 C, 0.665 V, passives 1.2 | before | 43.340 ns | 30.180 ns | 32.721 ns | 5,049 | 10,288 | 11.5 |
| ss, -40 C, 0.665 V, passives 1.2 | after | 43.329 ns | 30.090 ns | 32.621 ns | 5,057 | 10,328 | 14.4 |

The slow, cold crossing still misses its 40 ns (`python3 benches/crossings/run.py --crossing ss_cold --block preset`: 43.3 ns, 5,057 points, 10,328 iterations, 14.5 CPU s). At ss with fast passives (125 C, 0.8) the three steps took 13 to 31 ps longer (20.920, 13.946 and 12.559 ns), because Rbot is trimmed for the slow passives of the ss corner and the levels there sit 0.6 to 0.9 mV higher. Every other crossing of the preset block settled faster than before.

Reference spur bench at N = 13 (`signoff sim signoff/revel_duty.toml spur --corner CORNER`):

| Corner | Driver | Charge in phase | Static phase offset | Ripple at fref | Spur | Points | Newton iterations | CPU s |
|---|---|---|---|---|---|---|---|---|
| ss | before | -0.284 fC | 21.19 ps | 163 uV | -55.6 dBc | 6,040 | 19,470 | 15.5 |
| ss | after | -0.072 fC | 5.41 ps | 5.9 uV | -84.4 dBc | 6,040 | 19,710 | 21.2 |
| tt | before | -0.112 fC | 7.17 ps | 6.2 uV | -82.0 dBc | 4,542 | 14,116 | 13.3 |
| tt | after | -0.106 fC | 6.79 ps | 2.4 uV | -90.4 dBc | 4,542 | 14,160 | 14.7 |

At ss the filter now loses about 18 nA, which leaves 5.4 ps of static phase offset inside the 20 ps lock window. The two "after" runs ran side by side.

The settling run at ss (`signoff sim benches/long/revel_duty_long.toml loop_settle --corner ss`, N = 13, band 6, code 11), which never locked before, locked at 485.75 ns and ended at 527.7 ns with 14.7 ps of phase error, the worst of the last ten cycles 19.3 ps (188,560 points, 415,390 iterations, 982.6 CPU s). The error was still falling towards the static offset when the run ended. The whole loop, the settling run at tt and ff and the mismatch spur run have not been run with the new driver.

## Time step too small in the preset benches
Both preset benches stopped with "Timestep too small" after the change, at a code step and at a node of the decode or of the input inverters:

- `benches/cp/preset.py` at ff stopped at 81.0 ns (low to middle) inside the kit input inverter. The previous driver with Rbot changed by 0.01 ohm stopped at the same point, so the failure follows any small change of the deck. A relative tolerance of 1e-4 ran every variant tried (six drivers at tt, ss, ff, ss_cold and ff_hot_low) and left the levels of the previous driver at ff unchanged to 1 uV. A 20 ps largest step also ran, with about five times the points.
- `benches/cp/preset_tb.sp` stopped at the first code step at -40 C (ff, ss_cold), naming vbn, and without the pump and bias naming pre0b. A deck of the decode logic alone failed the same way. A relative tolerance of 1e-4 made the operating point fail at -40 C even for the previous driver, and none of KLU, gear, xmu=0.45, itl4=100, cshunt, slower code edges or a 1 GOhm shunt on each stack node ran every variant. A truncation tolerance of 3 ran the previous and the present driver at all seven corners and crossings. A variant with a four times larger idle gate still failed at three of them, so the hazard remains for future edits.
