# Charge pump with enable low

## Floating nodes stopped the preset transient
The preset testbench, with the pump disabled as a load, aborted with "timestep too small" inside the edges of the preset code, naming vbn, a DAC leg or the supply branch as the trouble node. Removing the pump from the testbench, or damping the trapezoidal rule (xmu=0.4), made it run, so the pump was the cause.

With enable low the first replica loop had its amplifier tail switched off and both replica devices off, so the replica node, its two switch nodes and the amplifier tail were held by nothing but leakage. The trapezoidal rule could not converge on them once vctrl moved.

The tail switch was removed, so the amplifier always draws its 5 uA. The pump now keeps its bias chain and replica loop running while disabled and cuts only the output branches, with keepers on the two nodes between its supply switches and the output devices (note "Charge pump wake after cp_en"). No node of the pump floats in either state, and the preset testbench runs with plain trap at tt, ss and ff.

## Source leakage at 125 C
The up source is pmos_slvt. With enable low and up held on, 565 nA flowed into vctrl at ss and 125 C before it had a switch. A switch between VDD and the up source (now pmos_sram, 20 fins, gate enb) cuts it, with a copy that is always on in the replica. With the pump disabled at code 15 and vctrl from 0.25 to 0.5 V, 5.5 nA flows into vctrl at ss and 125 C with up held on and 5.3 nA flows out of it with dn held on (note "Charge pump wake after cp_en").
