# Whole loop: time step too small above a 2 ps step

The first transistor loop at tt (bias, PFD, pump, filter, V-to-I, ring and divider on transistors,
corrector and preset driver as stand-ins) stopped within the first 20 ns with "Timestep too small",
naming a node of a kit inverter in the reference chain, then the bias node vbn, depending on the
run. ngspice still exited with code 0 and printed the echo after `run`.

Cause: Newton fails on the step after an ordinary-looking point, and every smaller retry fails
too, which points at the BSIM-CMG devices (OSDI) rather than at step control. Trap and Gear,
`itl4=60`, `trtol`, `gmin`, `cshunt`, `rshunt`, `bypass=0` and a source resistor on the
reference all failed the same way. A maximum step of 4 ps or less ran; 5 ps failed within 2 ns
on a reduced deck (bias stand-in, V-to-I and ring with an unloaded tap).

Fix: the loop bench limits the step to 2 ps and starts from `uic` (the operating point of the whole
loop did not converge). The bench reads the log for the error and checks that the data reach the
stop time, so a run that stops early is never read as a result.
