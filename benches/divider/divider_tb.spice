divider testbench: division ratio and output frequency

.param nratio=13 fclk=3.25g
.param code={nratio-8}
.param s2={floor(code/4)} s1={floor((code-4*s2)/2)} s0={code-4*s2-2*s1}
.param tclk={1/fclk}

.include header.spice
.include div23.spice
.include divider.spice

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsel0 sel0 0 {s0*vdd}
Vsel1 sel1 0 {s1*vdd}
Vsel2 sel2 0 {s2*vdd}

* CLOCK DRIVER
* pulse source through a kit inverter, as the ring output stage would drive it
Vclk clkin 0 pulse(0 {vdd} 0 20p 20p {tclk/2-20p} {tclk})
Ndrvp fin clkin VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Ndrvn fin clkin VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cfin fin 0 {cwire}

* DIVIDER AND LOAD
Xdiv fin sel0 sel1 sel2 fbclk VDD VSS divider
Nldp fbload fbclk VDD VDD pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nldn fbload fbclk VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cfb fbclk 0 {cwire}
Cld fbload 0 {cwire}

.option method=trap
.tran 0.5p {8*nratio*tclk + 1n} 0 1p uic

* MEASUREMENTS
* ratio over four output cycles, skipping the start-up edges of the uic start
.meas tran tfirst when v(fbclk)={vdd/2} rise=1 td={2*nratio*tclk}
.meas tran tfifth when v(fbclk)={vdd/2} rise=5 td={2*nratio*tclk}
.meas tran tout param='(tfifth-tfirst)/4'
.meas tran ratio param='tout/tclk'
.meas tran fout param='1/tout'
.meas tran edge_rise trig v(fin) val={0.1*vdd} td={20*tclk} rise=1 targ v(fin) val={0.9*vdd} td={20*tclk} rise=1
.meas tran edge_fall trig v(fin) val={0.9*vdd} td={20*tclk} fall=1 targ v(fin) val={0.1*vdd} td={20*tclk} fall=1
.meas tran fb_high trig v(fbclk) val={vdd/2} rise=3 targ v(fbclk) val={vdd/2} fall=3
.meas tran idd avg i(Vdd) from={2*nratio*tclk} to={7*nratio*tclk}

.end
