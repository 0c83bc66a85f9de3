cp: enable settling and control-voltage ripple behind the detector
.include header.spice
.include cells.spice
.option method=trap
.param tref=4n code=7 position=1 skew=0
.param vstart={0.2+position*(vdd-0.4)/2}

vsup VDD 0 {vdd}
vss VSS 0 0
xbias vbn vbp VDD VSS bias

* CLOCK DRIVERS
.subckt clkdrv in out VDD VSS
nn out in VSS VSS nmos_lvt l=20n nfin=2
np out in VDD VDD pmos_lvt l=20n nfin=3
.ends
vr rin 0 pulse({vdd} 0 1n 20p 20p {tref/2-20p} {tref})
vf fin 0 pulse({vdd} 0 {1n+skew} 20p 20p {tref/2-20p} {tref})
xdr rin ref VDD VSS clkdrv
xdf fin fb VDD VSS clkdrv
xpfd ref fb up upb dn dnb VDD VSS pfd

* CODE AND ENABLE
vcp0 cp0 0 {vdd*(code-2*floor(code/2))}
vcp1 cp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcp2 cp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcp3 cp3 0 {vdd*floor(code/8)}
ven enin 0 pulse(0 {vdd} 2n 50p 50p 1 2)
ren enin en 1k

xcp up upb dn dnb cp0 cp1 cp2 cp3 en vbn vbp vctrl VDD VSS cp
xlf vctrl vc1 VSS loop_filter
cw1 up 0 {cwire}
cw2 upb 0 {cwire}
cw3 dn 0 {cwire}
cw4 dnb 0 {cwire}
cw5 vctrl 0 {cwire}
.ic v(vctrl)={vstart} v(vc1)={vstart}

.control
tran 5p 200n 0 5p
wrdata cp_tran.txt v(vctrl) v(vc1) v(xcp.vpa)
rusage time
.endc
.end
