* Stand-in for the pump in design runs of the loop bench: ideal switched currents of 5 uA per code step
.subckt cp up upb dn dnb cp0 cp1 cp2 cp3 en vbn vbp vctrl VDD VSS
bpump VSS vctrl i={5u*(8*(v(cp3)>vdd/2)+4*(v(cp2)>vdd/2)+2*(v(cp1)>vdd/2)+(v(cp0)>vdd/2))*(v(en)>vdd/2)
+ *(0.5*(1+tanh(40*(v(up)-vdd/2))) - 0.5*(1+tanh(40*(v(dn)-vdd/2))))}
.ends cp
