dcc_comparator testbench: trip point against an ascending staircase of differential input

.param cm=0.25 exchange=0

.include header.spice
.include dcc_comparator.spice

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0

* CLOCK DRIVER
* 500 MHz, rising edges at 1 ns and every 2 ns after
Vclk clkin 0 pulse({vdd} 0 1n 20p 20p 1n 2n)
Ndrvp clk clkin VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Ndrvn clk clkin VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cclk clk 0 {cwire}

* INPUTS
* one step a cycle, changed while clk is low
Vinp inp_src 0 pwl(STAIRCASE_P)
Vinn inn_src 0 pwl(STAIRCASE_N)
* source impedance of the amplifier output and of the mirror gate
Rinp inp_src inp 20k
Rinn inn_src inn 20k
Cinp inp 0 2f
Cinn inn 0 2f

* COMPARATOR AND LOAD
Vswap swap 0 {exchange*vdd}
Xcmp clk swap inp inn out VDD VSS dcc_comparator
Nldp outload out VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nldn outload out VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cout out 0 {cwire}

.option method=trap
.tran 1p STOP_TIME 0 1p uic

.control
run
rusage all
wrdata offset_wave.txt v(clk) v(out)
quit
.endc

.end
