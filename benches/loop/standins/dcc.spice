* Stand-in for the corrector in design runs of the loop bench: a plain buffer with no correction
.subckt dcc clkin en cal swap verr_preset cmp_clk trim0 trim1 trim2 trim3 trim4 trim_half vbn vbp
+ clkout count_clk cmp_out VDD VSS
bbuf clkout VSS v={vdd/2*(1+tanh(30*(v(clkin)-vdd/2)))}
rcount count_clk VSS 1k
rcmp cmp_out VSS 1k
.ends dcc
