cp: up and down currents for every code at three control voltages
.include header.spice
.include cells.spice
.param code=7 upon=1 position=1 enable=1

vsup VDD 0 {vdd}
vss VSS 0 0
xbias vbn vbp VDD VSS bias

* STATIC SWITCH AND CODE LEVELS
vup up 0 {vdd*upon}
vupb upb 0 {vdd*(1-upon)}
vdn dn 0 {vdd*(1-upon)}
vdnb dnb 0 {vdd*upon}
vcp0 cp0 0 {vdd*(code-2*floor(code/2))}
vcp1 cp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcp2 cp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcp3 cp3 0 {vdd*floor(code/8)}
ven en 0 {vdd*enable}
* control voltage at 0.2 V, mid-rail and vdd-0.2 V
vctrl vctrl 0 {0.2+position*(vdd-0.4)/2}
xcp up upb dn dnb cp0 cp1 cp2 cp3 en vbn vbp vctrl VDD VSS cp

.control
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach position 0 1 2
    alterparam code=$c
    alterparam position=$position
    alterparam upon=1
    reset
    op
    let iup = i(vctrl) * 1e6
    let vc = v(vctrl)
    echo "up $c $&vc $&iup"
    alterparam upon=0
    reset
    op
    let idn = -i(vctrl) * 1e6
    let vc = v(vctrl)
    echo "dn $c $&vc $&idn"
  end
end
* disabled pump, both switch states
alterparam code=15
alterparam enable=0
foreach position 0 2
  foreach state 1 0
    alterparam position=$position
    alterparam upon=$state
    reset
    op
    let vc = v(vctrl)
    let ioff = i(vctrl) * 1e9
    echo "off $state $&vc $&ioff"
  end
end
rusage time
.endc
.end
