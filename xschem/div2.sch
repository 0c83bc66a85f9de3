v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=q}
C {opin.sym} -400 80 0 0 {name=p3 lab=qb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l0d lab=a}
C {lab_pin.sym} -20 0 0 1 {name=l0g lab=n}
C {lab_pin.sym} 20 -30 0 0 {name=l0s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l0b lab=VDD}
T {2 fins, x is only a gate load} 40 40 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 30 0 0 {name=l1d lab=x}
C {lab_pin.sym} 280 0 0 1 {name=l1g lab=clk}
C {lab_pin.sym} 320 -30 0 0 {name=l1s lab=a}
C {lab_pin.sym} 320 0 0 0 {name=l1b lab=VDD}
T {clock next to x against charge sharing} 340 40 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l2d lab=x}
C {lab_pin.sym} 580 0 0 1 {name=l2g lab=n}
C {lab_pin.sym} 620 30 0 0 {name=l2s lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l2b lab=VSS}
T {1 fin, static low phase only} 640 40 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 30 0 0 {name=l3d lab=y}
C {lab_pin.sym} 880 0 0 1 {name=l3g lab=clk}
C {lab_pin.sym} 920 -30 0 0 {name=l3s lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l3b lab=VDD}
T {precharge} 940 40 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 -30 0 0 {name=l4d lab=y}
C {lab_pin.sym} 1180 0 0 1 {name=l4g lab=x}
C {lab_pin.sym} 1220 30 0 0 {name=l4s lab=c}
C {lab_pin.sym} 1220 0 0 0 {name=l4b lab=VSS}
T {wide, the rising edge of n waits for y} 1240 40 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 -30 0 0 {name=l5d lab=c}
C {lab_pin.sym} 1480 0 0 1 {name=l5g lab=clk}
C {lab_pin.sym} 1520 30 0 0 {name=l5s lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l5b lab=VSS}
T {3 fins, as N5} 1540 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 230 0 0 {name=l6d lab=n}
C {lab_pin.sym} -20 200 0 1 {name=l6g lab=y}
C {lab_pin.sym} 20 170 0 0 {name=l6s lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l6b lab=VDD}
T {wide pull-up to match the falling edge} 40 240 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 170 0 0 {name=l7d lab=n}
C {lab_pin.sym} 280 200 0 1 {name=l7g lab=clk}
C {lab_pin.sym} 320 230 0 0 {name=l7s lab=d}
C {lab_pin.sym} 320 200 0 0 {name=l7b lab=VSS}
T {narrow pull-down to match the rising edge} 340 240 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l8d lab=d}
C {lab_pin.sym} 580 200 0 1 {name=l8g lab=y}
C {lab_pin.sym} 620 230 0 0 {name=l8s lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l8b lab=VSS}
T {2 fins, as N8} 640 240 0 0 0.15 0.15 {}
C {pfet.sym} 900 200 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 230 0 0 {name=l9d lab=m}
C {lab_pin.sym} 880 200 0 1 {name=l9g lab=n}
C {lab_pin.sym} 920 170 0 0 {name=l9s lab=VDD}
C {lab_pin.sym} 920 200 0 0 {name=l9b lab=VDD}
T {2 fins, light load on n} 940 240 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l10d lab=m}
C {lab_pin.sym} 1180 200 0 1 {name=l10g lab=n}
C {lab_pin.sym} 1220 230 0 0 {name=l10s lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l10b lab=VSS}
T {2 fins, light load on n} 1240 240 0 0 0.15 0.15 {}
C {pfet.sym} 1500 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 230 0 0 {name=l11d lab=q}
C {lab_pin.sym} 1480 200 0 1 {name=l11g lab=m}
C {lab_pin.sym} 1520 170 0 0 {name=l11s lab=VDD}
C {lab_pin.sym} 1520 200 0 0 {name=l11b lab=VDD}
T {sized for equal rise and fall} 1540 240 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 370 0 0 {name=l12d lab=q}
C {lab_pin.sym} -20 400 0 1 {name=l12g lab=m}
C {lab_pin.sym} 20 430 0 0 {name=l12s lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l12b lab=VSS}
T {3 fins, as N12} 40 440 0 0 0.15 0.15 {}
C {pfet.sym} 300 400 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 430 0 0 {name=l13d lab=k}
C {lab_pin.sym} 280 400 0 1 {name=l13g lab=n}
C {lab_pin.sym} 320 370 0 0 {name=l13s lab=VDD}
C {lab_pin.sym} 320 400 0 0 {name=l13b lab=VDD}
T {sized for equal rise and fall} 340 440 0 0 0.15 0.15 {}
C {nfet.sym} 600 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l14d lab=k}
C {lab_pin.sym} 580 400 0 1 {name=l14g lab=n}
C {lab_pin.sym} 620 430 0 0 {name=l14s lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l14b lab=VSS}
T {2 fins, as N14} 640 440 0 0 0.15 0.15 {}
C {nfet.sym} 900 400 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 370 0 0 {name=l15d lab=qb}
C {lab_pin.sym} 880 400 0 1 {name=l15g lab=VDD}
C {lab_pin.sym} 920 430 0 0 {name=l15s lab=k}
C {lab_pin.sym} 920 400 0 0 {name=l15b lab=VSS}
T {pass gate matches the delay of the first inverter} 940 440 0 0 0.15 0.15 {}
C {pfet.sym} 1200 400 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 430 0 0 {name=l16d lab=k}
C {lab_pin.sym} 1180 400 0 1 {name=l16g lab=VSS}
C {lab_pin.sym} 1220 370 0 0 {name=l16s lab=qb}
C {lab_pin.sym} 1220 400 0 0 {name=l16b lab=VDD}
T {same fins as N16} 1240 440 0 0 0.15 0.15 {}
