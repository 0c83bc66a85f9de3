v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_ina lab=ina}
C {ipin.sym} -400 -380 0 0 {name=p_inb lab=inb}
C {ipin.sym} -400 -360 0 0 {name=p_en lab=en}
C {ipin.sym} -400 -340 0 0 {name=p_cal lab=cal}
C {ipin.sym} -400 -320 0 0 {name=p_calb lab=calb}
C {ipin.sym} -400 -300 0 0 {name=p_preset lab=preset}
C {ipin.sym} -400 -280 0 0 {name=p_vbp lab=vbp}
C {opin.sym} -400 -260 0 0 {name=p_verr lab=verr}
C {opin.sym} -400 -240 0 0 {name=p_stage1 lab=stage1}
C {opin.sym} -400 -220 0 0 {name=p_mirror lab=mirror}
C {iopin.sym} -400 -200 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p_VSS lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l0d lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l0b lab=VDD}
C {nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 -30 0 0 {name=l1d lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l1g lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l1s lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l1b lab=VSS}
C {pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 540 -30 0 0 {name=l2s lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l2g lab=enb}
C {lab_pin.sym} 540 30 0 0 {name=l2d lab=header}
C {lab_pin.sym} 540 0 0 0 {name=l2b lab=VDD}
T {off while en=0} 560 -60 0 0 0.15 0.15 {}
C {pfet.sym} 780 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 800 -30 0 0 {name=l3s lab=header}
C {lab_pin.sym} 760 0 0 0 {name=l3g lab=preset}
C {lab_pin.sym} 800 30 0 0 {name=l3d lab=supply}
C {lab_pin.sym} 800 0 0 0 {name=l3b lab=VDD}
T {off while preset=1} 820 -60 0 0 0.15 0.15 {}
C {pfet.sym} 1040 0 0 0 {name=N5 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1060 -30 0 0 {name=l4s lab=supply}
C {lab_pin.sym} 1020 0 0 0 {name=l4g lab=vbp}
C {lab_pin.sym} 1060 30 0 0 {name=l4d lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l4b lab=VDD}
T {5 uA from vbp} 1080 -60 0 0 0.15 0.15 {}
C {pfet.sym} 1300 0 0 0 {name=N6 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1320 -30 0 0 {name=l5s lab=tail}
C {lab_pin.sym} 1280 0 0 0 {name=l5g lab=ina}
C {lab_pin.sym} 1320 30 0 0 {name=l5d lab=mirror}
C {lab_pin.sym} 1320 0 0 0 {name=l5b lab=VDD}
T {input pair near ground} 1340 -60 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 20 170 0 0 {name=l6s lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6g lab=inb}
C {lab_pin.sym} 20 230 0 0 {name=l6d lab=stage1}
C {lab_pin.sym} 20 200 0 0 {name=l6b lab=VDD}
C {nfet.sym} 260 200 0 0 {name=N8 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 280 170 0 0 {name=l7d lab=mirror}
C {lab_pin.sym} 240 200 0 0 {name=l7g lab=mirror}
C {lab_pin.sym} 280 230 0 0 {name=l7s lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l7b lab=VSS}
C {nfet.sym} 520 200 0 0 {name=N9 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 540 170 0 0 {name=l8d lab=stage1}
C {lab_pin.sym} 500 200 0 0 {name=l8g lab=mirror}
C {lab_pin.sym} 540 230 0 0 {name=l8s lab=VSS}
C {lab_pin.sym} 540 200 0 0 {name=l8b lab=VSS}
C {pfet.sym} 780 200 0 0 {name=N10 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 800 170 0 0 {name=l9s lab=supply}
C {lab_pin.sym} 760 200 0 0 {name=l9g lab=vbp}
C {lab_pin.sym} 800 230 0 0 {name=l9d lab=verr}
C {lab_pin.sym} 800 200 0 0 {name=l9b lab=VDD}
T {5 uA second stage} 820 140 0 0 0.15 0.15 {}
C {nfet.sym} 1040 200 0 0 {name=N11 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1060 170 0 0 {name=l10d lab=verr}
C {lab_pin.sym} 1020 200 0 0 {name=l10g lab=stage1}
C {lab_pin.sym} 1060 230 0 0 {name=l10s lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l10b lab=VSS}
T {twice the load, no systematic offset} 1080 140 0 0 0.15 0.15 {}
C {res.sym} 1300 200 0 0 {name=R1 value="\{10k*rfactor\}" m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l11p lab=stage1}
C {lab_pin.sym} 1300 230 0 0 {name=l11m lab=comp}
T {zero nulling} 1340 140 0 0 0.15 0.15 {}
C {capa.sym} 0 400 0 0 {name=C1 value="\{1p*cfactor\}" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l12p lab=comp}
C {lab_pin.sym} 0 430 0 0 {name=l12m lab=comp_sw}
T {dominant capacitor, switched out in trim} 40 340 0 0 0.15 0.15 {}
C {nfet.sym} 260 400 0 0 {name=N12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 370 0 0 {name=l13d lab=comp_sw}
C {lab_pin.sym} 240 400 0 0 {name=l13g lab=calb}
C {lab_pin.sym} 280 430 0 0 {name=l13s lab=verr}
C {lab_pin.sym} 280 400 0 0 {name=l13b lab=VSS}
C {pfet.sym} 520 400 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 370 0 0 {name=l14s lab=verr}
C {lab_pin.sym} 500 400 0 0 {name=l14g lab=cal}
C {lab_pin.sym} 540 430 0 0 {name=l14d lab=comp_sw}
C {lab_pin.sym} 540 400 0 0 {name=l14b lab=VDD}
C {capa.sym} 780 400 0 0 {name=C2 value="\{30f*cfactor\}" m=1}
C {lab_pin.sym} 780 370 0 0 {name=l15p lab=stage1}
C {lab_pin.sym} 780 430 0 0 {name=l15m lab=VSS}
T {filters the trim-clock ripple at stage1 while cal=1} 820 340 0 0 0.15 0.15 {}
C {capa.sym} 1040 400 0 0 {name=C3 value="\{30f*cfactor\}" m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l16p lab=mirror}
C {lab_pin.sym} 1040 430 0 0 {name=l16m lab=VSS}
T {matches C2, so comparator kickback is common mode} 1080 340 0 0 0.15 0.15 {}
C {res.sym} 1300 400 0 0 {name=R2 value="\{80k*rfactor\}" m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l17p lab=VDD}
C {lab_pin.sym} 1300 430 0 0 {name=l17m lab=vmid}
C {res.sym} 0 600 0 0 {name=R3 value="\{120k*rfactor\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l18p lab=vmid}
C {lab_pin.sym} 0 630 0 0 {name=l18m lab=VSS}
C {pfet.sym} 260 600 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 570 0 0 {name=l19s lab=vmid}
C {lab_pin.sym} 240 600 0 0 {name=l19g lab=en}
C {lab_pin.sym} 280 630 0 0 {name=l19d lab=verr}
C {lab_pin.sym} 280 600 0 0 {name=l19b lab=VDD}
T {holds verr while en=0} 300 540 0 0 0.15 0.15 {}
C {nfet.sym} 520 600 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 570 0 0 {name=l20d lab=verr}
C {lab_pin.sym} 500 600 0 0 {name=l20g lab=preset}
C {lab_pin.sym} 540 630 0 0 {name=l20s lab=vmid}
C {lab_pin.sym} 540 600 0 0 {name=l20b lab=VSS}
T {forces verr while preset=1} 560 540 0 0 0.15 0.15 {}
C {nfet.sym} 780 600 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 570 0 0 {name=l21d lab=stage1}
C {lab_pin.sym} 760 600 0 0 {name=l21g lab=enb}
C {lab_pin.sym} 800 630 0 0 {name=l21s lab=VSS}
C {lab_pin.sym} 800 600 0 0 {name=l21b lab=VSS}
T {keeps the second stage off while the supply floats} 820 540 0 0 0.15 0.15 {}
C {nfet.sym} 1040 600 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 570 0 0 {name=l22d lab=stage1}
C {lab_pin.sym} 1020 600 0 0 {name=l22g lab=preset}
C {lab_pin.sym} 1060 630 0 0 {name=l22s lab=VSS}
C {lab_pin.sym} 1060 600 0 0 {name=l22b lab=VSS}
