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
C {ipin.sym} -400 -320 0 0 {name=p_preset lab=preset}
C {ipin.sym} -400 -300 0 0 {name=p_vbp lab=vbp}
C {opin.sym} -400 -280 0 0 {name=p_verr lab=verr}
C {opin.sym} -400 -260 0 0 {name=p_stage1 lab=stage1}
C {opin.sym} -400 -240 0 0 {name=p_mirror lab=mirror}
C {iopin.sym} -400 -220 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p_VSS lab=VSS}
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
C {pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 0 {name=l2s lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l2g lab=enb}
C {lab_pin.sym} 540 30 0 0 {name=l2d lab=nor_mid}
C {lab_pin.sym} 540 0 0 0 {name=l2b lab=VDD}
C {pfet.sym} 780 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 -30 0 0 {name=l3s lab=nor_mid}
C {lab_pin.sym} 760 0 0 0 {name=l3g lab=preset}
C {lab_pin.sym} 800 30 0 0 {name=l3d lab=run}
C {lab_pin.sym} 800 0 0 0 {name=l3b lab=VDD}
C {nfet.sym} 1040 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l4d lab=run}
C {lab_pin.sym} 1020 0 0 0 {name=l4g lab=enb}
C {lab_pin.sym} 1060 30 0 0 {name=l4s lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l4b lab=VSS}
C {nfet.sym} 1300 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l5d lab=run}
C {lab_pin.sym} 1280 0 0 0 {name=l5g lab=preset}
C {lab_pin.sym} 1320 30 0 0 {name=l5s lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l5b lab=VSS}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l6s lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6g lab=run}
C {lab_pin.sym} 20 230 0 0 {name=l6d lab=runb}
C {lab_pin.sym} 20 200 0 0 {name=l6b lab=VDD}
C {nfet.sym} 260 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 170 0 0 {name=l7d lab=runb}
C {lab_pin.sym} 240 200 0 0 {name=l7g lab=run}
C {lab_pin.sym} 280 230 0 0 {name=l7s lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l7b lab=VSS}
C {pfet.sym} 520 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 170 0 0 {name=l8s lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l8g lab=cal}
C {lab_pin.sym} 540 230 0 0 {name=l8d lab=calb}
C {lab_pin.sym} 540 200 0 0 {name=l8b lab=VDD}
C {nfet.sym} 780 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 170 0 0 {name=l9d lab=calb}
C {lab_pin.sym} 760 200 0 0 {name=l9g lab=cal}
C {lab_pin.sym} 800 230 0 0 {name=l9s lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l9b lab=VSS}
C {pfet.sym} 1040 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1060 170 0 0 {name=l10s lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l10g lab=runb}
C {lab_pin.sym} 1060 230 0 0 {name=l10d lab=supply}
C {lab_pin.sym} 1060 200 0 0 {name=l10b lab=VDD}
T {power switch, off while en=0 or preset} 1080 140 0 0 0.15 0.15 {}
C {pfet.sym} 1300 200 0 0 {name=N12 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1320 170 0 0 {name=l11s lab=supply}
C {lab_pin.sym} 1280 200 0 0 {name=l11g lab=vbp}
C {lab_pin.sym} 1320 230 0 0 {name=l11d lab=tail}
C {lab_pin.sym} 1320 200 0 0 {name=l11b lab=VDD}
T {5 uA from vbp} 1340 140 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 20 370 0 0 {name=l12s lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l12g lab=ina}
C {lab_pin.sym} 20 430 0 0 {name=l12d lab=mirror}
C {lab_pin.sym} 20 400 0 0 {name=l12b lab=VDD}
T {input pair near ground} 40 340 0 0 0.15 0.15 {}
C {pfet.sym} 260 400 0 0 {name=N14 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 280 370 0 0 {name=l13s lab=tail}
C {lab_pin.sym} 240 400 0 0 {name=l13g lab=inb}
C {lab_pin.sym} 280 430 0 0 {name=l13d lab=stage1}
C {lab_pin.sym} 280 400 0 0 {name=l13b lab=VDD}
C {nfet.sym} 520 400 0 0 {name=N15 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 540 370 0 0 {name=l14d lab=mirror}
C {lab_pin.sym} 500 400 0 0 {name=l14g lab=mirror}
C {lab_pin.sym} 540 430 0 0 {name=l14s lab=VSS}
C {lab_pin.sym} 540 400 0 0 {name=l14b lab=VSS}
C {nfet.sym} 780 400 0 0 {name=N16 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 800 370 0 0 {name=l15d lab=stage1}
C {lab_pin.sym} 760 400 0 0 {name=l15g lab=mirror}
C {lab_pin.sym} 800 430 0 0 {name=l15s lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l15b lab=VSS}
C {pfet.sym} 1040 400 0 0 {name=N17 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1060 370 0 0 {name=l16s lab=supply}
C {lab_pin.sym} 1020 400 0 0 {name=l16g lab=vbp}
C {lab_pin.sym} 1060 430 0 0 {name=l16d lab=verr}
C {lab_pin.sym} 1060 400 0 0 {name=l16b lab=VDD}
T {5 uA second stage} 1080 340 0 0 0.15 0.15 {}
C {nfet.sym} 1300 400 0 0 {name=N18 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1320 370 0 0 {name=l17d lab=verr}
C {lab_pin.sym} 1280 400 0 0 {name=l17g lab=stage1}
C {lab_pin.sym} 1320 430 0 0 {name=l17s lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l17b lab=VSS}
T {twice the load, no systematic offset} 1340 340 0 0 0.15 0.15 {}
C {res.sym} 0 600 0 0 {name=R1 value="\{10k*rfactor\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l18p lab=stage1}
C {lab_pin.sym} 0 630 0 0 {name=l18m lab=comp}
T {zero nulling} 40 540 0 0 0.15 0.15 {}
C {capa.sym} 260 600 0 0 {name=C1 value="\{1p*cfactor\}" m=1}
C {lab_pin.sym} 260 570 0 0 {name=l19p lab=comp}
C {lab_pin.sym} 260 630 0 0 {name=l19m lab=comp_sw}
T {dominant capacitor, switched out in trim} 300 540 0 0 0.15 0.15 {}
C {nfet.sym} 520 600 0 0 {name=N19 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 570 0 0 {name=l20d lab=comp_sw}
C {lab_pin.sym} 500 600 0 0 {name=l20g lab=calb}
C {lab_pin.sym} 540 630 0 0 {name=l20s lab=verr}
C {lab_pin.sym} 540 600 0 0 {name=l20b lab=VSS}
C {pfet.sym} 780 600 0 0 {name=N20 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 570 0 0 {name=l21s lab=verr}
C {lab_pin.sym} 760 600 0 0 {name=l21g lab=cal}
C {lab_pin.sym} 800 630 0 0 {name=l21d lab=comp_sw}
C {lab_pin.sym} 800 600 0 0 {name=l21b lab=VDD}
C {res.sym} 1040 600 0 0 {name=R2 value="\{40k*rfactor\}" m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l22p lab=VDD}
C {lab_pin.sym} 1040 630 0 0 {name=l22m lab=vmid}
C {res.sym} 1300 600 0 0 {name=R3 value="\{100k*rfactor\}" m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l23p lab=vmid}
C {lab_pin.sym} 1300 630 0 0 {name=l23m lab=VSS}
C {nfet.sym} 0 800 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l24d lab=verr}
C {lab_pin.sym} -20 800 0 0 {name=l24g lab=runb}
C {lab_pin.sym} 20 830 0 0 {name=l24s lab=vmid}
C {lab_pin.sym} 20 800 0 0 {name=l24b lab=VSS}
C {pfet.sym} 260 800 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 770 0 0 {name=l25s lab=vmid}
C {lab_pin.sym} 240 800 0 0 {name=l25g lab=run}
C {lab_pin.sym} 280 830 0 0 {name=l25d lab=verr}
C {lab_pin.sym} 280 800 0 0 {name=l25b lab=VDD}
