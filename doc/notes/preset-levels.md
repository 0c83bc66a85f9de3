# Control-voltage preset levels and settling

## What failed
The first driver passed the low level through nmos switches and the high level through pmos switches, from a 2.5:1:1:2.5 ladder of 200 ohm units gated at both ends. At tt the high level settled to 0.41 V instead of 0.45 V and took 81 ns to come within 5 mV. Once both ends of the ladder opened in code 00, every tap floated.

## Cause
A single pmos passing 0.45 V has only 0.45 V of gate drive, so its resistance rose as vc1 approached the tap. The two ladder switches dropped about 100 mV between them at 0.45 mA, which pulled all three levels down.

## Fix
All three levels now pass through transmission gates (nmos_rvt and pmos_rvt, nfin=64 towards vc1 and nfin=2 towards vctrl). The ladder units are 140 ohm, its top is switched by a pmos_lvt (nfin=96) and its bottom by an nmos_sram footer, and the top resistor is 2.1 units so the levels stay near 0.25, 0.35 and 0.45 V. When the driver is off a 250 kOhm pair holds the ladder near VDD/2, so no tap floats and every pass gate is reverse biased (note "Preset driver leakage in code 00").

From 0 V the filter reaches the high level within 5 mV in 24 ns at tt and 37 ns at ss (125 C, 0.665 V), the largest possible step. From 0 V to mid-rail it takes 16 ns at tt and 23 ns at ss. The ladder draws 0.72 mA at tt while a level is selected.

In code 00 the driver draws at most 0.42 nA from vc1 at tt and 1.46 nA at ss and 125 C over 0.25 to 0.5 V, and in the preset testbench vc1 drifts by -0.003 mV/us at ss and -0.011 mV/us at tt.

## Preset levels for the model
`benches/cp/preset.py` drives the three codes through kit inverters into the driver and the filter, 40 ns each, high level first from 0 V. At ff the step from the low to the middle level stopped with a time step too small, at the input inverter's output or vbn, until every node got a 1 TOhm shunt (`.option rshunt=1e12`), and with the disabled pump in the run only a 20 ps largest step got through, at 40 CPU seconds. The pump is therefore left out of this run, since its off-state leak (under 11 nA) is nothing against the ladder's 0.7 mA. The failure came back with the footer, so the run also uses a relative tolerance of 1e-4 (note "Preset driver leakage in code 00", section "Time step too small in the preset benches"). The run takes about 2 CPU seconds a corner.

| Corner | Low | Middle | High |
|---|---|---|---|
| tt | 0.244 V | 0.342 V | 0.440 V |
| ss | 0.228 V | 0.317 V | 0.405 V |
| ff | 0.259 V | 0.363 V | 0.467 V |
