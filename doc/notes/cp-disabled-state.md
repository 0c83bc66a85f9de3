# Charge pump with enable low

## Floating nodes stopped the preset transient
The preset testbench, with the pump disabled as a load, aborted with "timestep too small" inside the edges of the preset code, naming vbn, a DAC leg or the supply branch as the trouble node. Removing the pump from the testbench, or damping the trapezoidal rule (xmu=0.4), made it run, so the pump was the cause.

With enable low the first replica loop had its amplifier tail switched off and both replica devices off, so the replica node, its two switch nodes and the amplifier tail were held by nothing but leakage. The trapezoidal rule could not converge on them once vctrl moved.

The tail switch was removed, so the amplifier always draws its 5 uA, and a small pmos parks the replica node at VDD when the pump is disabled. The amplifier then drives vpa to VDD itself, helped by the pull-up on vpa. No node of the pump floats in either state, and the preset testbench runs with plain trap at tt, ss and ff.

## Source leakage at 125 C
The up source is pmos_slvt with 64 fins. With enable low and up held on, 565 nA flowed into vctrl at ss and 125 C. A pmos_rvt switch (nfin=48, gate enb) now sits between VDD and the up source, with a quarter-size copy in the replica. The same case gives 31 nA at ss and 1.4 nA at tt. The switch drop costs some headroom, so the worst up/down difference at ss (code 15, vctrl 0.465 V) went from 1.2 % to 2.3 %.
