* Stand-in for the bias cell in design runs of the loop bench: ideal unit currents into the mirror references
.subckt bias vbn vbp VDD VSS
iunitn VDD vbn 5u
nrefn vbn vbn VSS VSS nmos_lvt l=60n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
iunitp vbp VSS 5u
nrefp vbp vbp VDD VDD pmos_lvt l=60n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
.ends bias
