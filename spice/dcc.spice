* revel-duty duty-cycle corrector

.subckt dcc clkin en cal swap verr_preset cmp_clk trim0 trim1 trim2 trim3 trim4 trim_half vbn vbp
+ clkout count_clk cmp_out VDD VSS

* HALF-RATE CLOCK
xdiv clkin count_clk trim_clk VDD VSS div2

* DUTY ALTER AND CLOCK PATH
xalter clkin verr altered VDD VSS dcc_alter
xmux altered trim_clk cal buffer_in cal_b VDD VSS dcc_mux
xbuffer buffer_in clkout clkout_n VDD VSS clk_buffer

* AVERAGE-VALUE DETECTORS
xdetector clkout clkout_n swap trim0 trim1 trim2 trim3 trim4 trim_half vbn detect_a detect_b VDD VSS dcc_detector

* ERROR AMPLIFIER
* Detector B feeds the mirror side. A high output duty then raises verr, which shortens it.
xota detect_b detect_a en cal cal_b verr_preset cmp_clk vbp verr stage1 mirror VDD VSS dcc_ota

* TRIM COMPARATOR
* Its inputs are exchanged while swap is high, so its offset enters the two passes with opposite signs.
xcomparator cmp_clk swap stage1 mirror cmp_out VDD VSS dcc_comparator

* WIRE LOAD OF THE CORRECTOR NETS
cw_trim_clk trim_clk 0 {cwire}
cw_verr verr 0 {cwire}
cw_altered altered 0 {cwire}
cw_buffer_in buffer_in 0 {cwire}
cw_cal_b cal_b 0 {cwire}
cw_clkout_n clkout_n 0 {cwire}
cw_detect_a detect_a 0 {cwire}
cw_detect_b detect_b 0 {cwire}
cw_stage1 stage1 0 {cwire}
cw_mirror mirror 0 {cwire}
.ends dcc
