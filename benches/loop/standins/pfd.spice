* Stand-in for the PFD in design runs of the loop bench: XSPICE flip-flops with a 40 ps reset
.subckt pfd ref fb up upb dn dnb VDD VSS
aadc [ref fb] [dref dfb] pfd_adc
aone one pfd_one
aup one dref nul rst qup qupb pfd_dff
adn one dfb nul rst qdn qdnb pfd_dff
aand [qup qdn] rst pfd_and
azero nul pfd_zero
adac [qup qupb qdn qdnb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.model pfd_dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay=40e-12 fall_delay=40e-12)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
.ends pfd
