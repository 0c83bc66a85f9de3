* Stand-in for the feedback divider in design runs of the loop bench: XSPICE divide by nratio
.subckt divider fin sel0 sel1 sel2 fbclk VDD VSS
aadc [fin] [dfin] div_adc
adiv dfin dout div_n
adac [dout] [fbclk] div_dac
.model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model div_n d_fdiv(div_factor={nratio} high_cycles={floor(nratio/2)} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends divider
