# Charge pump up/down matching

## What failed
The first pump copied the code current through plain 1:1 mirrors into the up source and the down sink. At code 15 and tt the up current was 59.5 uA against 71.0 uA for the down current at vctrl 0.50 V, and 69.9 against 63.6 uA at 0.20 V (up to 17.6 % apart, against the 5 % required).

## Cause
Both output devices are l=60n FinFETs whose current rises by about 10 % as their drain-source voltage goes from 0.2 V to 0.5 V. A longer channel did not help on these models (l=200n and l=300n gave the same slope at equal current). Across the control window one side gains what the other loses, so the errors add.

## Fix
A quarter-size replica of the up source, the closed switches and the down sink sits beside the pump. An nmos_slvt differential pair compares the replica node with vctrl and drives the gate of the up source and its replica (vpa), so the up current equals the down current at whatever voltage vctrl has. The slvt input pair and the slvt up source keep the amplifier inside its common-mode and output range from 0.2 V to vdd - 0.2 V. A 0.5 pF capacitor from vpa to VDD sets the dominant pole of this loop.

After the fix, benches/cp/cp_dc_tb.sp gives at most 0.2 % between up and down at tt and ff for every code, and 1.4 % at ss (code 15, vctrl 0.465 V).

The replica has since grown to full size and every current device is a row of unit instances, as the note on matching under device mismatch describes. With that pump, benches/cp/currents.py gives at most 0.66% between up and down for codes 1 to 15 at tt, ss and ff.
