* Bench-only stand-ins for the half-rate divider and the trim comparator, used until their own netlists exist

* TSPC TOGGLE
.subckt div2 clk q qb VDD VSS
Np1 n1 qb VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Np2 a clk n1 VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nn1 a qb VSS VSS nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Np3 b clk VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nn2 b a n2 VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nn3 n2 clk VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Np4 qb b VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nn4 qb clk n3 VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nn5 n3 b VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Np5 q qb VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nn6 q qb VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cw1 n1 0 {cwire}
Cw2 a 0 {cwire}
Cw3 b 0 {cwire}
Cw4 n2 0 {cwire}
Cw5 n3 0 {cwire}
.ends div2

* STRONGARM WITH NAND LATCH
.subckt dcc_comparator clk inp inn out VDD VSS
Ntail x clk VSS VSS nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
Nin1 d1 inp x VSS nmos_lvt l=40n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
Nin2 d2 inn x VSS nmos_lvt l=40n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
Nl1 outn outp d1 VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nl2 outp outn d2 VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nl3 outn outp VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nl4 outp outn VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nr1 outn clk VDD VDD pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nr2 outp clk VDD VDD pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nr3 d1 clk VDD VDD pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nr4 d2 clk VDD VDD pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
* latch, set by outn falling
Na1 out outn VDD VDD pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Na2 out outb VDD VDD pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Na3 out outn na VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Na4 na outb VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nb1 outb outp VDD VDD pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nb2 outb out VDD VDD pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nb3 outb outp nb VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nb4 nb out VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cw1 x 0 {cwire}
Cw2 d1 0 {cwire}
Cw3 d2 0 {cwire}
Cw4 outn 0 {cwire}
Cw5 outp 0 {cwire}
Cw6 outb 0 {cwire}
Cw7 na 0 {cwire}
Cw8 nb 0 {cwire}
.ends dcc_comparator
