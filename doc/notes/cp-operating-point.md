# Operating points of the pump's DC sweeps

## What failed
The DC bench sweeps vctrl once for every code and switch state. Each sweep's operating point fell back to gmin stepping, so the table took about 12,000 Newton iterations and 20 CPU seconds at tt. At ff (-40 C) two sweeps failed outright, with ngspice reporting trouble at vbn. At code 0 no current reaches the sink diode, the replica node is held only by leakage, and the operating point did not converge at any corner tried.

## Cause
At -40 C the off devices leak so little that the nodes between them have almost no conductance, and Newton's method could not settle the bias and the two amplifier loops from a cold start.

## Fix
A 1 TOhm shunt on every node (`.option rshunt=1e12`), which draws under a picoampere, lets every sweep at ff converge. Node sets for the two loops and sweeps that run from the top of the window down help the first point. Code 0 is not measured, because it turns the pump off and is never a table entry.

A deck with a pump copy for each code and state cost four times as much (82 CPU seconds at tt), so the bench keeps one pump and changes its sources with alter.
