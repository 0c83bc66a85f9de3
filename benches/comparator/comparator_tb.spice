dcc_comparator testbench: decisions on +-2 mV at one common-mode level

.param cm=0.35 dv=2m
.param hi={cm+dv/2} lo={cm-dv/2}
.param exchange=0

.include header.spice
.include dcc_comparator.spice

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0

* CLOCK DRIVER
* 250 MHz, rising edges at 1, 5, 9, 13, 17 and 21 ns
Vclk clkin 0 pulse({vdd} 0 1n 20p 20p 2n 4n)
Ndrvp clk clkin VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Ndrvn clk clkin VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cclk clk 0 {cwire}

* INPUTS
* differential sign per cycle: + - - + + -, changed while clk is low
Vinp inp_src 0 pwl(0 {hi} 3n {hi} 3.05n {lo} 11n {lo} 11.05n {hi} 19n {hi} 19.05n {lo} 24n {lo})
Vinn inn_src 0 pwl(0 {lo} 3n {lo} 3.05n {hi} 11n {hi} 11.05n {lo} 19n {lo} 19.05n {hi} 24n {hi})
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
.tran 1p 24n 0 1p uic

.control
run
rusage all
wrdata comparator_wave.txt v(clk) v(out) v(inp) v(inn) v(xcmp.outp) v(xcmp.outn)
quit
.endc

.end
