* programmable divider, N = 8 + 4*sel2 + 2*sel1 + sel0

.subckt divider fin sel0 sel1 sel2 fbclk VDD VSS

* 2/3 CHAIN
* cell 1 runs on the ring output, the last cell sees a permanent modin
Xcell1 fin mod2 sel0 clk2 mod1 VDD VSS div23
Xcell2 clk2 mod3 sel1 clk3 mod2 VDD VSS div23
Xcell3 clk3 VDD sel2 spare mod3 VDD VSS div23

* OUTPUT BUFFER
* mod1 is high for one input cycle per output cycle and its rising edge is retimed by fin
Nbufp1 fbn mod1 VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nbufn1 fbn mod1 VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nbufp2 fbclk fbn VDD VDD pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
Nbufn2 fbclk fbn VSS VSS nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08

* WIRE LOAD
Cwire1 mod1 0 {cwire}
Cwire2 mod2 0 {cwire}
Cwire3 mod3 0 {cwire}
Cwire4 clk2 0 {cwire}
Cwire5 clk3 0 {cwire}
Cwire6 spare 0 {cwire}
Cwire7 fbn 0 {cwire}

.ends divider
