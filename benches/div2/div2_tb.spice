div2 testbench: output frequency, duty and edge skew

.param fclk=3.25g
.param tclk={1/fclk}
.param tstart={12*tclk}

.include header.spice
.include div2.spice

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0

* CLOCK DRIVER
Vclk clkin 0 pulse(0 {vdd} 0 20p 20p {tclk/2-20p} {tclk})
Ndrvp clk clkin VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Ndrvn clk clkin VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cclk clk 0 {cwire}

* DIVIDER AND LOADS
Xdiv clk q qb VDD VSS div2
Nqp qload q VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nqn qload q VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nqbp qbload qb VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nqbn qbload qb VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cq q 0 {cwire}
Cqb qb 0 {cwire}
Cql qload 0 {cwire}
Cqbl qbload 0 {cwire}

.option method=trap
.tran 0.5p {40*tclk} 0 1p uic

* MEASUREMENTS
* duty and skew come from the crossings in div2_wave.txt
.meas tran tq1 when v(q)={vdd/2} rise=1 td={tstart}
.meas tran tq9 when v(q)={vdd/2} rise=9 td={tstart}
.meas tran period param='(tq9-tq1)/8'
.meas tran fout param='1/period'
.meas tran ratio param='period/tclk'
.meas tran q_rise trig v(q) val={0.1*vdd} rise=1 td={tstart} targ v(q) val={0.9*vdd} rise=1 td={tstart}
.meas tran q_fall trig v(q) val={0.9*vdd} fall=1 td={tstart} targ v(q) val={0.1*vdd} fall=1 td={tstart}
.meas tran clk_rise trig v(clk) val={0.1*vdd} rise=1 td={tstart} targ v(clk) val={0.9*vdd} rise=1 td={tstart}
.meas tran idd avg i(Vdd) from={tstart} to={tstart+16*tclk}

.control
run
rusage all
wrdata div2_wave.txt v(clk) v(q) v(qb)
quit
.endc

.end
