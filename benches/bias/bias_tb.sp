bias reference: start-up from a zero supply and unit currents
.include header.spice
.include cells.spice
.option method=gear

* SUPPLY RAMPS
vsup VDD 0 pwl(0 0 2n 0 3n {vdd})
vslow VDDS 0 pwl(0 0 2n 0 1002n {vdd})
vss VSS 0 0
xbias vbn vbp VDD VSS bias
xslow vbns vbps VDDS VSS bias

* UNIT LOADS
vdn dn 0 0.35
nunit_n dn vbn VSS VSS nmos_lvt l=60n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
vdp dp 0 0.35
nunit_p dp vbp VDD VDD pmos_lvt l=60n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
vdn2 dn2 0 0.2
nunit_n2 dn2 vbn VSS VSS nmos_lvt l=60n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
vdp2 dp2 0 {vdd-0.2}
nunit_p2 dp2 vbp VDD VDD pmos_lvt l=60n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08

.control
tran 10p 1200n 0 0.2n uic
meas tran vbn_final avg v(vbn) from=180n to=200n
meas tran vbp_final avg v(vbp) from=180n to=200n
meas tran vbn_slow avg v(vbns) from=1180n to=1200n
meas tran in_unit avg i(vdn) from=180n to=200n
meas tran ip_unit avg i(vdp) from=180n to=200n
meas tran in_unit_02 avg i(vdn2) from=180n to=200n
meas tran ip_unit_02 avg i(vdp2) from=180n to=200n
meas tran isupply avg i(vsup) from=180n to=200n
meas tran vkick avg v(xbias.kick) from=180n to=200n
let in_ua = -in_unit * 1e6
let ip_ua = ip_unit * 1e6
let in_ua_02 = -in_unit_02 * 1e6
let ip_ua_02 = ip_unit_02 * 1e6
let bias_ua = -isupply * 1e6 - in_ua - in_ua_02 + ip_ua + ip_ua_02
print in_ua ip_ua in_ua_02 ip_ua_02 bias_ua

* START TIME
* Last time either unit current lies more than 1% from its final value, counted from the start
* of the supply ramp (2 ns), so a current that overshoots and comes back is timed to its return.
let late_n = vecmax((abs(i(vdn) / in_unit - 1) gt 0.01) * time)
let late_p = vecmax((abs(i(vdp) / ip_unit - 1) gt 0.01) * time)
let startup_ns = (late_n + late_p + abs(late_n - late_p)) / 2 * 1e9 - 2
let slow_end_ns = vecmax((abs(v(vbns) / vbn_slow - 1) gt 0.01) * time) * 1e9 - 1002
print vbn_final vbp_final vbn_slow vkick startup_ns slow_end_ns
rusage all
.endc
.end
