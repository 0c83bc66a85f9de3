vctrl_preset: levels, settling of the filter capacitor and leakage when off
.include header.spice
.include cells.spice
.option method=trap
* At -40 C a code step stopped with a time step too small (reported at vbn) after small edits of
* the driver, such as the width of one inverter. The tighter truncation tolerance
* runs the present and the previous driver at every corner and crossing. reltol=1e-4 made the
* operating point fail there instead.
.option trtol=3

vsup VDD 0 {vdd}
vss VSS 0 0
xbias vbn vbp VDD VSS bias

* CODE SEQUENCE 00, 11, 01, 10, 00
vpre0 pre0 0 pwl(0 0 5n 0 5.05n {vdd} 200n {vdd} 200.05n 0)
vpre1 pre1 0 pwl(0 0 5n 0 5.05n {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0)

* DISABLED PUMP AND FILTER AS LOAD
vlow low 0 0
vhigh high 0 {vdd}
xcp low high low high high high high VSS low vbn vbp vctrl VDD VSS cp
xpre pre0 pre1 vctrl vc1 VDD VSS vctrl_preset
xlf vctrl vc1 VSS loop_filter
cw1 vctrl 0 {cwire}
cw2 vc1 0 {cwire}
.ic v(vctrl)=0 v(vc1)=0

.control
tran 20p 500n 0 100p
meas tran level_hi find v(vc1) at=99n
meas tran level_lo find v(vc1) at=199n
meas tran level_mid find v(vc1) at=299n
let hi_band = level_hi - 0.005
let lo_band = level_lo + 0.005
let mid_band = level_mid - 0.005
meas tran t_hi when v(vc1)=$&hi_band cross=last from=5n to=99n
meas tran t_lo when v(vc1)=$&lo_band cross=last from=100n to=199n
meas tran t_mid when v(vc1)=$&mid_band cross=last from=200n to=299n
meas tran hold_a find v(vc1) at=350n
meas tran hold_b find v(vc1) at=500n
meas tran vctrl_err find v(vctrl) at=99n
let settle_hi_ns = (t_hi - 5n) * 1e9
let settle_lo_ns = (t_lo - 100n) * 1e9
let settle_mid_ns = (t_mid - 200n) * 1e9
let vctrl_err_mv = (vctrl_err - level_hi) * 1e3
let hold_drift_mv_per_us = (hold_b - hold_a) / 150n * 1e-3
meas tran isup avg i(vsup) from=50n to=99n
let ladder_ua = -isup * 1e6
print level_lo level_mid level_hi settle_hi_ns settle_lo_ns settle_mid_ns vctrl_err_mv hold_drift_mv_per_us ladder_ua
rusage all
.endc
.end
