dcc alter range: clkout high time against a fixed verr, 50% input, at 2.0 and 3.25 GHz
.include header.spice
.include ROOT/build/netlist/dcc_alter.spice
.include ROOT/build/netlist/dcc_mux.spice
.include ROOT/build/netlist/clk_buffer.spice
.option method=trap
.param period=307.7p vset=0.4

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* INPUT CLOCK THROUGH KIT INVERTERS
vsrc src 0 pulse(0 {vdd} 0.2n 15p 15p {period/2-15p} {period})
Nsrc1 src_b src VDD VDD pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nsrc2 src_b src VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nsrc3 clkin src_b VDD VDD pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=2.754e-15 psej=2.62e-07 pdej=6.8e-08
Nsrc4 clkin src_b VSS VSS nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08

* ALTER, MUX AND BUFFER INTO THE LOAD
vverr verr 0 {vset}
xalter clkin verr altered VDD VSS dcc_alter
xmux altered VSS VSS buffer_in cal_b VDD VSS dcc_mux
xbuffer buffer_in clkout clkout_n VDD VSS clk_buffer
cload clkout 0 40f
cw1 altered 0 {cwire}
cw2 buffer_in 0 {cwire}
cw3 clkout_n 0 {cwire}

.control
foreach per 500p 307.7p
  alterparam period=$per
  foreach v 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60
    alterparam vset=$v
    reset
    tran 1p 4n 2n
    meas tran rise1 when v(clkout)=0.35 rise=1
    meas tran fall1 when v(clkout)=0.35 fall=1 from=rise1
    meas tran rise2 when v(clkout)=0.35 rise=2
    let high = (fall1 - rise1) * 1e12
    let per_ps = (rise2 - rise1) * 1e12
    echo "alter period_ps $&per_ps verr $v high_ps $&high"
  end
end
.endc
.end
