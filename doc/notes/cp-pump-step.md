# Pump step and reference current

## What failed
The first pump took its unit current of 5 uA from the constant-gm bias. With the ring's measured gain (4.1 to 6.1 GHz/V at 3.25 GHz) a 9 MHz loop needs 15 to 17 uA, so the cp_code table could only choose codes 3 and 4, which are 33% apart in loop gain. A constant-gm current also follows mobility and the square of R, while the loop budget leaves Icp times R1 only x0.88 to x1.35 over the corners.

## Fix
The pump now makes its own reference current of VDD/(4 Rset). Two ideal resistors divide the supply to VDD/4, an amplifier holds the top of Rset (29.2 kOhm, scaled by rfactor like R1) at that level through an nmos_slvt pass device, and the pass device's drain current flows into four unit pmos diodes. Each leg unit copies a quarter of it, so the step is VDD/(16 Rset), 1.5 uA at 0.7 V. Icp times R1 then follows the supply alone, and the codes 8 to 15 span 12 to 22 uA. With the final ring (6.21 GHz/V at 3.25 GHz, tt, band 6) a 9 MHz loop at N = 13 needs about 14.8 uA, near code 10.

The amplifier first had an slvt input pair. Its tail sat only about 0.2 V above its 0.175 V input, which held its output below the 0.37 V that the pass gate needs, so the reference settled 54 mV low and the step came out at 1.06 uA. An lvt pair with a 10 uA tail from vbp lifts the tail to 0.50 V, and the reference now sits about 3 mV under VDD/4 at tt.

The first build of the new pump had code switches of 1, 1, 2 and 4 fins. In the slow and cold crossing (ss, 0.665 V, -40 C) the switch of leg 3 dropped 185 mV at code 15, which left the leg devices 0.14 V and cut the step at code 15 to x0.84 of tt. The switches now have 2, 4, 8 and 16 fins, and the same point gives x0.92. The extra off-state leakage at ss and 125 C moved the code 1 current by under 0.3%.

## Figures
Unit step at vctrl 0.35 V (code 15 current over 15) and that step times R1 (8 kOhm times rfactor), from `benches/cp/currents.py` design runs on the final schematic. The crossings change the named conditions of a corner.

| Case | Unit step | Step x R1 | Against tt |
|---|---|---|---|
| tt, 0.70 V, 25 C | 1.465 uA | 11.72 mV | 1.000 |
| ss, 0.665 V, 125 C | 1.192 uA | 11.45 mV | 0.977 |
| ff, 0.735 V, -40 C | 1.939 uA | 12.41 mV | 1.059 |
| ss at -40 C | 1.128 uA | 10.83 mV | 0.924 |
| ff at 125 C and 0.665 V | 1.810 uA | 11.59 mV | 0.989 |
| ss with rfactor and cfactor 0.8 | 1.720 uA | 11.01 mV | 0.939 |
| ff with rfactor and cfactor 1.2 | 1.315 uA | 12.62 mV | 1.077 |

Up and down stay within 0.91% of each other over vctrl from 0.20 V to vdd - 0.20 V for codes 1 to 15 in every case above. The spur bench prints the same step and Icp times R1 at each corner.
