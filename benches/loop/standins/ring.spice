* Stand-in for the ring in design runs of the loop bench: a phase integrator with a linear gain
.param ring_f0=3.1e9 ring_v0=0.35 ring_kvco=3e9
.subckt ring vpr vnr band0 band1 band2 out VDD VSS
bfreq 0 cycles i={ring_f0 + ring_kvco*(v(vpr,VSS)-ring_v0)}
ccycles cycles 0 1
.ic v(cycles)=0
bout out VSS v={vdd/2*(1+tanh(8*sin(2*pi*v(cycles))))}
.ends ring
