v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 -380 0 0 {name=p_verr lab=verr}
C {opin.sym} -400 -360 0 0 {name=p_out lab=out}
C {iopin.sym} -400 -340 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p_VSS lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l0s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l0d lab=ratio1}
C {lab_pin.sym} 20 0 0 0 {name=l0b lab=VDD}
T {l=60n, near-constant current against N2} 40 -60 0 0 0.15 0.15 {}
C {nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 280 -30 0 0 {name=l1d lab=ratio1}
C {lab_pin.sym} 240 0 0 0 {name=l1g lab=verr}
C {lab_pin.sym} 280 30 0 0 {name=l1s lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l1b lab=VSS}
T {verr sets the pull-down current} 300 -60 0 0 0.15 0.15 {}
C {pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 0 {name=l2s lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l2g lab=ratio1}
C {lab_pin.sym} 540 30 0 0 {name=l2d lab=stage1}
C {lab_pin.sym} 540 0 0 0 {name=l2b lab=VDD}
C {nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 -30 0 0 {name=l3d lab=stage1}
C {lab_pin.sym} 760 0 0 0 {name=l3g lab=ratio1}
C {lab_pin.sym} 800 30 0 0 {name=l3s lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l3b lab=VSS}
C {pfet.sym} 1040 0 0 0 {name=N5 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 1060 -30 0 0 {name=l4s lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l4g lab=stage1}
C {lab_pin.sym} 1060 30 0 0 {name=l4d lab=ratio2}
C {lab_pin.sym} 1060 0 0 0 {name=l4b lab=VDD}
T {second ratioed stage doubles the range} 1080 -60 0 0 0.15 0.15 {}
C {nfet.sym} 1300 0 0 0 {name=N6 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 1320 -30 0 0 {name=l5d lab=ratio2}
C {lab_pin.sym} 1280 0 0 0 {name=l5g lab=verr}
C {lab_pin.sym} 1320 30 0 0 {name=l5s lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l5b lab=VSS}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l6s lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6g lab=ratio2}
C {lab_pin.sym} 20 230 0 0 {name=l6d lab=out}
C {lab_pin.sym} 20 200 0 0 {name=l6b lab=VDD}
C {nfet.sym} 260 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 170 0 0 {name=l7d lab=out}
C {lab_pin.sym} 240 200 0 0 {name=l7g lab=ratio2}
C {lab_pin.sym} 280 230 0 0 {name=l7s lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l7b lab=VSS}
