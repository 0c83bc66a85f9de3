pfd: reset pulse and phase offsets of both signs at 250 MHz
.include header.spice
.include cells.spice
.option method=trap
.param tref=4n offset_lead=300p

vsup VDD 0 {vdd}
vss VSS 0 0

* CLOCK DRIVERS
.subckt clkdrv in out VDD VSS
nn out in VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
np out in VDD VDD pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
.ends

* PUMP LOAD AT CODE 7
xbias vbn vbp VDD VSS bias
vcode hi 0 {vdd}
vctrl vctrl 0 {vdd/2}
.subckt load up upb dn dnb hi vbn vbp vctrl VDD VSS
xcp up upb dn dnb hi hi hi VSS hi vbn vbp vctrl VDD VSS cp
cw1 up 0 {cwire}
cw2 upb 0 {cwire}
cw3 dn 0 {cwire}
cw4 dnb 0 {cwire}
.ends

* ZERO OFFSET
vr0 r0 0 pulse({vdd} 0 1n 20p 20p {tref/2-20p} {tref})
vf0 f0 0 pulse({vdd} 0 1n 20p 20p {tref/2-20p} {tref})
xdr0 r0 ref0 VDD VSS clkdrv
xdf0 f0 fb0 VDD VSS clkdrv
xpfd0 ref0 fb0 up0 upb0 dn0 dnb0 VDD VSS pfd
xl0 up0 upb0 dn0 dnb0 hi vbn vbp vctrl VDD VSS load

* REFERENCE LEADS
vr1 r1 0 pulse({vdd} 0 1n 20p 20p {tref/2-20p} {tref})
vf1 f1 0 pulse({vdd} 0 {1n+offset_lead} 20p 20p {tref/2-20p} {tref})
xdr1 r1 ref1 VDD VSS clkdrv
xdf1 f1 fb1 VDD VSS clkdrv
xpfd1 ref1 fb1 up1 upb1 dn1 dnb1 VDD VSS pfd
xl1 up1 upb1 dn1 dnb1 hi vbn vbp vctrl VDD VSS load

* FEEDBACK LEADS
vr2 r2 0 pulse({vdd} 0 {1n+offset_lead} 20p 20p {tref/2-20p} {tref})
vf2 f2 0 pulse({vdd} 0 1n 20p 20p {tref/2-20p} {tref})
xdr2 r2 ref2 VDD VSS clkdrv
xdf2 f2 fb2 VDD VSS clkdrv
xpfd2 ref2 fb2 up2 upb2 dn2 dnb2 VDD VSS pfd
xl2 up2 upb2 dn2 dnb2 hi vbn vbp vctrl VDD VSS load

.control
tran 2p 14n 0 2p
let half = 0.5 * v(VDD)[0]
meas tran up0_w trig v(up0) val=$&half rise=3 targ v(up0) val=$&half fall=3
meas tran dn0_w trig v(dn0) val=$&half rise=3 targ v(dn0) val=$&half fall=3
meas tran upb0_w trig v(upb0) val=$&half fall=3 targ v(upb0) val=$&half rise=3
meas tran up1_w trig v(up1) val=$&half rise=3 targ v(up1) val=$&half fall=3
meas tran dn1_w trig v(dn1) val=$&half rise=3 targ v(dn1) val=$&half fall=3
meas tran up2_w trig v(up2) val=$&half rise=3 targ v(up2) val=$&half fall=3
meas tran dn2_w trig v(dn2) val=$&half rise=3 targ v(dn2) val=$&half fall=3
meas tran up0_peak max v(up0) from=8n to=13n
meas tran skew_up trig v(upb0) val=$&half fall=3 targ v(up0) val=$&half rise=3
let reset_ps = up0_w * 1e12
let dn_reset_ps = dn0_w * 1e12
let lead_up_ps = up1_w * 1e12
let lead_dn_ps = dn1_w * 1e12
let lag_up_ps = up2_w * 1e12
let lag_dn_ps = dn2_w * 1e12
let skew_ps = skew_up * 1e12
print reset_ps dn_reset_ps lead_up_ps lead_dn_ps lag_up_ps lag_dn_ps skew_ps
rusage time
.endc
.end
