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
C {iopin.sym} -400 -320 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p_VSS lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l0d lab=selb}
C {lab_pin.sym} 20 0 0 0 {name=l0b lab=VDD}
C {nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 -30 0 0 {name=l1d lab=selb}
C {lab_pin.sym} 240 0 0 0 {name=l1g lab=sel}
C {lab_pin.sym} 280 30 0 0 {name=l1s lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l1b lab=VSS}
C {pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 -30 0 0 {name=l2s lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l2g lab=run}
C {lab_pin.sym} 540 30 0 0 {name=l2d lab=run_p}
C {lab_pin.sym} 540 0 0 0 {name=l2b lab=VDD}
T {stacked pair, so 2x the inverter width} 560 -60 0 0 0.15 0.15 {}
C {pfet.sym} 780 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 -30 0 0 {name=l3s lab=run_p}
C {lab_pin.sym} 760 0 0 0 {name=l3g lab=sel}
C {lab_pin.sym} 800 30 0 0 {name=l3d lab=out}
C {lab_pin.sym} 800 0 0 0 {name=l3b lab=VDD}
C {nfet.sym} 1040 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 -30 0 0 {name=l4d lab=out}
C {lab_pin.sym} 1020 0 0 0 {name=l4g lab=selb}
C {lab_pin.sym} 1060 30 0 0 {name=l4s lab=run_n}
C {lab_pin.sym} 1060 0 0 0 {name=l4b lab=VSS}
C {nfet.sym} 1300 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 -30 0 0 {name=l5d lab=run_n}
C {lab_pin.sym} 1280 0 0 0 {name=l5g lab=run}
C {lab_pin.sym} 1320 30 0 0 {name=l5s lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l5b lab=VSS}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l6s lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6g lab=trim}
C {lab_pin.sym} 20 230 0 0 {name=l6d lab=trim_p}
C {lab_pin.sym} 20 200 0 0 {name=l6b lab=VDD}
C {pfet.sym} 260 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 170 0 0 {name=l7s lab=trim_p}
C {lab_pin.sym} 240 200 0 0 {name=l7g lab=selb}
C {lab_pin.sym} 280 230 0 0 {name=l7d lab=out}
C {lab_pin.sym} 280 200 0 0 {name=l7b lab=VDD}
C {nfet.sym} 520 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 170 0 0 {name=l8d lab=out}
C {lab_pin.sym} 500 200 0 0 {name=l8g lab=sel}
C {lab_pin.sym} 540 230 0 0 {name=l8s lab=trim_n}
C {lab_pin.sym} 540 200 0 0 {name=l8b lab=VSS}
C {nfet.sym} 780 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 170 0 0 {name=l9d lab=trim_n}
C {lab_pin.sym} 760 200 0 0 {name=l9g lab=trim}
C {lab_pin.sym} 800 230 0 0 {name=l9s lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l9b lab=VSS}
