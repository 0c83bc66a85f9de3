* Stand-in for the V-to-I in design runs of the loop bench: passes vctrl to the oscillator stand-in
.subckt vi vctrl vbn vpr vnr VDD VSS
evpr vpr VSS vctrl VSS 1
rvnr vnr VSS 1k
.ends vi
