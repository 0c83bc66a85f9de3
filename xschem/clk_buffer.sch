v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_in lab=in}
C {opin.sym} -400 -380 0 0 {name=p_out lab=out}
C {opin.sym} -400 -360 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -340 0 0 {name=p_outn lab=outn}
C {iopin.sym} -400 -320 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p_VSS lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l0s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l0d lab=drive1}
C {lab_pin.sym} 20 0 0 0 {name=l0b lab=VDD}
C {nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 -30 0 0 {name=l1d lab=drive1}
C {lab_pin.sym} 240 0 0 0 {name=l1g lab=in}
C {lab_pin.sym} 280 30 0 0 {name=l1s lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l1b lab=VSS}
C {pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 540 -30 0 0 {name=l2s lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l2g lab=drive1}
C {lab_pin.sym} 540 30 0 0 {name=l2d lab=drive2}
C {lab_pin.sym} 540 0 0 0 {name=l2b lab=VDD}
T {taper about 3 into the 40 fF tree} 560 -60 0 0 0.15 0.15 {}
C {nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 800 -30 0 0 {name=l3d lab=drive2}
C {lab_pin.sym} 760 0 0 0 {name=l3g lab=drive1}
C {lab_pin.sym} 800 30 0 0 {name=l3s lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l3b lab=VSS}
C {pfet.sym} 1040 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=36}
C {lab_pin.sym} 1060 -30 0 0 {name=l4s lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l4g lab=drive2}
C {lab_pin.sym} 1060 30 0 0 {name=l4d lab=out}
C {lab_pin.sym} 1060 0 0 0 {name=l4b lab=VDD}
C {nfet.sym} 1300 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=30}
C {lab_pin.sym} 1320 -30 0 0 {name=l5d lab=out}
C {lab_pin.sym} 1280 0 0 0 {name=l5g lab=drive2}
C {lab_pin.sym} 1320 30 0 0 {name=l5s lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l5b lab=VSS}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l6s lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6g lab=out}
C {lab_pin.sym} 20 230 0 0 {name=l6d lab=split}
C {lab_pin.sym} 20 200 0 0 {name=l6b lab=VDD}
T {splitter taps the load node} 40 140 0 0 0.15 0.15 {}
C {nfet.sym} 260 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 170 0 0 {name=l7d lab=split}
C {lab_pin.sym} 240 200 0 0 {name=l7g lab=out}
C {lab_pin.sym} 280 230 0 0 {name=l7s lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l7b lab=VSS}
C {pfet.sym} 520 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 170 0 0 {name=l8s lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l8g lab=split}
C {lab_pin.sym} 540 230 0 0 {name=l8d lab=outp}
C {lab_pin.sym} 540 200 0 0 {name=l8b lab=VDD}
C {nfet.sym} 780 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 170 0 0 {name=l9d lab=outp}
C {lab_pin.sym} 760 200 0 0 {name=l9g lab=split}
C {lab_pin.sym} 800 230 0 0 {name=l9s lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l9b lab=VSS}
C {pfet.sym} 1040 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 170 0 0 {name=l10s lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l10g lab=out}
C {lab_pin.sym} 1060 230 0 0 {name=l10d lab=outn}
C {lab_pin.sym} 1060 200 0 0 {name=l10b lab=VDD}
C {nfet.sym} 1300 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 170 0 0 {name=l11d lab=outn}
C {lab_pin.sym} 1280 200 0 0 {name=l11g lab=out}
C {lab_pin.sym} 1320 230 0 0 {name=l11s lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l11b lab=VSS}
C {pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l12s lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l12g lab=outp}
C {lab_pin.sym} 20 430 0 0 {name=l12d lab=outn}
C {lab_pin.sym} 20 400 0 0 {name=l12b lab=VDD}
T {weak cross-coupled pair aligns the crossings} 40 340 0 0 0.15 0.15 {}
C {nfet.sym} 260 400 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 370 0 0 {name=l13d lab=outn}
C {lab_pin.sym} 240 400 0 0 {name=l13g lab=outp}
C {lab_pin.sym} 280 430 0 0 {name=l13s lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l13b lab=VSS}
C {pfet.sym} 520 400 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l14s lab=VDD}
C {lab_pin.sym} 500 400 0 0 {name=l14g lab=outn}
C {lab_pin.sym} 540 430 0 0 {name=l14d lab=outp}
C {lab_pin.sym} 540 400 0 0 {name=l14b lab=VDD}
C {nfet.sym} 780 400 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l15d lab=outp}
C {lab_pin.sym} 760 400 0 0 {name=l15g lab=outn}
C {lab_pin.sym} 800 430 0 0 {name=l15s lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l15b lab=VSS}
