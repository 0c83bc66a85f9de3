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
C {ipin.sym} -400 -280 0 0 {name=p_strobe lab=strobe}
C {ipin.sym} -400 -260 0 0 {name=p_vbp lab=vbp}
C {opin.sym} -400 -240 0 0 {name=p_verr lab=verr}
C {opin.sym} -400 -220 0 0 {name=p_stage1 lab=stage1}
C {opin.sym} -400 -200 0 0 {name=p_mirror lab=mirror}
C {iopin.sym} -400 -180 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p_VSS lab=VSS}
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
C {pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 540 -30 0 0 {name=l2s lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l2g lab=enb}
C {lab_pin.sym} 540 30 0 0 {name=l2d lab=supply}
C {lab_pin.sym} 540 0 0 0 {name=l2b lab=VDD}
T {off while en=0, 12 fins for both stages' 15 uA within about 7 mV} 560 -60 0 0 0.15 0.15 {}
C {pfet.sym} 1040 0 0 0 {name=N5 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l4s lab=supply}
C {lab_pin.sym} 1020 0 0 0 {name=l4g lab=vbp}
C {lab_pin.sym} 1060 30 0 0 {name=l4d lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l4b lab=VDD}
T {5 uA from vbp, 4 unit devices with N94 to N96} 1080 -60 0 0 0.15 0.15 {}
C {pfet.sym} 1300 0 0 0 {name=N6 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l5s lab=tail}
C {lab_pin.sym} 1280 0 0 0 {name=l5g lab=ina}
C {lab_pin.sym} 1320 30 0 0 {name=l5d lab=mirror}
C {lab_pin.sym} 1320 0 0 0 {name=l5b lab=VDD}
T {16 unit devices a side, so threshold offsets average} 1340 -60 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l6s lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6g lab=ina}
C {lab_pin.sym} 20 230 0 0 {name=l6d lab=mirror}
C {lab_pin.sym} 20 200 0 0 {name=l6b lab=VDD}
C {pfet.sym} 260 200 0 0 {name=N8 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 170 0 0 {name=l7s lab=tail}
C {lab_pin.sym} 240 200 0 0 {name=l7g lab=ina}
C {lab_pin.sym} 280 230 0 0 {name=l7d lab=mirror}
C {lab_pin.sym} 280 200 0 0 {name=l7b lab=VDD}
C {pfet.sym} 520 200 0 0 {name=N9 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 170 0 0 {name=l8s lab=tail}
C {lab_pin.sym} 500 200 0 0 {name=l8g lab=ina}
C {lab_pin.sym} 540 230 0 0 {name=l8d lab=mirror}
C {lab_pin.sym} 540 200 0 0 {name=l8b lab=VDD}
C {pfet.sym} 780 200 0 0 {name=N10 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 170 0 0 {name=l9s lab=tail}
C {lab_pin.sym} 760 200 0 0 {name=l9g lab=ina}
C {lab_pin.sym} 800 230 0 0 {name=l9d lab=mirror}
C {lab_pin.sym} 800 200 0 0 {name=l9b lab=VDD}
C {pfet.sym} 1040 200 0 0 {name=N11 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 170 0 0 {name=l10s lab=tail}
C {lab_pin.sym} 1020 200 0 0 {name=l10g lab=ina}
C {lab_pin.sym} 1060 230 0 0 {name=l10d lab=mirror}
C {lab_pin.sym} 1060 200 0 0 {name=l10b lab=VDD}
C {pfet.sym} 1300 200 0 0 {name=N12 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 170 0 0 {name=l11s lab=tail}
C {lab_pin.sym} 1280 200 0 0 {name=l11g lab=ina}
C {lab_pin.sym} 1320 230 0 0 {name=l11d lab=mirror}
C {lab_pin.sym} 1320 200 0 0 {name=l11b lab=VDD}
C {pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l12s lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l12g lab=ina}
C {lab_pin.sym} 20 430 0 0 {name=l12d lab=mirror}
C {lab_pin.sym} 20 400 0 0 {name=l12b lab=VDD}
C {pfet.sym} 260 400 0 0 {name=N14 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 370 0 0 {name=l13s lab=tail}
C {lab_pin.sym} 240 400 0 0 {name=l13g lab=ina}
C {lab_pin.sym} 280 430 0 0 {name=l13d lab=mirror}
C {lab_pin.sym} 280 400 0 0 {name=l13b lab=VDD}
C {pfet.sym} 520 400 0 0 {name=N15 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l14s lab=tail}
C {lab_pin.sym} 500 400 0 0 {name=l14g lab=ina}
C {lab_pin.sym} 540 430 0 0 {name=l14d lab=mirror}
C {lab_pin.sym} 540 400 0 0 {name=l14b lab=VDD}
C {pfet.sym} 780 400 0 0 {name=N16 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l15s lab=tail}
C {lab_pin.sym} 760 400 0 0 {name=l15g lab=ina}
C {lab_pin.sym} 800 430 0 0 {name=l15d lab=mirror}
C {lab_pin.sym} 800 400 0 0 {name=l15b lab=VDD}
C {pfet.sym} 1040 400 0 0 {name=N17 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 370 0 0 {name=l16s lab=tail}
C {lab_pin.sym} 1020 400 0 0 {name=l16g lab=ina}
C {lab_pin.sym} 1060 430 0 0 {name=l16d lab=mirror}
C {lab_pin.sym} 1060 400 0 0 {name=l16b lab=VDD}
C {pfet.sym} 1300 400 0 0 {name=N18 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 370 0 0 {name=l17s lab=tail}
C {lab_pin.sym} 1280 400 0 0 {name=l17g lab=ina}
C {lab_pin.sym} 1320 430 0 0 {name=l17d lab=mirror}
C {lab_pin.sym} 1320 400 0 0 {name=l17b lab=VDD}
C {pfet.sym} 0 600 0 0 {name=N19 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l18s lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l18g lab=ina}
C {lab_pin.sym} 20 630 0 0 {name=l18d lab=mirror}
C {lab_pin.sym} 20 600 0 0 {name=l18b lab=VDD}
C {pfet.sym} 260 600 0 0 {name=N20 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 570 0 0 {name=l19s lab=tail}
C {lab_pin.sym} 240 600 0 0 {name=l19g lab=ina}
C {lab_pin.sym} 280 630 0 0 {name=l19d lab=mirror}
C {lab_pin.sym} 280 600 0 0 {name=l19b lab=VDD}
C {pfet.sym} 520 600 0 0 {name=N21 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 570 0 0 {name=l20s lab=tail}
C {lab_pin.sym} 500 600 0 0 {name=l20g lab=ina}
C {lab_pin.sym} 540 630 0 0 {name=l20d lab=mirror}
C {lab_pin.sym} 540 600 0 0 {name=l20b lab=VDD}
C {pfet.sym} 780 600 0 0 {name=N22 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 570 0 0 {name=l21s lab=tail}
C {lab_pin.sym} 760 600 0 0 {name=l21g lab=inb}
C {lab_pin.sym} 800 630 0 0 {name=l21d lab=stage1}
C {lab_pin.sym} 800 600 0 0 {name=l21b lab=VDD}
C {pfet.sym} 1040 600 0 0 {name=N23 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 570 0 0 {name=l22s lab=tail}
C {lab_pin.sym} 1020 600 0 0 {name=l22g lab=inb}
C {lab_pin.sym} 1060 630 0 0 {name=l22d lab=stage1}
C {lab_pin.sym} 1060 600 0 0 {name=l22b lab=VDD}
C {pfet.sym} 1300 600 0 0 {name=N24 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 570 0 0 {name=l23s lab=tail}
C {lab_pin.sym} 1280 600 0 0 {name=l23g lab=inb}
C {lab_pin.sym} 1320 630 0 0 {name=l23d lab=stage1}
C {lab_pin.sym} 1320 600 0 0 {name=l23b lab=VDD}
C {pfet.sym} 0 800 0 0 {name=N25 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l24s lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=l24g lab=inb}
C {lab_pin.sym} 20 830 0 0 {name=l24d lab=stage1}
C {lab_pin.sym} 20 800 0 0 {name=l24b lab=VDD}
C {pfet.sym} 260 800 0 0 {name=N26 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 770 0 0 {name=l25s lab=tail}
C {lab_pin.sym} 240 800 0 0 {name=l25g lab=inb}
C {lab_pin.sym} 280 830 0 0 {name=l25d lab=stage1}
C {lab_pin.sym} 280 800 0 0 {name=l25b lab=VDD}
C {pfet.sym} 520 800 0 0 {name=N27 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 770 0 0 {name=l26s lab=tail}
C {lab_pin.sym} 500 800 0 0 {name=l26g lab=inb}
C {lab_pin.sym} 540 830 0 0 {name=l26d lab=stage1}
C {lab_pin.sym} 540 800 0 0 {name=l26b lab=VDD}
C {pfet.sym} 780 800 0 0 {name=N28 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 770 0 0 {name=l27s lab=tail}
C {lab_pin.sym} 760 800 0 0 {name=l27g lab=inb}
C {lab_pin.sym} 800 830 0 0 {name=l27d lab=stage1}
C {lab_pin.sym} 800 800 0 0 {name=l27b lab=VDD}
C {pfet.sym} 1040 800 0 0 {name=N29 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 770 0 0 {name=l28s lab=tail}
C {lab_pin.sym} 1020 800 0 0 {name=l28g lab=inb}
C {lab_pin.sym} 1060 830 0 0 {name=l28d lab=stage1}
C {lab_pin.sym} 1060 800 0 0 {name=l28b lab=VDD}
C {pfet.sym} 1300 800 0 0 {name=N30 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 770 0 0 {name=l29s lab=tail}
C {lab_pin.sym} 1280 800 0 0 {name=l29g lab=inb}
C {lab_pin.sym} 1320 830 0 0 {name=l29d lab=stage1}
C {lab_pin.sym} 1320 800 0 0 {name=l29b lab=VDD}
C {pfet.sym} 0 1000 0 0 {name=N31 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l30s lab=tail}
C {lab_pin.sym} -20 1000 0 0 {name=l30g lab=inb}
C {lab_pin.sym} 20 1030 0 0 {name=l30d lab=stage1}
C {lab_pin.sym} 20 1000 0 0 {name=l30b lab=VDD}
C {pfet.sym} 260 1000 0 0 {name=N32 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 970 0 0 {name=l31s lab=tail}
C {lab_pin.sym} 240 1000 0 0 {name=l31g lab=inb}
C {lab_pin.sym} 280 1030 0 0 {name=l31d lab=stage1}
C {lab_pin.sym} 280 1000 0 0 {name=l31b lab=VDD}
C {pfet.sym} 520 1000 0 0 {name=N33 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 970 0 0 {name=l32s lab=tail}
C {lab_pin.sym} 500 1000 0 0 {name=l32g lab=inb}
C {lab_pin.sym} 540 1030 0 0 {name=l32d lab=stage1}
C {lab_pin.sym} 540 1000 0 0 {name=l32b lab=VDD}
C {pfet.sym} 780 1000 0 0 {name=N34 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 970 0 0 {name=l33s lab=tail}
C {lab_pin.sym} 760 1000 0 0 {name=l33g lab=inb}
C {lab_pin.sym} 800 1030 0 0 {name=l33d lab=stage1}
C {lab_pin.sym} 800 1000 0 0 {name=l33b lab=VDD}
C {pfet.sym} 1040 1000 0 0 {name=N35 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 970 0 0 {name=l34s lab=tail}
C {lab_pin.sym} 1020 1000 0 0 {name=l34g lab=inb}
C {lab_pin.sym} 1060 1030 0 0 {name=l34d lab=stage1}
C {lab_pin.sym} 1060 1000 0 0 {name=l34b lab=VDD}
C {pfet.sym} 1300 1000 0 0 {name=N36 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 970 0 0 {name=l35s lab=tail}
C {lab_pin.sym} 1280 1000 0 0 {name=l35g lab=inb}
C {lab_pin.sym} 1320 1030 0 0 {name=l35d lab=stage1}
C {lab_pin.sym} 1320 1000 0 0 {name=l35b lab=VDD}
C {pfet.sym} 0 1200 0 0 {name=N37 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l36s lab=tail}
C {lab_pin.sym} -20 1200 0 0 {name=l36g lab=inb}
C {lab_pin.sym} 20 1230 0 0 {name=l36d lab=stage1}
C {lab_pin.sym} 20 1200 0 0 {name=l36b lab=VDD}
C {nfet.sym} 260 1200 0 0 {name=N38 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 1170 0 0 {name=l37d lab=mirror}
C {lab_pin.sym} 240 1200 0 0 {name=l37g lab=mirror}
C {lab_pin.sym} 280 1230 0 0 {name=l37s lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l37b lab=VSS}
T {16 unit loads a side, weak inversion keeps the mirror level low} 300 1140 0 0 0.15 0.15 {}
C {nfet.sym} 520 1200 0 0 {name=N39 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 1170 0 0 {name=l38d lab=mirror}
C {lab_pin.sym} 500 1200 0 0 {name=l38g lab=mirror}
C {lab_pin.sym} 540 1230 0 0 {name=l38s lab=VSS}
C {lab_pin.sym} 540 1200 0 0 {name=l38b lab=VSS}
C {nfet.sym} 780 1200 0 0 {name=N40 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 1170 0 0 {name=l39d lab=mirror}
C {lab_pin.sym} 760 1200 0 0 {name=l39g lab=mirror}
C {lab_pin.sym} 800 1230 0 0 {name=l39s lab=VSS}
C {lab_pin.sym} 800 1200 0 0 {name=l39b lab=VSS}
C {nfet.sym} 1040 1200 0 0 {name=N41 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 1170 0 0 {name=l40d lab=mirror}
C {lab_pin.sym} 1020 1200 0 0 {name=l40g lab=mirror}
C {lab_pin.sym} 1060 1230 0 0 {name=l40s lab=VSS}
C {lab_pin.sym} 1060 1200 0 0 {name=l40b lab=VSS}
C {nfet.sym} 1300 1200 0 0 {name=N42 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 1170 0 0 {name=l41d lab=mirror}
C {lab_pin.sym} 1280 1200 0 0 {name=l41g lab=mirror}
C {lab_pin.sym} 1320 1230 0 0 {name=l41s lab=VSS}
C {lab_pin.sym} 1320 1200 0 0 {name=l41b lab=VSS}
C {nfet.sym} 0 1400 0 0 {name=N43 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l42d lab=mirror}
C {lab_pin.sym} -20 1400 0 0 {name=l42g lab=mirror}
C {lab_pin.sym} 20 1430 0 0 {name=l42s lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l42b lab=VSS}
C {nfet.sym} 260 1400 0 0 {name=N44 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 1370 0 0 {name=l43d lab=mirror}
C {lab_pin.sym} 240 1400 0 0 {name=l43g lab=mirror}
C {lab_pin.sym} 280 1430 0 0 {name=l43s lab=VSS}
C {lab_pin.sym} 280 1400 0 0 {name=l43b lab=VSS}
C {nfet.sym} 520 1400 0 0 {name=N45 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 1370 0 0 {name=l44d lab=mirror}
C {lab_pin.sym} 500 1400 0 0 {name=l44g lab=mirror}
C {lab_pin.sym} 540 1430 0 0 {name=l44s lab=VSS}
C {lab_pin.sym} 540 1400 0 0 {name=l44b lab=VSS}
C {nfet.sym} 780 1400 0 0 {name=N46 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 1370 0 0 {name=l45d lab=mirror}
C {lab_pin.sym} 760 1400 0 0 {name=l45g lab=mirror}
C {lab_pin.sym} 800 1430 0 0 {name=l45s lab=VSS}
C {lab_pin.sym} 800 1400 0 0 {name=l45b lab=VSS}
C {nfet.sym} 1040 1400 0 0 {name=N47 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 1370 0 0 {name=l46d lab=mirror}
C {lab_pin.sym} 1020 1400 0 0 {name=l46g lab=mirror}
C {lab_pin.sym} 1060 1430 0 0 {name=l46s lab=VSS}
C {lab_pin.sym} 1060 1400 0 0 {name=l46b lab=VSS}
C {nfet.sym} 1300 1400 0 0 {name=N48 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 1370 0 0 {name=l47d lab=mirror}
C {lab_pin.sym} 1280 1400 0 0 {name=l47g lab=mirror}
C {lab_pin.sym} 1320 1430 0 0 {name=l47s lab=VSS}
C {lab_pin.sym} 1320 1400 0 0 {name=l47b lab=VSS}
C {nfet.sym} 0 1600 0 0 {name=N49 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l48d lab=mirror}
C {lab_pin.sym} -20 1600 0 0 {name=l48g lab=mirror}
C {lab_pin.sym} 20 1630 0 0 {name=l48s lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l48b lab=VSS}
C {nfet.sym} 260 1600 0 0 {name=N50 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 1570 0 0 {name=l49d lab=mirror}
C {lab_pin.sym} 240 1600 0 0 {name=l49g lab=mirror}
C {lab_pin.sym} 280 1630 0 0 {name=l49s lab=VSS}
C {lab_pin.sym} 280 1600 0 0 {name=l49b lab=VSS}
C {nfet.sym} 520 1600 0 0 {name=N51 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 1570 0 0 {name=l50d lab=mirror}
C {lab_pin.sym} 500 1600 0 0 {name=l50g lab=mirror}
C {lab_pin.sym} 540 1630 0 0 {name=l50s lab=VSS}
C {lab_pin.sym} 540 1600 0 0 {name=l50b lab=VSS}
C {nfet.sym} 780 1600 0 0 {name=N52 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 1570 0 0 {name=l51d lab=mirror}
C {lab_pin.sym} 760 1600 0 0 {name=l51g lab=mirror}
C {lab_pin.sym} 800 1630 0 0 {name=l51s lab=VSS}
C {lab_pin.sym} 800 1600 0 0 {name=l51b lab=VSS}
C {nfet.sym} 1040 1600 0 0 {name=N53 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 1570 0 0 {name=l52d lab=mirror}
C {lab_pin.sym} 1020 1600 0 0 {name=l52g lab=mirror}
C {lab_pin.sym} 1060 1630 0 0 {name=l52s lab=VSS}
C {lab_pin.sym} 1060 1600 0 0 {name=l52b lab=VSS}
C {nfet.sym} 1300 1600 0 0 {name=N54 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 1570 0 0 {name=l53d lab=stage1}
C {lab_pin.sym} 1280 1600 0 0 {name=l53g lab=mirror}
C {lab_pin.sym} 1320 1630 0 0 {name=l53s lab=VSS}
C {lab_pin.sym} 1320 1600 0 0 {name=l53b lab=VSS}
C {nfet.sym} 0 1800 0 0 {name=N55 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l54d lab=stage1}
C {lab_pin.sym} -20 1800 0 0 {name=l54g lab=mirror}
C {lab_pin.sym} 20 1830 0 0 {name=l54s lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l54b lab=VSS}
C {nfet.sym} 260 1800 0 0 {name=N56 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 1770 0 0 {name=l55d lab=stage1}
C {lab_pin.sym} 240 1800 0 0 {name=l55g lab=mirror}
C {lab_pin.sym} 280 1830 0 0 {name=l55s lab=VSS}
C {lab_pin.sym} 280 1800 0 0 {name=l55b lab=VSS}
C {nfet.sym} 520 1800 0 0 {name=N57 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 1770 0 0 {name=l56d lab=stage1}
C {lab_pin.sym} 500 1800 0 0 {name=l56g lab=mirror}
C {lab_pin.sym} 540 1830 0 0 {name=l56s lab=VSS}
C {lab_pin.sym} 540 1800 0 0 {name=l56b lab=VSS}
C {nfet.sym} 780 1800 0 0 {name=N58 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 1770 0 0 {name=l57d lab=stage1}
C {lab_pin.sym} 760 1800 0 0 {name=l57g lab=mirror}
C {lab_pin.sym} 800 1830 0 0 {name=l57s lab=VSS}
C {lab_pin.sym} 800 1800 0 0 {name=l57b lab=VSS}
C {nfet.sym} 1040 1800 0 0 {name=N59 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 1770 0 0 {name=l58d lab=stage1}
C {lab_pin.sym} 1020 1800 0 0 {name=l58g lab=mirror}
C {lab_pin.sym} 1060 1830 0 0 {name=l58s lab=VSS}
C {lab_pin.sym} 1060 1800 0 0 {name=l58b lab=VSS}
C {nfet.sym} 1300 1800 0 0 {name=N60 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 1770 0 0 {name=l59d lab=stage1}
C {lab_pin.sym} 1280 1800 0 0 {name=l59g lab=mirror}
C {lab_pin.sym} 1320 1830 0 0 {name=l59s lab=VSS}
C {lab_pin.sym} 1320 1800 0 0 {name=l59b lab=VSS}
C {nfet.sym} 0 2000 0 0 {name=N61 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 1970 0 0 {name=l60d lab=stage1}
C {lab_pin.sym} -20 2000 0 0 {name=l60g lab=mirror}
C {lab_pin.sym} 20 2030 0 0 {name=l60s lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l60b lab=VSS}
C {nfet.sym} 260 2000 0 0 {name=N62 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 1970 0 0 {name=l61d lab=stage1}
C {lab_pin.sym} 240 2000 0 0 {name=l61g lab=mirror}
C {lab_pin.sym} 280 2030 0 0 {name=l61s lab=VSS}
C {lab_pin.sym} 280 2000 0 0 {name=l61b lab=VSS}
C {nfet.sym} 520 2000 0 0 {name=N63 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 1970 0 0 {name=l62d lab=stage1}
C {lab_pin.sym} 500 2000 0 0 {name=l62g lab=mirror}
C {lab_pin.sym} 540 2030 0 0 {name=l62s lab=VSS}
C {lab_pin.sym} 540 2000 0 0 {name=l62b lab=VSS}
C {nfet.sym} 780 2000 0 0 {name=N64 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 1970 0 0 {name=l63d lab=stage1}
C {lab_pin.sym} 760 2000 0 0 {name=l63g lab=mirror}
C {lab_pin.sym} 800 2030 0 0 {name=l63s lab=VSS}
C {lab_pin.sym} 800 2000 0 0 {name=l63b lab=VSS}
C {nfet.sym} 1040 2000 0 0 {name=N65 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 1970 0 0 {name=l64d lab=stage1}
C {lab_pin.sym} 1020 2000 0 0 {name=l64g lab=mirror}
C {lab_pin.sym} 1060 2030 0 0 {name=l64s lab=VSS}
C {lab_pin.sym} 1060 2000 0 0 {name=l64b lab=VSS}
C {nfet.sym} 1300 2000 0 0 {name=N66 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 1970 0 0 {name=l65d lab=stage1}
C {lab_pin.sym} 1280 2000 0 0 {name=l65g lab=mirror}
C {lab_pin.sym} 1320 2030 0 0 {name=l65s lab=VSS}
C {lab_pin.sym} 1320 2000 0 0 {name=l65b lab=VSS}
C {nfet.sym} 0 2200 0 0 {name=N67 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 2170 0 0 {name=l66d lab=stage1}
C {lab_pin.sym} -20 2200 0 0 {name=l66g lab=mirror}
C {lab_pin.sym} 20 2230 0 0 {name=l66s lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l66b lab=VSS}
C {nfet.sym} 260 2200 0 0 {name=N68 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 2170 0 0 {name=l67d lab=stage1}
C {lab_pin.sym} 240 2200 0 0 {name=l67g lab=mirror}
C {lab_pin.sym} 280 2230 0 0 {name=l67s lab=VSS}
C {lab_pin.sym} 280 2200 0 0 {name=l67b lab=VSS}
C {nfet.sym} 520 2200 0 0 {name=N69 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 2170 0 0 {name=l68d lab=stage1}
C {lab_pin.sym} 500 2200 0 0 {name=l68g lab=mirror}
C {lab_pin.sym} 540 2230 0 0 {name=l68s lab=VSS}
C {lab_pin.sym} 540 2200 0 0 {name=l68b lab=VSS}
C {pfet.sym} 780 2200 0 0 {name=N70 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 2170 0 0 {name=l69s lab=supply}
C {lab_pin.sym} 760 2200 0 0 {name=l69g lab=vbp}
C {lab_pin.sym} 800 2230 0 0 {name=l69d lab=verr}
C {lab_pin.sym} 800 2200 0 0 {name=l69b lab=VDD}
T {10 uA second stage, 8 unit devices with N97 to N103. Twice the tail, so at a release with the detectors far apart stage1 cannot drag verr down} 820 2140 0 0 0.15 0.15 {}
C {nfet.sym} 1040 2200 0 0 {name=N71 model=nmos_lvt l=60n nfin=16}
C {lab_pin.sym} 1060 2170 0 0 {name=l70d lab=verr}
C {lab_pin.sym} 1020 2200 0 0 {name=l70g lab=stage1}
C {lab_pin.sym} 1060 2230 0 0 {name=l70s lab=VSS}
C {lab_pin.sym} 1060 2200 0 0 {name=l70b lab=VSS}
T {four load groups with N104 to N106, no systematic offset against the 8-fin source} 1080 2140 0 0 0.15 0.15 {}
C {res.sym} 1300 2200 0 0 {name=R1 value="\{5k*rfactor\}" m=1}
C {lab_pin.sym} 1300 2170 0 0 {name=l71p lab=stage1}
C {lab_pin.sym} 1300 2230 0 0 {name=l71m lab=comp}
T {zero nulling. With 1/gm2 near 1.6k, 5k puts the zero near half the detector RC and keeps the loop tail short at ss} 1340 2140 0 0 0.15 0.15 {}
C {capa.sym} 0 2400 0 0 {name=C1 value="\{0.5p*cfactor\}" m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l72p lab=comp}
C {lab_pin.sym} 0 2430 0 0 {name=l72m lab=comp_sw}
T {dominant capacitor, switched out in trim. 0.5 pF lets the tail (about 4 uA) slew verr at 8 mV/ns} 40 2340 0 0 0.15 0.15 {}
C {nfet.sym} 260 2400 0 0 {name=N72 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 2370 0 0 {name=l73d lab=comp_sw}
C {lab_pin.sym} 240 2400 0 0 {name=l73g lab=calb}
C {lab_pin.sym} 280 2430 0 0 {name=l73s lab=verr}
C {lab_pin.sym} 280 2400 0 0 {name=l73b lab=VSS}
C {pfet.sym} 520 2400 0 0 {name=N73 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 2370 0 0 {name=l74s lab=comp_sw}
C {lab_pin.sym} 500 2400 0 0 {name=l74g lab=cal}
C {lab_pin.sym} 540 2430 0 0 {name=l74d lab=verr}
C {lab_pin.sym} 540 2400 0 0 {name=l74b lab=VDD}
C {capa.sym} 780 2400 0 0 {name=C2 value="\{30f*cfactor\}" m=1}
C {lab_pin.sym} 780 2370 0 0 {name=l75p lab=stage1}
C {lab_pin.sym} 780 2430 0 0 {name=l75m lab=VSS}
T {filters the trim-clock ripple at stage1 while cal=1} 820 2340 0 0 0.15 0.15 {}
C {capa.sym} 1040 2400 0 0 {name=C3 value="\{30f*cfactor\}" m=1}
C {lab_pin.sym} 1040 2370 0 0 {name=l76p lab=mirror}
C {lab_pin.sym} 1040 2430 0 0 {name=l76m lab=VSS}
T {matches C2, so comparator kickback is common mode} 1080 2340 0 0 0.15 0.15 {}
C {res.sym} 1300 2400 0 0 {name=R2 value="\{6k*rfactor\}" m=1}
C {lab_pin.sym} 1300 2370 0 0 {name=l77p lab=VDD}
C {lab_pin.sym} 1300 2430 0 0 {name=l77m lab=vmid}
T {stiff, so a preset of a few cycles moves verr and the Miller capacitor} 1340 2340 0 0 0.15 0.15 {}
C {res.sym} 0 2600 0 0 {name=R3 value="\{9k*rfactor\}" m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l78p lab=vmid}
C {lab_pin.sym} 0 2630 0 0 {name=l78m lab=VSS}
C {pfet.sym} 260 2600 0 0 {name=N74 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 2570 0 0 {name=l79s lab=vmid}
C {lab_pin.sym} 240 2600 0 0 {name=l79g lab=en}
C {lab_pin.sym} 280 2630 0 0 {name=l79d lab=verr}
C {lab_pin.sym} 280 2600 0 0 {name=l79b lab=VDD}
T {holds verr while en=0} 300 2540 0 0 0.15 0.15 {}
C {pfet.sym} 520 2600 0 0 {name=N75 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2570 0 0 {name=l80s lab=VDD}
C {lab_pin.sym} 500 2600 0 0 {name=l80g lab=preset}
C {lab_pin.sym} 540 2630 0 0 {name=l80d lab=presetb}
C {lab_pin.sym} 540 2600 0 0 {name=l80b lab=VDD}
C {nfet.sym} 780 2600 0 0 {name=N76 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 2570 0 0 {name=l81d lab=presetb}
C {lab_pin.sym} 760 2600 0 0 {name=l81g lab=preset}
C {lab_pin.sym} 800 2630 0 0 {name=l81s lab=VSS}
C {lab_pin.sym} 800 2600 0 0 {name=l81b lab=VSS}
C {nfet.sym} 1040 2600 0 0 {name=N77 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1060 2570 0 0 {name=l82d lab=verr}
C {lab_pin.sym} 1020 2600 0 0 {name=l82g lab=preset}
C {lab_pin.sym} 1060 2630 0 0 {name=l82s lab=vmid}
C {lab_pin.sym} 1060 2600 0 0 {name=l82b lab=VSS}
T {forces verr while preset=1} 1080 2540 0 0 0.15 0.15 {}
C {pfet.sym} 1300 2600 0 0 {name=N78 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1320 2570 0 0 {name=l83s lab=vmid}
C {lab_pin.sym} 1280 2600 0 0 {name=l83g lab=presetb}
C {lab_pin.sym} 1320 2630 0 0 {name=l83d lab=verr}
C {lab_pin.sym} 1320 2600 0 0 {name=l83b lab=VDD}
T {pass gate, vmid is near mid-supply} 1340 2540 0 0 0.15 0.15 {}
C {nfet.sym} 0 2800 0 0 {name=N79 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2770 0 0 {name=l84d lab=stage1}
C {lab_pin.sym} -20 2800 0 0 {name=l84g lab=enb}
C {lab_pin.sym} 20 2830 0 0 {name=l84s lab=VSS}
C {lab_pin.sym} 20 2800 0 0 {name=l84b lab=VSS}
T {keeps the second stage off while the supply floats} 40 2740 0 0 0.15 0.15 {}
C {nfet.sym} 260 2800 0 0 {name=N80 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 2770 0 0 {name=l85d lab=stage1}
C {lab_pin.sym} 240 2800 0 0 {name=l85g lab=preset}
C {lab_pin.sym} 280 2830 0 0 {name=l85s lab=mirror}
T {holds stage1 at the mirror gate during the preset, so the OTA stays biased and restarts balanced} 300 2860 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 2800 0 0 {name=l85b lab=VSS}
C {pfet.sym} 520 2800 0 0 {name=N81 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2770 0 0 {name=l86s lab=VDD}
C {lab_pin.sym} 500 2800 0 0 {name=l86g lab=strobe}
C {lab_pin.sym} 540 2830 0 0 {name=l86d lab=strobe_b}
C {lab_pin.sym} 540 2800 0 0 {name=l86b lab=VDD}
C {nfet.sym} 780 2800 0 0 {name=N82 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 2770 0 0 {name=l87d lab=strobe_b}
C {lab_pin.sym} 760 2800 0 0 {name=l87g lab=strobe}
C {lab_pin.sym} 800 2830 0 0 {name=l87s lab=VSS}
C {lab_pin.sym} 800 2800 0 0 {name=l87b lab=VSS}
C {pfet.sym} 1040 2800 0 0 {name=N83 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2770 0 0 {name=l88s lab=VDD}
C {lab_pin.sym} 1020 2800 0 0 {name=l88g lab=strobe_b}
C {lab_pin.sym} 1060 2830 0 0 {name=l88d lab=hold}
C {lab_pin.sym} 1060 2800 0 0 {name=l88b lab=VDD}
T {charges hold while the strobe is high} 1080 2740 0 0 0.15 0.15 {}
C {res.sym} 1300 2800 0 0 {name=R4 value="\{120k*rfactor\}" m=1}
C {lab_pin.sym} 1300 2770 0 0 {name=l89p lab=hold}
C {lab_pin.sym} 1300 2830 0 0 {name=l89m lab=VSS}
T {hold decays for about 8 ns after the strobe, half of a four-cycle trial} 1340 2740 0 0 0.15 0.15 {}
C {capa.sym} 0 3000 0 0 {name=C4 value="\{100f*cfactor\}" m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l90p lab=hold}
C {lab_pin.sym} 0 3030 0 0 {name=l90m lab=VSS}
C {pfet.sym} 260 3000 0 0 {name=N84 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 2970 0 0 {name=l91s lab=VDD}
C {lab_pin.sym} 240 3000 0 0 {name=l91g lab=hold}
C {lab_pin.sym} 280 3030 0 0 {name=l91d lab=hold_b}
C {lab_pin.sym} 280 3000 0 0 {name=l91b lab=VDD}
C {nfet.sym} 520 3000 0 0 {name=N85 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2970 0 0 {name=l92d lab=hold_b}
C {lab_pin.sym} 500 3000 0 0 {name=l92g lab=hold}
C {lab_pin.sym} 540 3030 0 0 {name=l92s lab=VSS}
C {lab_pin.sym} 540 3000 0 0 {name=l92b lab=VSS}
C {pfet.sym} 780 3000 0 0 {name=N86 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 2970 0 0 {name=l93s lab=VDD}
C {lab_pin.sym} 760 3000 0 0 {name=l93g lab=strobe}
C {lab_pin.sym} 800 3030 0 0 {name=l93d lab=nor_r}
C {lab_pin.sym} 800 3000 0 0 {name=l93b lab=VDD}
T {reset only after the strobe falls, never while the comparator decides} 820 2940 0 0 0.15 0.15 {}
C {pfet.sym} 1040 3000 0 0 {name=N87 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2970 0 0 {name=l94s lab=nor_r}
C {lab_pin.sym} 1020 3000 0 0 {name=l94g lab=hold_b}
C {lab_pin.sym} 1060 3030 0 0 {name=l94d lab=reset}
C {lab_pin.sym} 1060 3000 0 0 {name=l94b lab=VDD}
C {nfet.sym} 1300 3000 0 0 {name=N88 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 2970 0 0 {name=l95d lab=reset}
C {lab_pin.sym} 1280 3000 0 0 {name=l95g lab=strobe}
C {lab_pin.sym} 1320 3030 0 0 {name=l95s lab=VSS}
C {lab_pin.sym} 1320 3000 0 0 {name=l95b lab=VSS}
C {nfet.sym} 0 3200 0 0 {name=N89 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3170 0 0 {name=l96d lab=reset}
C {lab_pin.sym} -20 3200 0 0 {name=l96g lab=hold_b}
C {lab_pin.sym} 20 3230 0 0 {name=l96s lab=VSS}
C {lab_pin.sym} 20 3200 0 0 {name=l96b lab=VSS}
C {pfet.sym} 260 3200 0 0 {name=N90 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 3170 0 0 {name=l97s lab=VDD}
C {lab_pin.sym} 240 3200 0 0 {name=l97g lab=reset}
C {lab_pin.sym} 280 3230 0 0 {name=l97d lab=reset_b}
C {lab_pin.sym} 280 3200 0 0 {name=l97b lab=VDD}
C {nfet.sym} 520 3200 0 0 {name=N91 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 3170 0 0 {name=l98d lab=reset_b}
C {lab_pin.sym} 500 3200 0 0 {name=l98g lab=reset}
C {lab_pin.sym} 540 3230 0 0 {name=l98s lab=VSS}
C {lab_pin.sym} 540 3200 0 0 {name=l98b lab=VSS}
C {nfet.sym} 780 3200 0 0 {name=N92 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 3170 0 0 {name=l99d lab=stage1}
C {lab_pin.sym} 760 3200 0 0 {name=l99g lab=reset}
C {lab_pin.sym} 800 3230 0 0 {name=l99s lab=mirror}
C {lab_pin.sym} 800 3200 0 0 {name=l99b lab=VSS}
T {stage1 to its balanced level while the detectors settle to the new code} 820 3140 0 0 0.15 0.15 {}
C {pfet.sym} 1040 3200 0 0 {name=N93 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 3170 0 0 {name=l100s lab=mirror}
C {lab_pin.sym} 1020 3200 0 0 {name=l100g lab=reset_b}
C {lab_pin.sym} 1060 3230 0 0 {name=l100d lab=stage1}
C {lab_pin.sym} 1060 3200 0 0 {name=l100b lab=VDD}
T {tail units} 40 3340 0 0 0.15 0.15 {}
C {pfet.sym} 0 3400 0 0 {name=N94 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 3370 0 0 {name=l101s lab=supply}
C {lab_pin.sym} -20 3400 0 0 {name=l101g lab=vbp}
C {lab_pin.sym} 20 3430 0 0 {name=l101d lab=tail}
C {lab_pin.sym} 20 3400 0 0 {name=l101b lab=VDD}
C {pfet.sym} 260 3400 0 0 {name=N95 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 3370 0 0 {name=l102s lab=supply}
C {lab_pin.sym} 240 3400 0 0 {name=l102g lab=vbp}
C {lab_pin.sym} 280 3430 0 0 {name=l102d lab=tail}
C {lab_pin.sym} 280 3400 0 0 {name=l102b lab=VDD}
C {pfet.sym} 520 3400 0 0 {name=N96 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 3370 0 0 {name=l103s lab=supply}
C {lab_pin.sym} 500 3400 0 0 {name=l103g lab=vbp}
C {lab_pin.sym} 540 3430 0 0 {name=l103d lab=tail}
C {lab_pin.sym} 540 3400 0 0 {name=l103b lab=VDD}
T {second-stage source units} 820 3340 0 0 0.15 0.15 {}
C {pfet.sym} 780 3400 0 0 {name=N97 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 3370 0 0 {name=l104s lab=supply}
C {lab_pin.sym} 760 3400 0 0 {name=l104g lab=vbp}
C {lab_pin.sym} 800 3430 0 0 {name=l104d lab=verr}
C {lab_pin.sym} 800 3400 0 0 {name=l104b lab=VDD}
C {pfet.sym} 1040 3400 0 0 {name=N98 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 3370 0 0 {name=l105s lab=supply}
C {lab_pin.sym} 1020 3400 0 0 {name=l105g lab=vbp}
C {lab_pin.sym} 1060 3430 0 0 {name=l105d lab=verr}
C {lab_pin.sym} 1060 3400 0 0 {name=l105b lab=VDD}
C {pfet.sym} 1300 3400 0 0 {name=N99 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 3370 0 0 {name=l106s lab=supply}
C {lab_pin.sym} 1280 3400 0 0 {name=l106g lab=vbp}
C {lab_pin.sym} 1320 3430 0 0 {name=l106d lab=verr}
C {lab_pin.sym} 1320 3400 0 0 {name=l106b lab=VDD}
C {pfet.sym} 1560 3400 0 0 {name=N100 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1580 3370 0 0 {name=l107s lab=supply}
C {lab_pin.sym} 1540 3400 0 0 {name=l107g lab=vbp}
C {lab_pin.sym} 1580 3430 0 0 {name=l107d lab=verr}
C {lab_pin.sym} 1580 3400 0 0 {name=l107b lab=VDD}
C {pfet.sym} 0 3600 0 0 {name=N101 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 3570 0 0 {name=l108s lab=supply}
C {lab_pin.sym} -20 3600 0 0 {name=l108g lab=vbp}
C {lab_pin.sym} 20 3630 0 0 {name=l108d lab=verr}
C {lab_pin.sym} 20 3600 0 0 {name=l108b lab=VDD}
C {pfet.sym} 260 3600 0 0 {name=N102 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 3570 0 0 {name=l109s lab=supply}
C {lab_pin.sym} 240 3600 0 0 {name=l109g lab=vbp}
C {lab_pin.sym} 280 3630 0 0 {name=l109d lab=verr}
C {lab_pin.sym} 280 3600 0 0 {name=l109b lab=VDD}
C {pfet.sym} 520 3600 0 0 {name=N103 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 3570 0 0 {name=l110s lab=supply}
C {lab_pin.sym} 500 3600 0 0 {name=l110g lab=vbp}
C {lab_pin.sym} 540 3630 0 0 {name=l110d lab=verr}
C {lab_pin.sym} 540 3600 0 0 {name=l110b lab=VDD}
T {second-stage units} 1080 3540 0 0 0.15 0.15 {}
C {nfet.sym} 780 3600 0 0 {name=N104 model=nmos_lvt l=60n nfin=16}
C {lab_pin.sym} 800 3570 0 0 {name=l111d lab=verr}
C {lab_pin.sym} 760 3600 0 0 {name=l111g lab=stage1}
C {lab_pin.sym} 800 3630 0 0 {name=l111s lab=VSS}
C {lab_pin.sym} 800 3600 0 0 {name=l111b lab=VSS}
C {nfet.sym} 1040 3600 0 0 {name=N105 model=nmos_lvt l=60n nfin=16}
C {lab_pin.sym} 1060 3570 0 0 {name=l112d lab=verr}
C {lab_pin.sym} 1020 3600 0 0 {name=l112g lab=stage1}
C {lab_pin.sym} 1060 3630 0 0 {name=l112s lab=VSS}
C {lab_pin.sym} 1060 3600 0 0 {name=l112b lab=VSS}
C {nfet.sym} 1300 3600 0 0 {name=N106 model=nmos_lvt l=60n nfin=16}
C {lab_pin.sym} 1320 3570 0 0 {name=l113d lab=verr}
C {lab_pin.sym} 1280 3600 0 0 {name=l113g lab=stage1}
C {lab_pin.sym} 1320 3630 0 0 {name=l113s lab=VSS}
C {lab_pin.sym} 1320 3600 0 0 {name=l113b lab=VSS}
