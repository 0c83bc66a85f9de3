* revel-duty PLL core: every analog block, with the logic's control bits as ports

.subckt pll_core refclk band0 band1 band2 cp0 cp1 cp2 cp3 sel0 sel1 sel2
+ trim0 trim1 trim2 trim3 trim4 trim_half dcc_swap cp_en pre0 pre1 verr_preset dcc_en dcc_cal cmp_clk
+ fbclk count_clk cmp_out clkout VDD VSS

* BIAS
xbias vbn vbp VDD VSS bias

* PHASE DETECTOR, PUMP AND FILTER
xpfd refclk fbclk up upb dn dnb VDD VSS pfd
xcp up upb dn dnb cp0 cp1 cp2 cp3 cp_en vbn vbp vctrl VDD VSS cp
xfilter vctrl vc1 VSS loop_filter
xpreset pre0 pre1 vctrl vc1 VDD VSS vctrl_preset

* OSCILLATOR
xvi vctrl vbn vpr vnr VDD VSS vi
xring vpr vnr band0 band1 band2 tap VDD VSS ring

* FEEDBACK DIVIDER
xdiv tap sel0 sel1 sel2 fbclk VDD VSS divider

* DUTY-CYCLE CORRECTOR
xdcc tap dcc_en dcc_cal dcc_swap verr_preset cmp_clk trim0 trim1 trim2 trim3 trim4 trim_half vbn vbp
+ clkout count_clk cmp_out VDD VSS dcc

* WIRE LOAD OF THE CORE NETS
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_vbn vbn 0 {cwire}
cw_vbp vbp 0 {cwire}
cw_vctrl vctrl 0 {cwire}
cw_vc1 vc1 0 {cwire}
cw_vpr vpr 0 {cwire}
cw_vnr vnr 0 {cwire}
cw_tap tap 0 {cwire}
cw_fbclk fbclk 0 {cwire}
cw_count count_clk 0 {cwire}
cw_clkout clkout 0 {cwire}
cw_refclk refclk 0 {cwire}
cw_cmp_out cmp_out 0 {cwire}
.ends pll_core
