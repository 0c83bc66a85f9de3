* Stand-in for the bias cell in design runs of the loop bench: ideal unit currents into the mirror references
.subckt bias vbn vbp VDD VSS
iunitn VDD vbn 5u
nrefn vbn vbn VSS VSS nmos_lvt l=60n nfin=4
iunitp vbp VSS 5u
nrefp vbp vbp VDD VDD pmos_lvt l=60n nfin=4
.ends bias
