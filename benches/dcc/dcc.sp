* revel-duty corrector: trim by rtl/dcc_trim.sv in d_cosim, then input duty steps after a verr preset
*
* benches/dcc/dcc.py fills the four placeholders (HEADER, NETLIST, ROOT and DCC, each between at signs)
* and the .param lines marked "filled", runs the deck once in its run folder and reads corrector.dat.
* The filled copy stays there as corrector.sp, and `ngspice -b corrector.sp` in that folder runs it
* again by hand (the folder holds .spiceinit with the BSIM-CMG osdi line, the corner header, the cell
* netlist and the compiled trim module). To start from this file instead, put the paths of a corner
* header and cell netlist that signoff wrote and of the project's root in the three .include lines, the
* corrector's instance (xdcc, the port names of .subckt dcc in spice/dcc.spice, then dcc) in place of
* the DCC placeholder, compile the trim module beside it with
*   iverilog -g2012 -DVERR_PRESET_CYCLES=N -o trim_cosim rtl/revel_pkg.sv rtl/dcc_trim.sv
*   benches/dcc/trim_cosim.sv
* (N as rtl/revel_pkg.sv sets VERR_PRESET_CYCLES, and -DTRIM_HALF when the module has a trim_half
* output) and run `ngspice -b dcc.sp`.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dcc.spice

* RUN (filled)
.param f_out = 3.25e9
.param max_step = 4p
.param stop = 400n
.param clock_start = 0.5n
.param en_off = 90n
.param trim_start = 106n
.param preset_on = 0.5n
.param preset_off = 24.5n

* INPUT PHASES (filled)
* Each phase is a whole number of input cycles at its own duty. The trim runs at the duty of the
* first phase after it, so the two share one source.
.param untrimmed_duty = 50 untrimmed_cycles = 325
.param run0_duty = 35 run0_cycles = 949
.param run1_duty = 50 run1_cycles = 195
.param run2_duty = 65 run2_cycles = 163

.param period = {1 / f_out}
.param edge = 20p
.param run0_at = {clock_start + untrimmed_cycles * period}
.param run1_at = {run0_at + run0_cycles * period}
.param run2_at = {run1_at + run1_cycles * period}

* SUPPLY
* The operating point of the corrector does not converge, so the run ramps the supply from uic.
vsupply VDD 0 pwl(0 0 1n {vdd})
vground VSS 0 0
xbias vbn vbp VDD VSS bias
cw_vbn vbn 0 {cwire}
cw_vbp vbp 0 {cwire}

* INPUT CLOCK THROUGH KIT INVERTERS
* One pulse source for each phase, in series. A source is at 0 V outside its own cycles.
vuntrimmed source untrimmed_top pulse(0 {vdd} {clock_start} {edge} {edge}
+ {untrimmed_duty / 100 * period - edge} {period} {untrimmed_cycles})
vrun0 untrimmed_top run0_top pulse(0 {vdd} {run0_at} {edge} {edge} {run0_duty / 100 * period - edge}
+ {period} {run0_cycles})
vrun1 run0_top run1_top pulse(0 {vdd} {run1_at} {edge} {edge} {run1_duty / 100 * period - edge}
+ {period} {run1_cycles})
vrun2 run1_top 0 pulse(0 {vdd} {run2_at} {edge} {edge} {run2_duty / 100 * period - edge} {period}
+ {run2_cycles})
xsourcea VSS VDD source source_b INVx2_ASAP7_75t_R
xsourceb VSS VDD source_b clkin INVx4_ASAP7_75t_R
cw_source_b source_b 0 {cwire}
cw_clkin clkin 0 {cwire}

* REFERENCE THROUGH KIT INVERTERS
vref refsrc 0 pulse(0 {vdd} 2n {edge} {edge} {2n - edge} 4n)
xrefa VSS VDD refsrc refb INVx2_ASAP7_75t_R
xrefb VSS VDD refb refclk INVx2_ASAP7_75t_R
cw_refb refb 0 {cwire}
cw_refclk refclk 0 {cwire}

* BENCH REQUESTS
* The bench enables the corrector for the untrimmed phase and drops en at en_off. The wrapper
* registers the trim request on the refclk edge one cycle before trim_start and raises en there, as
* the sequencer raises dcc_en, and the trim module samples start at trim_start. The bench's own verr
* preset starts the untrimmed phase, and the wrapper presets verr while en is low and after the trim.
vrst rst_n 0 pwl(0 0 5n 0 5.02n {vdd})
vstart start 0 pwl(0 0 {trim_start - 6n} 0 {trim_start - 5.98n} {vdd} {trim_start - 2n} {vdd}
+ {trim_start - 1.98n} 0)
vpreset_request preset_request 0 pwl(0 0 {preset_on} 0 {preset_on + 20p} {vdd} {preset_off} {vdd}
+ {preset_off + 20p} 0)
ven_request en_request 0 pwl(0 {vdd} {en_off} {vdd} {en_off + 20p} 0)

* TRIM MODULE IN ICARUS
* The wrapper drives every control bit inverted, and one kit inverter for each bit restores it at the
* corrector's input (design review DR-32).
abridge_in [refclk rst_n start cmp_out preset_request en_request] [d_refclk d_rst_n d_start d_cmp_out
+ d_preset d_en] bridge_in
atrim [d_refclk d_rst_n d_start d_cmp_out d_preset d_en] [d_cmp_clk_b d_cal_b d_swap_b d_trim0_b
+ d_trim1_b d_trim2_b d_trim3_b d_trim4_b d_trim_half_b d_verr_preset_b d_en_b d_busy d_done d_fail
+ d_first3 d_first2 d_first1 d_first0] trim_module
abridge_out [d_cmp_clk_b d_cal_b d_swap_b d_trim0_b d_trim1_b d_trim2_b d_trim3_b d_trim4_b
+ d_trim_half_b d_verr_preset_b d_en_b d_busy d_done d_fail d_first3 d_first2 d_first1 d_first0]
+ [cmp_clk_b cal_b swap_b trim0_b trim1_b trim2_b trim3_b trim4_b trim_half_b verr_preset_b en_b busy
+ done fail first3 first2 first1 first0] bridge_out
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.model trim_module d_cosim simulation="ivlng" sim_args=["trim_cosim"]

* CONTROL BITS THROUGH KIT INVERTERS
xcmp_clk VSS VDD cmp_clk_b cmp_clk INVx2_ASAP7_75t_R
xcal VSS VDD cal_b cal INVx2_ASAP7_75t_R
xswap VSS VDD swap_b swap INVx2_ASAP7_75t_R
xtrim0 VSS VDD trim0_b trim0 INVx2_ASAP7_75t_R
xtrim1 VSS VDD trim1_b trim1 INVx2_ASAP7_75t_R
xtrim2 VSS VDD trim2_b trim2 INVx2_ASAP7_75t_R
xtrim3 VSS VDD trim3_b trim3 INVx2_ASAP7_75t_R
xtrim4 VSS VDD trim4_b trim4 INVx2_ASAP7_75t_R
xtrim_half VSS VDD trim_half_b trim_half INVx2_ASAP7_75t_R
xverr_preset VSS VDD verr_preset_b verr_preset INVx2_ASAP7_75t_R
xen VSS VDD en_b en INVx2_ASAP7_75t_R
cw_cmp_clk cmp_clk 0 {cwire}
cw_cal cal 0 {cwire}
cw_swap swap 0 {cwire}
cw_trim0 trim0 0 {cwire}
cw_trim1 trim1 0 {cwire}
cw_trim2 trim2 0 {cwire}
cw_trim3 trim3 0 {cwire}
cw_trim4 trim4 0 {cwire}
cw_trim_half trim_half 0 {cwire}
cw_verr_preset verr_preset 0 {cwire}
cw_en en 0 {cwire}

* CORRECTOR, PHY CLOCK-TREE LOAD AND LOGIC INPUTS
@DCC@
cload clkout 0 40f
xcount VSS VDD count_clk count_load INVx2_ASAP7_75t_R
cw_count count_clk 0 {cwire}
cw_count_load count_load 0 {cwire}
cw_cmp cmp_out 0 {cwire}

.option method=trap
.save v(clkin) v(clkout) v(xdcc.verr) v(xdcc.detect_a) v(xdcc.detect_b) v(xdcc.stage1) v(xdcc.mirror)
+ v(cal) v(swap) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim_half) v(verr_preset) v(en)
+ v(cmp_clk) v(cmp_out) v(busy) v(done) v(fail) v(first0) v(first1) v(first2) v(first3) i(vsupply)
.tran 1p {stop} 0 {max_step} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata corrector.dat v(clkin) v(clkout) v(xdcc.verr) v(xdcc.detect_a) v(xdcc.detect_b) v(xdcc.stage1)
+ v(xdcc.mirror) v(cal) v(swap) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim_half) v(verr_preset)
+ v(en) v(cmp_clk) v(cmp_out) v(busy) v(done) v(fail) v(first0) v(first1) v(first2) v(first3)
+ i(vsupply)
rusage all
echo run completed
.endc
.end
