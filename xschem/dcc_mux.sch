v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_run lab=run}
C {ipin.sym} -400 -380 0 0 {name=p_trim lab=trim}
C {ipin.sym} -400 -360 0 0 {name=p_sel lab=sel}
C {opin.sym} -400 -340 0 0 {name=p_out lab=out}
C {opin.sym} -400 -320 0 0 {name=p_selb lab=selb}
C {iopin.sym} -400 -300 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p_VSS lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l0s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l0d lab=selb}
C {lab_pin.sym} 20 0 0 0 {name=l0b lab=VDD}
C {nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 -30 0 0 {name=l1d lab=selb}
C {lab_pin.sym} 240 0 0 0 {name=l1g lab=sel}
C {lab_pin.sym} 280 30 0 0 {name=l1s lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l1b lab=VSS}
T {selb also switches the OTA} 300 -60 0 0 0.15 0.15 {}
C {nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 -30 0 0 {name=l2d lab=out}
C {lab_pin.sym} 500 0 0 0 {name=l2g lab=selb}
C {lab_pin.sym} 540 30 0 0 {name=l2s lab=run}
C {lab_pin.sym} 540 0 0 0 {name=l2b lab=VSS}
T {pass gates, both inputs are driven hard} 560 -60 0 0 0.15 0.15 {}
C {pfet.sym} 780 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 -30 0 0 {name=l3s lab=run}
C {lab_pin.sym} 760 0 0 0 {name=l3g lab=sel}
C {lab_pin.sym} 800 30 0 0 {name=l3d lab=out}
C {lab_pin.sym} 800 0 0 0 {name=l3b lab=VDD}
C {nfet.sym} 1040 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 -30 0 0 {name=l4d lab=out}
C {lab_pin.sym} 1020 0 0 0 {name=l4g lab=sel}
C {lab_pin.sym} 1060 30 0 0 {name=l4s lab=trim}
C {lab_pin.sym} 1060 0 0 0 {name=l4b lab=VSS}
C {pfet.sym} 1300 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 -30 0 0 {name=l5s lab=trim}
C {lab_pin.sym} 1280 0 0 0 {name=l5g lab=selb}
C {lab_pin.sym} 1320 30 0 0 {name=l5d lab=out}
C {lab_pin.sym} 1320 0 0 0 {name=l5b lab=VDD}
